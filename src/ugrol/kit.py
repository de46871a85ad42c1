"""The kit: corners, the Liberty header of a kit corner, cell areas from the LEF, and the kit's own tables.

Everything read from a Liberty file goes through liberty-parser. The kit Liberty files are 12 MB; this module
parses only the header text (everything before the first cell group, closed with "}") and, when a cell is asked
for, only that cell's group text cut out of the file.

Internal values are SI: seconds, farads, volts, degrees Celsius.
"""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import UgrolError
from . import liberty

PDK_VARIANT = "sky130A"
DEFAULT_KIT = "sky130_fd_sc_hd"

_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
_CORNER_RE = re.compile(r"^(?P<process>[a-z]{2})_(?P<neg>n?)(?P<temp>\d{2,3})C_(?P<vint>\d+)v(?P<vfrac>\d{2})$")


@dataclass(frozen=True)
class Corner:
    """A corner named as the kit names its Liberty files: PROCESS_TTTC_VvFF, n40C for -40 C."""

    name: str
    process: str
    temp: float  # C
    vdd: float  # V

    def __post_init__(self):
        expected = Corner._name(self.process, self.temp, self.vdd)
        if expected != self.name:
            raise UgrolError(
                f"corner name {self.name!r} disagrees with process {self.process!r}, temp {self.temp} C, "
                f"vdd {self.vdd} V (expected {expected!r})"
            )

    @staticmethod
    def _name(process, temp, vdd):
        if process not in _PROCESSES:
            raise UgrolError(f"corner process {process!r} is not one of {', '.join(_PROCESSES)}")
        if not (isinstance(temp, (int, float)) and math.isfinite(temp)) or temp != round(temp):
            raise UgrolError(f"corner temperature {temp!r} is not a whole number of degrees C")
        if not (isinstance(vdd, (int, float)) and math.isfinite(vdd)) or vdd <= 0:
            raise UgrolError(f"corner vdd {vdd!r} is not a positive voltage")
        centivolts = round(vdd * 100)
        if abs(centivolts - vdd * 100) > 1e-6:
            raise UgrolError(f"corner vdd {vdd!r} V is not a whole number of 10 mV")
        t = int(round(temp))
        tpart = f"n{-t:02d}" if t < 0 else f"{t:03d}"
        return f"{process}_{tpart}C_{centivolts // 100}v{centivolts % 100:02d}"

    @classmethod
    def make(cls, process, temp, vdd):
        """Corner.make("tt", 25, 1.8) -> tt_025C_1v80."""
        return cls(cls._name(process, temp, vdd), process, float(temp), float(vdd))

    @classmethod
    def parse(cls, name):
        """Corner.parse("tt_100C_0v85") -> process tt, temp 100, vdd 0.85."""
        m = _CORNER_RE.match(name) if isinstance(name, str) else None
        if m is None:
            raise UgrolError(f"corner name {name!r} is not of the kit form PROCESS_TTTC_VvFF (e.g. tt_025C_1v80)")
        temp = int(m["temp"]) * (-1 if m["neg"] else 1)
        vdd = int(m["vint"]) + int(m["vfrac"]) / 100
        corner = cls.make(m["process"], temp, vdd)
        if corner.name != name:
            raise UgrolError(f"corner name {name!r} is not in kit form; the kit writes {corner.name!r}")
        return corner


# ---------------------------------------------------------------------------------------------------------------
# Units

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


def read_header(path):
    """The Header of a Liberty file (kit or ours), read through liberty-parser from the header text only."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise UgrolError(f"{path}: cannot read the Liberty file: {exc.strerror or exc}") from None
    group = parse_header_text(text, path)
    return header_from_group(group, path)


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
# Kit


def cut_group(text, start):
    """The text of the group whose header starts at `start`: up to its matching "}" (strings and comments skipped)."""
    i = text.index("{", start)
    depth = 0
    n = len(text)
    while i < n:
        c = text[i]
        if c == '"':
            j = text.find('"', i + 1)
            while j != -1 and text[j - 1] == "\\":
                j = text.find('"', j + 1)
            if j == -1:
                break
            i = j
        elif c == "/" and text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j == -1:
                break
            i = j + 1
        elif c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[start : i + 1]
        i += 1
    return None


class Kit:
    """One standard-cell kit under $PDK_ROOT/sky130A/libs.ref/<name>."""

    def __init__(self, name=DEFAULT_KIT, pdk_root=None):
        root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
        if not root:
            raise UgrolError("PDK_ROOT is not set and no pdk_root was given")
        self.name = name
        self.folder = Path(root) / PDK_VARIANT / "libs.ref" / name
        if not self.folder.is_dir():
            raise UgrolError(f"kit {name!r} not found: looked for the folder {self.folder}")
        self.lef_path = self.folder / "lef" / f"{name}.lef"
        self._texts = {}
        self._headers = {}
        self._lef = None

    def liberty_path(self, corner_name):
        corner = Corner.parse(corner_name)
        return self.folder / "lib" / f"{self.name}__{corner.name}.lib"

    def _liberty_text(self, corner_name):
        path = self.liberty_path(corner_name)
        if path not in self._texts:
            try:
                self._texts[path] = path.read_text()
            except OSError as exc:
                raise UgrolError(f"{path}: cannot read the kit Liberty file: {exc.strerror or exc}") from None
        return path, self._texts[path]

    def header(self, corner_name="tt_025C_1v80"):
        """The Header of the kit Liberty file of a corner (units, thresholds, driver waveform)."""
        path, text = self._liberty_text(corner_name)
        if path not in self._headers:
            self._headers[path] = header_from_group(parse_header_text(text, path), path)
        return self._headers[path]

    def area(self, cell):
        """Cell area in um2: width x height of the LEF SIZE."""
        if self._lef is None:
            try:
                self._lef = self.lef_path.read_text()
            except OSError as exc:
                raise UgrolError(f"{self.lef_path}: cannot read the kit LEF: {exc.strerror or exc}") from None
        m = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(?P<body>.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      self._lef, re.M | re.S)
        if m is None:
            raise UgrolError(f"{self.lef_path}: MACRO {cell} is missing")
        size = re.search(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", m["body"], re.M)
        if size is None:
            raise UgrolError(f"{self.lef_path}: MACRO {cell} has no SIZE")
        # LEF sizes carry at most a few decimals; rounding removes the float noise of the product.
        return round(float(size[1]) * float(size[2]), 9)

    def cell_group(self, corner_name, cell):
        """The liberty-parser group of one cell of the kit Liberty file, parsed from that cell's text only."""
        from liberty.parser import parse_liberty

        path, text = self._liberty_text(corner_name)
        m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
        if m is None:
            raise UgrolError(f"{path}: cell {cell} is missing")
        body = cut_group(text, m.start())
        if body is None:
            raise UgrolError(f"{path}: cell {cell} group is not closed")
        try:
            lib = parse_liberty(f"library (cut) {{\n{body}\n}}\n")
        except Exception as exc:
            raise UgrolError(f"{path}: cell {cell} does not parse: {exc}") from None
        return lib.get_groups("cell")[0]

    def cell_tables(self, corner_name, cell):
        """The kit's own pins, ff, constraint and delay tables of one cell, as a Cell result dict (SI units).

        For comparison only. Constraint groups with a one-dimensional table (min_pulse_width) are left out:
        the Cell result form has two-dimensional constraint tables only.
        """
        hdr = self.header(corner_name)
        group = self.cell_group(corner_name, cell)
        return liberty.cell_from_group(group, hdr.time_scale, hdr.cap_scale, hdr.templates, hdr.path)
