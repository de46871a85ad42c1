"""Liberty writing and reading of ugrol cell results, and Liberty-style table interpolation.

A Cell result is the JSON-serialisable dict that assemble.cell_result builds, in SI units (s, F):
{"cell", "pins": {pin: {direction, clock, rise_capacitance, fall_capacitance, max_transition | function,
max_capacitance}}, "ff",
"constraints": [{pin, related_pin, timing_type, rise_constraint / fall_constraint: {index_1, index_2, values}}],
"delays": [{pin, related_pin, timing_type, timing_sense, cell_rise, cell_fall, rise_transition,
fall_transition}],
"pulses": [{pin, related_pin (the same pin), timing_type "min_pulse_width", rise_constraint / fall_constraint:
{index_1, values}}]}; tests/cases/dfxtp_1_result.json and dfrtp_4_result.json are two. A pulse table is
one-dimensional over related_pin_transition; rise_constraint is the high pulse and fall_constraint the low one.
The writer converts to the units of the kit header. The reader goes through liberty-parser and converts back to SI.
"""

import math
import os
import re
import textwrap
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import UgrolError
from .corner import Corner

LIBRARY_PREFIX = "ugrol_sky130_fd_sc_hd__"
DEFINITIONS = ("goal", "pushout")

CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
PULSE_VARIABLES = ("related_pin_transition",)
_CAP_VARIABLES = ("total_output_net_capacitance",)
PULSE = "min_pulse_width"

# The release of an active-low clear is a rise of its pin, so these take rise_constraint alone.
RISE_ONLY = ("recovery_rising", "removal_rising")

# A clear only pulls the output low and a preset only pulls it high.
ONE_EDGE_DELAYS = {"clear": ("cell_fall", "fall_transition"), "preset": ("cell_rise", "rise_transition")}

_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


# ---------------------------------------------------------------------------------------------------------------
# Interpolation


def _interval(index, v):
    """(lower, upper, weight of upper) of v on an index; the first or last interval outside the index."""
    n = len(index)
    if n == 1:
        return 0, 0, 0.0
    i = int(np.searchsorted(index, v, side="right")) - 1
    i = min(max(i, 0), n - 2)
    return i, i + 1, (v - index[i]) / (index[i + 1] - index[i])


def bilinear(table, x, y):
    """Liberty-style interpolation of a 2-D table at index_1 = x, index_2 = y.

    Linear in each axis between the neighbouring index points; outside the index, linear extrapolation from
    the first or last interval. An axis with one point is constant along that axis.
    """
    i1 = np.asarray(table["index_1"], dtype=float)
    i2 = np.asarray(table["index_2"], dtype=float)
    v = np.asarray(table["values"], dtype=float)
    if v.shape != (len(i1), len(i2)):
        raise UgrolError(f"bilinear: values have shape {v.shape}, indices ({len(i1)}, {len(i2)})")
    a0, a1, ta = _interval(i1, float(x))
    b0, b1, tb = _interval(i2, float(y))
    return float(
        (1 - ta) * (1 - tb) * v[a0, b0]
        + (1 - ta) * tb * v[a0, b1]
        + ta * (1 - tb) * v[a1, b0]
        + ta * tb * v[a1, b1]
    )


def max_capacitance(delay, top_s):
    """The load (F) at which the output transition of one delay group reaches top_s.

    At each total_output_net_capacitance point the output transition is the greater of rise_transition and
    fall_transition over the input_net_transition points at or below top_s. A clear group has fall_transition
    alone and a preset group rise_transition alone. The load is interpolated linearly between the two points
    around the crossing. A transition still below top_s at the last point gives the last point, as we never
    extrapolate.
    """
    where = "max_capacitance"
    if isinstance(delay, dict) and all(delay.get(key) for key in ("timing_type", "pin", "related_pin")):
        where += f" of {delay['timing_type']} {delay['related_pin']} to {delay['pin']}"
    if isinstance(top_s, bool) or not isinstance(top_s, (int, float)) or not math.isfinite(top_s) or top_s <= 0:
        raise UgrolError(f"{where}: the top slew {top_s!r} s is not a positive finite time")
    if not isinstance(delay, dict):
        raise UgrolError(f"{where}: the delay group {delay!r:.80} is not a dict of tables")

    forms = [form for form in ONE_EDGE_DELAYS.get(delay.get("timing_type"), ("rise_transition", "fall_transition"))
             if form.endswith("_transition")]
    tables = []
    for form in forms:
        if delay.get(form) is None:
            raise UgrolError(f"{where}: the {form} table is missing")
        tables.append(_check_table(delay[form], f"{where} {form}"))
    slews, loads, _ = tables[0]
    if not all(np.array_equal(slews, other[0]) and np.array_equal(loads, other[1]) for other in tables[1:]):
        raise UgrolError(f"{where}: rise_transition and fall_transition have different indices")
    allowed = slews <= top_s
    if not allowed[0]:
        raise UgrolError(f"{where}: the first input_net_transition point {slews[0]:g} s lies above the top slew "
                         f"{top_s:g} s")

    worst = np.max([values[allowed] for _, _, values in tables], axis=0).max(axis=0)
    drops = np.flatnonzero(np.diff(worst) < 0)
    if drops.size:
        k = int(drops[0])
        raise UgrolError(f"{where}: the output transition falls from {worst[k]:g} s to {worst[k + 1]:g} s as the load "
                         f"grows from {loads[k]:g} F to {loads[k + 1]:g} F")
    if worst[0] > top_s:
        raise UgrolError(f"{where}: no load in range, the output transition is {worst[0]:g} s at the first load "
                         f"{loads[0]:g} F, above the top slew {top_s:g} s")
    k = int(np.flatnonzero(worst <= top_s)[-1])
    if k == len(loads) - 1:
        return float(loads[-1])
    share = (top_s - worst[k]) / (worst[k + 1] - worst[k])
    return float(loads[k] + share * (loads[k + 1] - loads[k]))


