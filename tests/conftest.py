def pytest_configure(config):
    config.addinivalue_line("markers", "simulation: runs ngspice on the project's own circuits and benches")
