"""Input edges from the kit's normalized driver waveform, in the form the decks take.

The decks build each edge as a straight ramp. That is exact only when the kit's driver waveform is a straight
line; a curved waveform is refused, with its name, rather than approximated.
"""

from dataclasses import dataclass

import numpy as np

from . import UgrolError


@dataclass(frozen=True)
class Edges:
    rampk: float  # full 0..100 % ramp time per unit of Liberty slew
    pin_share: float  # input threshold, as a share of the swing (rising edge)
    vth_share: float  # output threshold share
    lower_share: float  # slew lower threshold share
    upper_share: float  # slew upper threshold share
    derate: float  # slew_derate_from_library


def edges(header):
    """The ramp factor and thresholds of a kit header, after checking that its driver waveform is straight."""
    for attr in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        if getattr(header, attr + "_rise") != getattr(header, attr + "_fall"):
            raise UgrolError(f"{header.path}: {attr}_rise and _fall differ; the decks take one threshold for both edges")
    slews, shares = np.asarray(header.driver_waveform_index_1, float), np.asarray(header.driver_waveform_index_2, float)
    values = np.asarray(header.driver_waveform_values, float)
    for row, slew in zip(values, slews):
        full = row[-1] - row[0]
        straight = np.interp(shares, [shares[0], shares[-1]], [row[0], row[-1]])
        if full <= 0 or np.abs(row - straight).max() > 1e-6 * full:
            raise UgrolError(f"{header.path}: driver waveform {header.driver_waveform_name!r} is not a straight ramp "
                             f"at slew {slew:g} s; the decks build straight ramps only")
    lower, upper = header.slew_lower_threshold_pct_rise / 100, header.slew_upper_threshold_pct_rise / 100
    ratios = (values[:, -1] - values[:, 0]) / slews
    if np.ptp(ratios) > 1e-3 * ratios.mean():
        raise UgrolError(f"{header.path}: driver waveform {header.driver_waveform_name!r} does not scale with the slew")
    rampk = 1.0 / ((upper - lower) * header.slew_derate_from_library)
    if abs(ratios.mean() - rampk) > 1e-3 * rampk:
        raise UgrolError(f"{header.path}: the driver waveform's ramp ({ratios.mean():.5g} x slew) disagrees with the slew "
                         f"thresholds and derate ({rampk:.5g} x slew)")
    return Edges(rampk, header.input_threshold_pct_rise / 100, header.output_threshold_pct_rise / 100,
                 lower, upper, header.slew_derate_from_library)
