"""Shared fixtures and the ngspice marker."""

import pytest

from ugrol.kit import Kit


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice decks end to end (tens of seconds)")


@pytest.fixture(scope="module")
def kit():
    """The sky130_fd_sc_hd kit under $PDK_ROOT."""
    return Kit()


@pytest.fixture(scope="module")
def header(kit):
    """The kit's tt_025C_1v80 Liberty header."""
    return kit.header("tt_025C_1v80")