# ---------------------------------------------------------------------------------------------------------------
# Header

_PREFIX = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _unit_scale(number, unit, base, source, attribute):
    """SI value of one Liberty unit: (1, "ns") with base "s" -> 1e-9."""
    u = unit.strip()
    if not u.lower().endswith(base.lower()):
        raise UgrolError(f"{source}: {attribute} unit {unit!r} is not a unit of {base}")
    prefix = u[: len(u) - len(base)]
    if prefix not in _PREFIX and prefix.lower() not in _PREFIX:
        raise UgrolError(f"{source}: {attribute} unit {unit!r} has an unknown prefix {prefix!r}")
    return number * _PREFIX.get(prefix, _PREFIX.get(prefix.lower()))


def _split_unit(text, source, attribute):
    m = re.match(r"^\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*$", text)
    if m is None:
        raise UgrolError(f"{source}: {attribute} {text!r} is not a number followed by a unit")
    return float(m[1]), m[2]


@dataclass
class Header:
    """Library-level values of one kit Liberty file. Units are (number, unit string) as the file has them."""

    path: Path
    delay_model: str
    time_unit: tuple
    voltage_unit: tuple
    current_unit: tuple
    leakage_power_unit: tuple
    pulling_resistance_unit: tuple
    capacitive_load_unit: tuple
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    driver_waveform_name: str
    driver_waveform_template: str  # the lu_table_template the normalized_driver_waveform group names
    driver_waveform_variables: tuple  # (variable_1, variable_2) of that template
    driver_waveform_index_1: np.ndarray  # input_net_transition, s
    driver_waveform_index_2: np.ndarray  # normalized_voltage, 0..1
    driver_waveform_values: np.ndarray  # s, [index_1 row][index_2 column]
    templates: dict = field(default_factory=dict)  # lu_table_template name -> {"variables": [...], "index": [[...], ...]}

    @property
    def time_scale(self):
        """s per Liberty time unit (1e-9 for "1ns")."""
        return _unit_scale(*self.time_unit, "s", self.path, "time_unit")

    @property
    def cap_scale(self):
        """F per Liberty capacitance unit (1e-12 for (1, "pf"))."""
        return _unit_scale(*self.capacitive_load_unit, "f", self.path, "capacitive_load_unit")

    @property
    def voltage_scale(self):
        return _unit_scale(*self.voltage_unit, "V", self.path, "voltage_unit")

    def edge(self, slew_s, direction="rise"):
        """An input edge built from the normalized_driver_waveform as Liberty defines it.

        slew_s is a Liberty transition value in s: the time between the slew thresholds divided by
        slew_derate_from_library. The waveform row whose index_1 is nearest to slew_s (nearest in ratio) is
        scaled in time so that its slew-threshold crossings lie slew_s * slew_derate_from_library apart.
        Returns (times in s relative to the input threshold crossing, shares 0..1 of the swing completed).
        The input threshold is input_threshold_pct_rise or _fall (50 % in sky130_fd_sc_hd). For a fall, the
        share s means a voltage of (1 - s) * vdd, so the fall thresholds are taken as 1 - pct / 100.
        """
        if not (isinstance(slew_s, (int, float)) and math.isfinite(slew_s) and slew_s > 0):
            raise UgrolError(f"edge: slew {slew_s!r} s is not a positive finite time")
        if direction == "rise":
            lo = self.slew_lower_threshold_pct_rise / 100
            hi = self.slew_upper_threshold_pct_rise / 100
            ref = self.input_threshold_pct_rise / 100
        elif direction == "fall":
            lo = 1 - self.slew_upper_threshold_pct_fall / 100
            hi = 1 - self.slew_lower_threshold_pct_fall / 100
            ref = 1 - self.input_threshold_pct_fall / 100
        else:
            raise UgrolError(f"edge: direction {direction!r} is not rise or fall")
        shares = np.asarray(self.driver_waveform_index_2, dtype=float)
        if np.any(np.diff(shares) <= 0) or shares[0] > min(lo, ref) or shares[-1] < max(hi, ref):
            raise UgrolError(
                f"{self.path}: normalized_driver_waveform index_2 {shares.tolist()} is not increasing "
                f"or does not span the thresholds {lo}, {ref}, {hi}"
            )
        rows = np.asarray(self.driver_waveform_index_1, dtype=float)
        k = int(np.argmin(np.abs(np.log(rows / slew_s))))
        t = np.asarray(self.driver_waveform_values[k], dtype=float)
        if np.any(np.diff(t) < 0):
            raise UgrolError(f"{self.path}: normalized_driver_waveform row {k} times are not non-decreasing")
        t_lo, t_hi, t_ref = np.interp([lo, hi, ref], shares, t)
        if t_hi <= t_lo:
            raise UgrolError(f"{self.path}: normalized_driver_waveform row {k} has no time between its thresholds")
        scale = slew_s * self.slew_derate_from_library / (t_hi - t_lo)
        return (t - t_ref) * scale, shares.copy()


def _text(value):
    """The text of a liberty-parser value (EscapedString, str or a one-element list)."""
    if isinstance(value, list) and len(value) == 1:
        value = value[0]
    return value.value if hasattr(value, "value") else str(value)


def _first_cell_offset(text):
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    return None if m is None else m.start()


def parse_header_text(text, source):
    """Parse a Liberty header (library group open, no cells) with liberty-parser; UgrolError if it fails."""
    from liberty.parser import parse_liberty

    cut = _first_cell_offset(text)
    header_text = text if cut is None else text[:cut] + "\n}\n"
    try:
        group = parse_liberty(header_text)
    except Exception as exc:  # liberty-parser raises plain exceptions of several kinds
        raise UgrolError(f"{source}: the Liberty header does not parse: {exc}") from None
    if getattr(group, "group_name", None) != "library":
        raise UgrolError(f"{source}: the Liberty header is not a library group")
    return group


