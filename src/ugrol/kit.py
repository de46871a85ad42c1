"""The kit: its Liberty files by corner, cell areas from the LEF, and the kit's own tables."""

import os
import re
from pathlib import Path

from . import UgrolError
from . import liberty
from .corner import Corner
from .liberty import Header, header_from_group, parse_header_text, read_header

PDK_VARIANT = "sky130A"
DEFAULT_KIT = "sky130_fd_sc_hd"
HEADER_CORNER = "tt_025C_1v80"

# public names, the ones kept here for older imports included
__all__ = ["DEFAULT_KIT", "HEADER_CORNER", "PDK_VARIANT", "Corner", "Header", "Kit", "cut_group",
           "header_from_group", "parse_header_text", "read_header"]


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
        """Where the kit's Liberty file of a corner would be; the file need not exist."""
        corner = Corner.parse(corner_name)
        return self.folder / "lib" / f"{self.name}__{corner.name}.lib"

    def has_corner(self, corner_name):
        """Whether the kit ships a Liberty file for the corner (a garbled name is an error, not False)."""
        return self.liberty_path(corner_name).is_file()

    def _liberty_text(self, corner_name):
        corner = Corner.parse(corner_name)
        path = self.liberty_path(corner.name)
        if path not in self._texts:
            if not path.is_file():
                raise UgrolError(f"{path}: the kit ships no Liberty file for corner {corner.name}")
            try:
                self._texts[path] = path.read_text()
            except OSError as exc:
                raise UgrolError(f"{path}: cannot read the kit Liberty file: {exc.strerror or exc}") from None
        return path, self._texts[path]

    def header(self, corner_name=HEADER_CORNER):
        """The Header of the kit Liberty file of a corner (units, thresholds, driver waveform).

        Every library we write takes the header of HEADER_CORNER, whatever its own corner is.
        """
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
