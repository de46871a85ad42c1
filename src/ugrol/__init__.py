"""ugrol: constraint and delay models of sky130_fd_sc_hd sequential cells from ngspice runs."""

__version__ = "0.1.0.dev0"


class UgrolError(Exception):
    """A clear error for bad input or a failed run; the message says what and where."""
