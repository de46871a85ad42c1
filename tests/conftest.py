def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice decks end to end (tens of seconds)")
