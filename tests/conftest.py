import pytest

from pudrix import bench


@pytest.fixture
def command_bench(tmp_path, monkeypatch):
    """Points a command bench at tmp_path as signoff would, with the given stand-in for ngspice."""
    def install(run, header=""):
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
        monkeypatch.setattr(bench, "header", lambda at_trim_point=False: header)
        monkeypatch.setattr(bench, "run", run)
    return install
