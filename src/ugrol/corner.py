"""Corners, named as the kit names its Liberty files."""

import math
import re
from dataclasses import dataclass

from . import UgrolError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
_NAME = re.compile(r"(?P<process>[a-z]{2})_(?P<neg>n?)(?P<temp>\d{2,3})C_(?P<vint>\d+)v(?P<vfrac>\d{2})")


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
        if process not in PROCESSES:
            raise UgrolError(f"corner process {process!r} is not one of {', '.join(PROCESSES)}")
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
        # fullmatch refuses a trailing newline, which $ would let through
        m = _NAME.fullmatch(name) if isinstance(name, str) else None
        if m is None:
            raise UgrolError(f"corner name {name!r} is not of the kit form PROCESS_TTTC_VvFF (e.g. tt_025C_1v80)")
        temp = int(m["temp"]) * (-1 if m["neg"] else 1)
        vdd = int(m["vint"]) + int(m["vfrac"]) / 100
        corner = cls.make(m["process"], temp, vdd)
        if corner.name != name:
            raise UgrolError(f"corner name {name!r} is not in kit form; the kit writes {corner.name!r}")
        return corner