def _read_text(path):
    path = Path(path)
    try:
        return path, path.read_text()
    except OSError as exc:
        raise UgrolError(f"{path}: cannot read the Liberty file: {exc.strerror or exc}") from None


def read_header(path):
    """The Header of a Liberty file (kit or ours), read through liberty-parser from the header text only."""
    path, text = _read_text(path)
    return header_from_group(parse_header_text(text, path), path)


def header_from_group(group, path):
    def need(key, where=group, what="library"):
        value = where.get(key)
        if value is None:
            raise UgrolError(f"{path}: {what} attribute {key} is missing")
        return value

    def number(key):
        value = need(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise UgrolError(f"{path}: library attribute {key} is {value!r}, not a number")
        return float(value)

    def unit(key, base):
        value = _split_unit(_text(need(key)), path, key)
        _unit_scale(*value, base, path, key)
        return value

    cap = need("capacitive_load_unit")
    if not (isinstance(cap, list) and len(cap) == 2 and isinstance(cap[0], (int, float))):
        raise UgrolError(f"{path}: library attribute capacitive_load_unit is {cap!r}, not (number, unit)")
    cap_unit = (float(cap[0]), _text(cap[1]))
    _unit_scale(*cap_unit, "f", path, "capacitive_load_unit")

    templates = {}
    for t in group.get_groups("lu_table_template"):
        variables = [_text(t[f"variable_{i}"]) for i in (1, 2, 3) if t.get(f"variable_{i}") is not None]
        index = []
        for i in range(1, len(variables) + 1):
            if t.get(f"index_{i}") is not None:
                index.append([float(x) for x in np.asarray(t.get_array(f"index_{i}")).ravel()])
        templates[_text(t.args)] = {"variables": variables, "index": index}

    waves = group.get_groups("normalized_driver_waveform")
    if len(waves) != 1:
        raise UgrolError(f"{path}: library group normalized_driver_waveform is missing or not unique ({len(waves)})")
    wave = waves[0]
    wname = "normalized_driver_waveform"
    template = _text(wave.args) if wave.args else None
    if template not in templates:
        raise UgrolError(f"{path}: lu_table_template {template!r} of normalized_driver_waveform is missing")
    for key in ("index_1", "index_2", "values", "driver_waveform_name"):
        need(key, wave, wname)
    try:
        index_1 = np.asarray(wave.get_array("index_1"), dtype=float).ravel()
        index_2 = np.asarray(wave.get_array("index_2"), dtype=float).ravel()
        values = np.asarray(wave.get_array("values"), dtype=float)
    except Exception as exc:
        raise UgrolError(f"{path}: normalized_driver_waveform tables do not read as numbers: {exc}") from None
    if values.shape != (len(index_1), len(index_2)):
        raise UgrolError(
            f"{path}: normalized_driver_waveform values have shape {values.shape}, "
            f"indices ({len(index_1)}, {len(index_2)})"
        )

    hdr = Header(
        path=path,
        delay_model=_text(need("delay_model")),
        time_unit=unit("time_unit", "s"),
        voltage_unit=unit("voltage_unit", "V"),
        current_unit=unit("current_unit", "A"),
        leakage_power_unit=unit("leakage_power_unit", "W"),
        pulling_resistance_unit=unit("pulling_resistance_unit", "ohm"),
        capacitive_load_unit=cap_unit,
        input_threshold_pct_rise=number("input_threshold_pct_rise"),
        input_threshold_pct_fall=number("input_threshold_pct_fall"),
        output_threshold_pct_rise=number("output_threshold_pct_rise"),
        output_threshold_pct_fall=number("output_threshold_pct_fall"),
        slew_lower_threshold_pct_rise=number("slew_lower_threshold_pct_rise"),
        slew_lower_threshold_pct_fall=number("slew_lower_threshold_pct_fall"),
        slew_upper_threshold_pct_rise=number("slew_upper_threshold_pct_rise"),
        slew_upper_threshold_pct_fall=number("slew_upper_threshold_pct_fall"),
        slew_derate_from_library=number("slew_derate_from_library"),
        driver_waveform_name=_text(wave["driver_waveform_name"]),
        driver_waveform_template=template,
        driver_waveform_variables=tuple(templates[template]["variables"]),
        driver_waveform_index_1=index_1,
        driver_waveform_index_2=index_2,
        driver_waveform_values=values,
        templates=templates,
    )
    if hdr.delay_model != "table_lookup":
        raise UgrolError(f"{path}: delay_model is {hdr.delay_model!r}, not table_lookup")
    hdr.driver_waveform_index_1 = index_1 * hdr.time_scale
    hdr.driver_waveform_values = values * hdr.time_scale
    if np.any(hdr.driver_waveform_index_1 <= 0):
        raise UgrolError(f"{path}: normalized_driver_waveform index_1 has a slew that is not positive")
    return hdr


# ---------------------------------------------------------------------------------------------------------------
# Reading


def _bool(value):
    return _text(value).strip().lower() == "true"


def _table_from_group(g, templates, time_scale, cap_scale, source, where):
    """A 2-D table dict in SI units, or None for a table that is not two-dimensional."""
    name = _text(g.args) if g.args else None
    tmpl = templates.get(name)
    if tmpl is None:
        raise UgrolError(f"{source}: {where}: lu_table_template {name!r} is missing")
    variables = tmpl["variables"]
    if len(variables) != 2:
        return None
    index = []
    for i in (1, 2):
        if g.get(f"index_{i}") is not None:
            index.append(np.asarray(g.get_array(f"index_{i}"), dtype=float).ravel())
        elif len(tmpl["index"]) >= i:
            index.append(np.asarray(tmpl["index"][i - 1], dtype=float))
        else:
            raise UgrolError(f"{source}: {where}: index_{i} is missing from the table and its template")
    if g.get("values") is None:
        raise UgrolError(f"{source}: {where}: values are missing")
    values = np.asarray(g.get_array("values"), dtype=float)
    if values.shape != (len(index[0]), len(index[1])):
        raise UgrolError(
            f"{source}: {where}: values have shape {values.shape}, indices ({len(index[0])}, {len(index[1])})"
        )
    if variables[0] in CONSTRAINT_VARIABLES[1:] + DELAY_VARIABLES[1:]:  # stored the other way round
        variables = variables[::-1]
        index = index[::-1]
        values = values.T
    scales = [cap_scale if v in _CAP_VARIABLES else time_scale for v in variables]
    return {
        "index_1": [float(x) * scales[0] for x in index[0]],
        "index_2": [float(x) * scales[1] for x in index[1]],
        "values": [[float(x) * time_scale for x in row] for row in values],
    }


def _pulse_table_from_group(g, templates, time_scale, source, where):
    """A min_pulse_width table dict in SI units: index_1 over related_pin_transition and one value a point."""
    name = _text(g.args) if g.args else None
    tmpl = templates.get(name)
    if tmpl is None:
        raise UgrolError(f"{source}: {where}: lu_table_template {name!r} is missing")
    if tuple(tmpl["variables"]) != PULSE_VARIABLES:
        raise UgrolError(f"{source}: {where}: lu_table_template {name!r} has variables {tmpl['variables']}, "
                         f"not {PULSE_VARIABLES[0]} alone")
    if g.get("index_1") is not None:
        index = np.asarray(g.get_array("index_1"), dtype=float).ravel()
    elif tmpl["index"]:
        index = np.asarray(tmpl["index"][0], dtype=float)
    else:
        raise UgrolError(f"{source}: {where}: index_1 is missing from the table and its template")
    if g.get("values") is None:
        raise UgrolError(f"{source}: {where}: values are missing")
    values = np.asarray(g.get_array("values"), dtype=float)
    if values.size != len(index) or (values.ndim == 2 and values.shape[0] != 1):
        raise UgrolError(f"{source}: {where}: values have shape {values.shape}, index_1 {len(index)} points")
    return {"index_1": [float(x) * time_scale for x in index],
            "values": [float(x) * time_scale for x in values.ravel()]}


def cell_from_group(group, time_scale, cap_scale, templates, source):
    """A Cell result dict (SI units) from a liberty-parser cell group."""
    name = _text(group.args)
    pins, constraints, delays, pulses = {}, [], [], []
    try:
        for pg in group.get_groups("pin"):
            pin = _text(pg.args)
            direction = _text(pg["direction"]) if pg.get("direction") is not None else None
            if direction is None:
                raise UgrolError(f"{source}: cell {name} pin {pin}: direction is missing")
            entry = {"direction": direction}
            if direction == "input":
                entry["clock"] = _bool(pg["clock"]) if pg.get("clock") is not None else False
            for key in ("rise_capacitance", "fall_capacitance"):
                if pg.get(key) is not None:
                    entry[key] = float(pg[key]) * cap_scale
            if pg.get("function") is not None:
                entry["function"] = _text(pg["function"])
            for key, scale in (("max_transition", time_scale), ("max_capacitance", cap_scale)):
                if pg.get(key) is not None:
                    entry[key] = float(pg[key]) * scale
            pins[pin] = entry
            for t in pg.get_groups("timing"):
                timing_type = _text(t["timing_type"]) if t.get("timing_type") is not None else "combinational"
                related = _text(t["related_pin"]) if t.get("related_pin") is not None else None
                where = f"cell {name} pin {pin} timing {timing_type} related_pin {related}"
                arc = {"pin": pin, "related_pin": related, "timing_type": timing_type}
                if timing_type == PULSE:
                    tables = {k: _pulse_table_from_group(g, templates, time_scale, source, f"{where} {k}")
                              for k in CONSTRAINT_TABLES for g in t.get_groups(k)}
                    if not tables:
                        raise UgrolError(f"{source}: {where}: neither rise_constraint nor fall_constraint is there")
                    pulses.append({**arc, **tables})
                elif any(t.get_groups(k) for k in CONSTRAINT_TABLES):
                    tables = {}
                    for k in CONSTRAINT_TABLES:
                        for g in t.get_groups(k):
                            tables[k] = _table_from_group(g, templates, time_scale, cap_scale, source, f"{where} {k}")
                            if tables[k] is None:
                                raise UgrolError(f"{source}: {where} {k}: the table is not two-dimensional")
                    constraints.append({**arc, **tables})
                elif any(t.get_groups(k) for k in DELAY_TABLES):
                    if t.get("timing_sense") is not None:
                        arc["timing_sense"] = _text(t["timing_sense"])
                    for k in DELAY_TABLES:
                        for g in t.get_groups(k):
                            arc[k] = _table_from_group(g, templates, time_scale, cap_scale, source, f"{where} {k}")
                    delays.append(arc)
        result = {"cell": name, "pins": pins}
        ffs = group.get_groups("ff")
        if ffs:
            ff = ffs[0]
            result["ff"] = {"names": [_text(a) for a in ff.args]}
            for key in ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"):
                if ff.get(key) is not None:
                    result["ff"][key] = _text(ff[key])
    except UgrolError:
        raise
    except Exception as exc:  # liberty-parser values of an unexpected kind
        raise UgrolError(f"{source}: cell {name} does not read: {exc!r}") from None
    result["constraints"] = constraints
    result["delays"] = delays
    result["pulses"] = pulses
    return result


def _parse_file(path):
    from liberty.parser import parse_liberty

    path, text = _read_text(path)
    try:
        group = parse_liberty(text)
    except Exception as exc:
        raise UgrolError(f"{path}: the Liberty file does not parse: {exc}") from None
    if getattr(group, "group_name", None) != "library":
        raise UgrolError(f"{path}: the Liberty file holds no library group")
    return path, group


def read_library(path):
    """{cell name: Cell result dict (SI units)} of a Liberty file, read through liberty-parser."""
    path, group = _parse_file(path)
    hdr = header_from_group(group, path)
    cells = {}
    for cg in group.get_groups("cell"):
        cell = cell_from_group(cg, hdr.time_scale, hdr.cap_scale, hdr.templates, path)
        cells[cell["cell"]] = cell
    return cells


def read_library_info(path):
    """Library-level values of a Liberty file: name, nom_*, voltage_map, operating conditions, cell areas."""
    path, group = _parse_file(path)
    try:
        info = {
            "library": _text(group.args),
            "nom_process": group.get("nom_process"),
            "nom_temperature": group.get("nom_temperature"),
            "nom_voltage": group.get("nom_voltage"),
            "voltage_map": {_text(v[0]): float(v[1]) for v in group.get_attributes("voltage_map")},
            "default_operating_conditions": (
                _text(group["default_operating_conditions"])
                if group.get("default_operating_conditions") is not None else None
            ),
            "operating_conditions": {
                _text(oc.args): {k: oc.get(k) for k in ("process", "temperature", "voltage")}
                for oc in group.get_groups("operating_conditions")
            },
            "areas": {_text(c.args): c.get("area") for c in group.get_groups("cell")},
        }
    except Exception as exc:
        raise UgrolError(f"{path}: library attributes do not read: {exc!r}") from None
    return info


# ---------------------------------------------------------------------------------------------------------------
# Writing


def _num(x, where):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise UgrolError(f"{where}: {x!r} is not a number") from None
    if not math.isfinite(v):
        raise UgrolError(f"{where}: value {x!r} is not finite")
    return format(v + 0.0, ".10g")  # 10 significant digits; + 0.0 turns -0 into 0


def _q(s):
    return '"' + str(s) + '"'


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attr(self, key, value):
        self.line(f"{key} : {value};")

    def open(self, name, *args):
        self.line(f"{name} ({', '.join(args)}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def _template_name(variables, sizes):
    return "_x_".join(f"{v}_{n}" for v, n in zip(variables, sizes))


def _check_table(table, where):
    """(index_1, index_2, values) as float arrays; UgrolError for a wrong shape or a value that is not finite."""
    if not isinstance(table, dict) or any(k not in table for k in ("index_1", "index_2", "values")):
        raise UgrolError(f"{where}: table needs index_1, index_2 and values")
    out = []
    for key in ("index_1", "index_2"):
        idx = table[key]
        if not isinstance(idx, (list, tuple, np.ndarray)) or len(idx) == 0:
            raise UgrolError(f"{where}: {key} is empty or not a list")
        for x in idx:
            _num(x, f"{where} {key}")
        idx = np.asarray(idx, dtype=float)
        if idx.ndim != 1 or np.any(np.diff(idx) <= 0):
            raise UgrolError(f"{where}: {key} {idx.tolist()} is not strictly increasing")
        out.append(idx)
    rows = table["values"]
    shape_ok = isinstance(rows, (list, tuple, np.ndarray)) and len(rows) == len(out[0]) and all(
        isinstance(r, (list, tuple, np.ndarray)) and len(r) == len(out[1]) for r in rows
    )
    if not shape_ok:
        got = [len(r) if isinstance(r, (list, tuple, np.ndarray)) else "?" for r in rows] if isinstance(
            rows, (list, tuple, np.ndarray)) else type(rows).__name__
        raise UgrolError(
            f"{where}: values do not have the shape of the indices ({len(out[0])} x {len(out[1])}); rows: {got}"
        )
    for r in rows:
        for x in r:
            _num(x, f"{where} values")
    out.append(np.asarray(rows, dtype=float))
    return out


def _write_table(w, key, table, variables, scales, time_scale, where):
    i1, i2, v = _check_table(table, where)
    w.open(key, _q(_template_name(variables, (len(i1), len(i2)))))
    w.line(f'index_1 ("{", ".join(_num(x / scales[0], where) for x in i1)}");')
    w.line(f'index_2 ("{", ".join(_num(x / scales[1], where) for x in i2)}");')
    rows = ['"' + ", ".join(_num(x / time_scale, where) for x in row) + '"' for row in v]
    if len(rows) == 1:
        w.line(f"values ({rows[0]});")
    else:
        w.line("values (" + rows[0] + ", \\")
        for r in rows[1:-1]:
            w.line("  " + r + ", \\")
        w.line("  " + rows[-1] + ");")
    w.close()
    return (tuple(variables), (len(i1), len(i2)))


def _check_pulse_table(table, where):
    """(index_1, values) of a min_pulse_width table as float arrays; every width must be positive and finite."""
    if not isinstance(table, dict) or set(table) != {"index_1", "values"}:
        got = sorted(table) if isinstance(table, dict) else type(table).__name__
        raise UgrolError(f"{where}: a min_pulse_width table needs index_1 and values alone, not {got}")
    index, values = table["index_1"], table["values"]
    if not isinstance(index, (list, tuple, np.ndarray)) or len(index) == 0:
        raise UgrolError(f"{where}: index_1 is empty or not a list")
    for x in index:
        _num(x, f"{where} index_1")
    index = np.asarray(index, dtype=float)
    if index.ndim != 1 or np.any(np.diff(index) <= 0):
        raise UgrolError(f"{where}: index_1 {index.tolist()} is not strictly increasing")
    if not isinstance(values, (list, tuple, np.ndarray)) or len(values) != len(index):
        count = len(values) if isinstance(values, (list, tuple, np.ndarray)) else type(values).__name__
        raise UgrolError(f"{where}: values have {count} entries, index_1 {len(index)} points")
    for x in values:
        if isinstance(x, (list, tuple, np.ndarray)):
            raise UgrolError(f"{where}: values {values!r:.80} are not one value a point")
        _num(x, f"{where} values")
        if float(x) <= 0:
            raise UgrolError(f"{where}: a min_pulse_width of {float(x):g} s is not positive")
    return index, np.asarray(values, dtype=float)


def _write_pulse_table(w, key, table, time_scale, where):
    index, values = _check_pulse_table(table, where)
    w.open(key, _q(_template_name(PULSE_VARIABLES, (len(index),))))
    w.line(f'index_1 ("{", ".join(_num(x / time_scale, where) for x in index)}");')
    w.line(f'values ("{", ".join(_num(x / time_scale, where) for x in values)}");')
    w.close()
    return (PULSE_VARIABLES, (len(index),))


def _identifiers(expr):
    return [x for x in _IDENT.findall(expr)]


def _write_cell(w, cell, header, area, templates):
    name = cell.get("cell") if isinstance(cell, dict) else None
    if not name:
        raise UgrolError(f"cell result {cell!r:.80} has no cell name")
    pins = cell.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise UgrolError(f"cell {name}: pins are missing")
    ts, cs = header.time_scale, header.cap_scale
    ff = cell.get("ff") or {}
    ff_names = list(ff.get("names", ())) if ff else []
    if ff and len(ff_names) != 2:
        raise UgrolError(f"cell {name}: ff names {ff_names!r} are not two names")

    def need_pins(expr, where, extra=()):
        for ident in _identifiers(expr):
            if ident not in pins and ident not in extra:
                raise UgrolError(f"cell {name}: {where} names pin {ident}, which is missing from the pins")

    by_pin = {p: [] for p in pins}
    pulsed = set()
    for kind, arcs in (("constraint", cell.get("constraints", [])), ("pulse", cell.get("pulses", [])),
                       ("delay", cell.get("delays", []))):
        for arc in arcs:
            pin, related, timing_type = arc.get("pin"), arc.get("related_pin"), arc.get("timing_type")
            where = f"cell {name} {kind} {timing_type} {pin} to {related}"
            if pin not in pins:
                raise UgrolError(f"{where}: pin {pin} is missing from the pins")
            if related not in pins:
                raise UgrolError(f"{where}: related_pin {related} is missing from the pins")
            if not timing_type:
                raise UgrolError(f"{where}: timing_type is missing")
            keys = DELAY_TABLES if kind == "delay" else CONSTRAINT_TABLES
            if not any(k in arc for k in keys):
                raise UgrolError(f"{where}: none of the tables {', '.join(keys)} is there")
            if (kind == "pulse") != (timing_type == PULSE):
                raise UgrolError(f"{where}: a {PULSE} group goes in pulses, and pulses hold nothing else")
            if kind == "pulse":
                if related != pin:
                    raise UgrolError(f"{where}: related_pin {related} is not the pulsed pin {pin} itself")
                if pin in pulsed:
                    raise UgrolError(f"{where}: pin {pin} has a second {PULSE} group")
                pulsed.add(pin)
            if timing_type in RISE_ONLY and "fall_constraint" in arc:
                raise UgrolError(f"{where}: a fall_constraint is given, but {timing_type} takes rise_constraint alone")
            if kind == "delay" and timing_type in ONE_EDGE_DELAYS:
                forms = ONE_EDGE_DELAYS[timing_type]
                extra = [k for k in DELAY_TABLES if k in arc and k not in forms]
                if extra:
                    raise UgrolError(f"{where}: {', '.join(extra)} is given, but {timing_type} takes "
                                     f"{' and '.join(forms)} alone")
                for k in forms:
                    if k not in arc:
                        raise UgrolError(f"{where}: {k} is missing")
            by_pin[pin].append((kind, arc))

    w.open("cell", _q(name))
    w.attr("area", _num(area, f"cell {name} area"))
    if ff:
        w.open("ff", *(_q(n) for n in ff_names))
        for key in ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"):
            if key in ff:
                if key in ("clocked_on", "next_state", "clear", "preset"):
                    need_pins(ff[key], f"ff {key}")
                w.attr(key, _q(ff[key]))
        for key in ("clocked_on", "next_state"):
            if key not in ff:
                raise UgrolError(f"cell {name}: ff {key} is missing")
        w.close()
    for pg, pg_type, bias in (("VPWR", "primary_power", "VPB"), ("VGND", "primary_ground", "VNB"),
                              ("VPB", "nwell", None), ("VNB", "pwell", None)):
        w.open("pg_pin", _q(pg))
        w.attr("pg_type", pg_type)
        if bias:
            w.attr("related_bias_pin", _q(bias))
        w.attr("voltage_name", _q(pg))
        w.close()
    for pin, p in pins.items():
        where = f"cell {name} pin {pin}"
        direction = p.get("direction")
        if direction not in ("input", "output", "inout"):
            raise UgrolError(f"{where}: direction {direction!r} is not input, output or inout")
        w.open("pin", _q(pin))
        w.attr("direction", direction)
        if p.get("clock"):
            w.attr("clock", "true")
        caps = [p.get("rise_capacitance"), p.get("fall_capacitance")]
        if direction == "input" and None in caps:
            raise UgrolError(f"{where}: rise_capacitance and fall_capacitance are both needed on an input")
        if None not in caps:
            w.attr("capacitance", _num((caps[0] + caps[1]) / 2 / cs, f"{where} capacitance"))
            w.attr("rise_capacitance", _num(caps[0] / cs, f"{where} rise_capacitance"))
            w.attr("fall_capacitance", _num(caps[1] / cs, f"{where} fall_capacitance"))
        if p.get("function"):
            need_pins(p["function"], f"pin {pin} function", extra=ff_names)
            w.attr("function", _q(p["function"]))
        for key, scale, unit in (("max_transition", ts, "s"), ("max_capacitance", cs, "F")):
            if key not in p:
                continue
            value = p[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise UgrolError(f"{where}: {key} {value!r} {unit} is not a positive finite number")
            if key == "max_capacitance" and direction == "input":
                raise UgrolError(f"{where}: max_capacitance is given on an input")
            w.attr(key, _num(value / scale, f"{where} {key}"))
        w.attr("related_power_pin", _q("VPWR"))
        w.attr("related_ground_pin", _q("VGND"))
        for kind, arc in by_pin[pin]:
            awhere = f"cell {name} {kind} {arc['timing_type']} {pin} to {arc['related_pin']}"
            w.open("timing")
            w.attr("related_pin", _q(arc["related_pin"]))
            w.attr("timing_type", arc["timing_type"])
            if kind == "constraint":
                for k in CONSTRAINT_TABLES:
                    if k in arc:
                        templates.add(_write_table(w, k, arc[k], CONSTRAINT_VARIABLES, (ts, ts), ts,
                                                   f"{awhere} {k}"))
            elif kind == "pulse":
                for k in CONSTRAINT_TABLES:
                    if k in arc:
                        templates.add(_write_pulse_table(w, k, arc[k], ts, f"{awhere} {k}"))
            else:
                if arc.get("timing_sense"):
                    w.attr("timing_sense", arc["timing_sense"])
                for k in DELAY_TABLES:
                    if k in arc:
                        templates.add(_write_table(w, k, arc[k], DELAY_VARIABLES, (ts, cs), ts, f"{awhere} {k}"))
            w.close()
        w.close()
    w.close()


def write_library(path, header, corner, cells, definition, area_of, comment):
    """Write one Liberty library of cell results; nothing is written if any check fails.

    header: Header (units, thresholds, driver waveform). corner: Corner or its name; the nominal and
    operating conditions and the voltage_map come from it. cells: Cell result dicts (a list, or a dict of them).
    definition: "goal" or "pushout" (library name suffix). area_of(cell name) -> um2. comment: the header
    comment text (which definition the constraints use).
    """
    if definition not in DEFINITIONS:
        raise UgrolError(f"definition {definition!r} is not one of {', '.join(DEFINITIONS)}")
    if not isinstance(corner, Corner):
        corner = Corner.parse(corner)
    if not isinstance(comment, str) or not comment.strip():
        raise UgrolError("the library comment is empty; it must say which definition the constraints use")
    if "*/" in comment:
        raise UgrolError("the library comment contains */, which would end the Liberty comment")
    if isinstance(cells, dict) and "cell" not in cells:
        cells = list(cells.values())
    elif isinstance(cells, dict):
        cells = [cells]
    if not cells:
        raise UgrolError("no cells to write")
    names = [c.get("cell") for c in cells]
    if len(set(names)) != len(names):
        raise UgrolError(f"cell names repeat: {names}")

    library = LIBRARY_PREFIX + corner.name + ("_pushout" if definition == "pushout" else "")
    ts, cs = header.time_scale, header.cap_scale

    body = _Writer()
    body.depth = 1
    templates = set()
    for cell in cells:
        _write_cell(body, cell, header, area_of(cell.get("cell")), templates)

    w = _Writer()
    w.line("/*")
    for line in comment.strip().splitlines():
        w.line("  " + line.rstrip())
    w.line("*/")
    w.open("library", _q(library))
    w.line('technology ("cmos");')
    w.attr("delay_model", "table_lookup")
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        number, unit = getattr(header, key)
        w.attr(key, _q(f"{number:g}{unit}"))
    number, unit = header.capacitive_load_unit
    w.line(f'capacitive_load_unit ({number:g}, "{unit}");')
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library"):
        w.attr(key, _num(getattr(header, key), key))
    w.attr("nom_process", "1")
    w.attr("nom_temperature", _num(corner.temp, "nom_temperature"))
    w.attr("nom_voltage", _num(corner.vdd / header.voltage_scale, "nom_voltage"))
    for pg, v in (("VPWR", corner.vdd), ("VPB", corner.vdd), ("VGND", 0.0), ("VNB", 0.0)):
        w.line(f'voltage_map ("{pg}", {_num(v / header.voltage_scale, "voltage_map")});')
    w.open("operating_conditions", _q(corner.name))
    w.attr("process", "1")
    w.attr("temperature", _num(corner.temp, "temperature"))
    w.attr("voltage", _num(corner.vdd / header.voltage_scale, "voltage"))
    w.close()
    w.attr("default_operating_conditions", _q(corner.name))

    wave_vars = tuple(header.driver_waveform_variables)
    i1 = np.asarray(header.driver_waveform_index_1, dtype=float) / ts
    i2 = np.asarray(header.driver_waveform_index_2, dtype=float)
    wv = np.asarray(header.driver_waveform_values, dtype=float) / ts
    w.open("lu_table_template", _q(header.driver_waveform_template))
    for i, v in enumerate(wave_vars, 1):
        w.attr(f"variable_{i}", v)
    for i, idx in enumerate((i1, i2), 1):
        w.line(f'index_{i} ("{", ".join(str(k + 1) for k in range(len(idx)))}");')
    w.close()
    for variables, sizes in sorted(templates):
        w.open("lu_table_template", _q(_template_name(variables, sizes)))
        for i, v in enumerate(variables, 1):
            w.attr(f"variable_{i}", v)
        for i, n in enumerate(sizes, 1):
            w.line(f'index_{i} ("{", ".join(str(k + 1) for k in range(n))}");')
        w.close()
    w.open("normalized_driver_waveform", _q(header.driver_waveform_template))
    w.attr("driver_waveform_name", _q(header.driver_waveform_name))
    w.line(f'index_1 ("{", ".join(_num(x, "driver waveform index_1") for x in i1)}");')
    w.line(f'index_2 ("{", ".join(_num(x, "driver waveform index_2") for x in i2)}");')
    rows = ['"' + ", ".join(_num(x, "driver waveform values") for x in r) + '"' for r in wv]
    w.line("values (" + rows[0] + (", \\" if len(rows) > 1 else ");"))
    for k, r in enumerate(rows[1:], 2):
        w.line("  " + r + (", \\" if k < len(rows) else ");"))
    w.close()
    text = w.text() + body.text() + "}\n"

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        try:
            os.unlink(tmp)
        except OSError:
            pass
        raise
    return path


def library_corner(path, definition):
    """(library name, Corner) from the library group's name; its suffix must agree with the definition."""
    name = read_library_info(path)["library"]
    if not name.startswith(LIBRARY_PREFIX):
        raise UgrolError(f"{path}: library {name!r} is not named {LIBRARY_PREFIX}CORNER[_pushout]")
    rest = name[len(LIBRARY_PREFIX):]
    found = "pushout" if rest.endswith("_pushout") else "goal"
    if found != definition:
        raise UgrolError(f"{path}: library {name!r} holds the {found} definition, not {definition}")
    return name, Corner.parse(rest.removesuffix("_pushout"))


def written_delay(lib_path, cell_name):
    """The library's own relaxed clock-to-output delay (s): the greater of cell_rise and cell_fall at its first
    index point. It starts the deck's relaxed trials, which measure the reference delay themselves."""
    result = read_library(lib_path).get(cell_name)
    found = [arc[form]["values"][0][0] for arc in (result or {}).get("delays", [])
             if arc.get("timing_type") == "rising_edge" for form in ("cell_rise", "cell_fall") if arc.get(form)]
    if not found or not all(value > 0 for value in found):
        raise UgrolError(f"{lib_path}: {cell_name} has no positive cell_rise or cell_fall to start the relaxed trials from")
    return max(found)


# ---------------------------------------------------------------------------------------------------------------
# Rewriting

_TABLE = ({"index_1", "index_2", "values"}, {})
_WRITTEN = (
    {"technology", "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
     "pulling_resistance_unit", "capacitive_load_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
     "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
     "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
     "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage", "voltage_map",
     "default_operating_conditions"},
    {
        "operating_conditions": ({"process", "temperature", "voltage"}, {}),
        "lu_table_template": ({"variable_1", "variable_2", "variable_3", "index_1", "index_2", "index_3"}, {}),
        "normalized_driver_waveform": ({"driver_waveform_name", "index_1", "index_2", "values"}, {}),
        "cell": ({"area"}, {
            "ff": ({"clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"}, {}),
            "pg_pin": ({"pg_type", "related_bias_pin", "voltage_name"}, {}),
            "pin": ({"direction", "clock", "capacitance", "rise_capacitance", "fall_capacitance", "function",
                     "max_transition", "max_capacitance", "related_power_pin", "related_ground_pin"}, {
                "timing": ({"related_pin", "timing_type", "timing_sense"},
                           {k: _TABLE for k in CONSTRAINT_TABLES + DELAY_TABLES}),
            }),
        }),
    },
)


def _unwritten(group, schema, where):
    """Attributes and groups under group that the writer never writes, as "where/name" strings."""
    attributes, groups = schema
    found = [f"{where}/{a.name}" for a in group.attributes if a.name not in attributes]
    found += [f"{where}/define {d}" for d in getattr(group, "defines", None) or []]
    for g in group.groups:
        name = f"{where}/{g.group_name}"
        if g.group_name in groups:
            found += _unwritten(g, groups[g.group_name], f"{name}({', '.join(_text(a) for a in g.args)})")
        else:
            found.append(name)
    return found


def read_comment(path):
    """The text of the comment that opens a Liberty file, with the writer's indent taken off each line."""
    path, text = _read_text(path)
    m = re.match(r"\s*/\*(.*?)\*/", text, re.S)
    if m is None or not m[1].strip():
        raise UgrolError(f"{path}: the file does not open with a comment")
    return "\n".join(line.strip() for line in m[1].strip().splitlines())


def rewrite_library(path, leave_out=(), why=""):
    """Read one of our libraries through the reader and write it back in place through the writer, with its own
    header comment, header, corner, areas and cells. A library that holds an attribute or group that the writer
    does not write is refused, as the rewrite would drop it. leave_out: (cell, timing_type, edge) of constraint
    tables to drop, each of which must be there; why, the reason added to the header comment."""
    path, group = _parse_file(path)
    name = _text(group.args)
    if not name.startswith(LIBRARY_PREFIX):
        raise UgrolError(f"{path}: library {name!r} is not named {LIBRARY_PREFIX}CORNER[_pushout], so it is not ours")
    unwritten = _unwritten(group, _WRITTEN, "library")
    if unwritten:
        raise UgrolError(f"{path}: the writer would drop {len(unwritten)} attributes or groups: "
                         + ", ".join(unwritten[:8]) + (", ..." if len(unwritten) > 8 else ""))
    definition = "pushout" if name.endswith("_pushout") else "goal"
    corner = Corner.parse(name[len(LIBRARY_PREFIX):].removesuffix("_pushout"))
    comment = read_comment(path)
    header = header_from_group(group, path)
    cells = [cell_from_group(cg, header.time_scale, header.cap_scale, header.templates, path)
             for cg in group.get_groups("cell")]
    areas = read_library_info(path)["areas"]
    if leave_out:
        if not why.strip():
            raise UgrolError("a table left out needs its reason")
        for cell_name, timing_type, edge in leave_out:
            cell = next((c for c in cells if c["cell"] == cell_name), None)
            groups = [g for g in (cell or {}).get("constraints", []) if g["timing_type"] == timing_type]
            table = f"{edge}_constraint"
            if len(groups) != 1 or table not in groups[0]:
                raise UgrolError(f"{path}: {cell_name} has no {timing_type} {table} to leave out")
            del groups[0][table]
            if not any(key in groups[0] for key in CONSTRAINT_TABLES):
                cell["constraints"].remove(groups[0])
        names = ", ".join(f"{cell_name} {timing_type} {edge}_constraint" for cell_name, timing_type, edge in leave_out)
        comment = f"{comment}\nLeft out by `ugrol rewrite` after the writing: {names}. {why.strip()}"
    # an added note is one long line: wrap it as the writer wraps its own
    comment = "\n".join(textwrap.fill(line, 100) if len(line) > 100 else line for line in comment.splitlines())
    return write_library(path, header, corner, cells, definition, areas.__getitem__, comment)
