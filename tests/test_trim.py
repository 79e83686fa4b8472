import math
import re

import numpy as np
import pytest

from pudrix import bench, measure, trim

FREQUENCY = np.logspace(0, np.log10(200e6), 401)
TYPICAL = ".lib models mos_tt\n.temp 27\n.param vdd=3.3\n"


def bessel(cutoff):
    poles = np.roots([1, 6, 15, 15]) * 2 * math.pi * cutoff / 1.7529
    s = 2j * np.pi * FREQUENCY
    return np.real(np.prod(-poles)) / np.prod([s - pole for pole in poles], axis=0)


def counting_run(folder, runs, scale):
    """A stand-in for ngspice whose cutoff follows the code, counting each deck it is given."""
    def run(deck, name):
        runs.append(deck)
        if name.startswith("noise"):
            return "noise_total 0.0003\n"
        code, label = re.search(r"code(\d)_(10|20)$", name).groups()
        cutoff = trim.TARGETS[label == "10"] * scale * measure.trim_factor(int(code)) / measure.trim_factor(4)
        gain = bessel(cutoff)
        np.savetxt(folder / f"{name}.txt", np.column_stack([FREQUENCY, gain.real, gain.imag]))
        return ""
    return run


def test_the_corner_reads_back_the_search_at_typical(tmp_path, command_bench):
    runs = []
    command_bench(counting_run(tmp_path, runs, 0.96), TYPICAL)
    found = dict(trim.figures())
    assert found["code"] == 5
    assert found["f3db_20_mhz"] == pytest.approx(20 * 0.96 * measure.trim_factor(5) / measure.trim_factor(4), rel=1e-3)
    assert found["f3db_20_untrimmed_mhz"] == pytest.approx(20 * 0.96, rel=1e-3)
    assert len(runs) == len(set(runs)) == 7


def test_another_corner_runs_its_own_decks(tmp_path, command_bench, monkeypatch):
    runs = []
    command_bench(counting_run(tmp_path, runs, 0.96), TYPICAL)
    corner = TYPICAL.replace("mos_tt", "mos_ss")
    monkeypatch.setattr(bench, "header", lambda at_trim_point=False: TYPICAL if at_trim_point else corner)
    dict(trim.figures())
    assert len(runs) == len(set(runs)) == 11
