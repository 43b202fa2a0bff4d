"""Markers of the project's tests."""


def pytest_configure(config):
    config.addinivalue_line("markers", "layout: reads the built GDS or runs Magic; run by make placement after make layout")
