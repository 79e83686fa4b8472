import math

import numpy as np
import pytest

from pudrix import model_thd, thd
from pudrix.measure import MeasureError
from test_model import write_cell


def fake_run(folder, decks, levels):
    """A stand-in for ngspice whose filter gives each run's third harmonic at the given dBc."""
    def run(deck, name):
        decks[name] = deck
        if name == "characterisation":
            write_cell(folder)
        elif name in levels:
            time = np.linspace(0, (thd.PERIODS + 2) / thd.FREQUENCY, 3001)
            phase = 2 * math.pi * thd.FREQUENCY * time
            output = 0.2 * np.sin(phase) + 0.2 * 10 ** (levels[name] / 20) * np.sin(3 * phase + 0.5)
            np.savetxt(folder / "thd.txt", np.column_stack([time, output]))
        return ""
    return run


def figures(tmp_path, command_bench, levels):
    decks = {}
    command_bench(fake_run(tmp_path, decks, levels))
    return dict(model_thd.figures()), decks


def test_each_amplitude_gets_its_own_distortion(tmp_path, command_bench):
    levels = {f"thd_model_{mvpp}mvpp": -80 + 6 * index for index, mvpp in enumerate(model_thd.AMPLITUDES_MVPP)}
    levels["thd_transistor_400mvpp"] = -63
    found, decks = figures(tmp_path, command_bench, levels)
    for mvpp in model_thd.AMPLITUDES_MVPP:
        assert found[f"model_{mvpp}mvpp_dbc"] == pytest.approx(levels[f"thd_model_{mvpp}mvpp"], abs=0.1)
    assert found["transistor_400mvpp_dbc"] == pytest.approx(-63, abs=0.1)
    assert found["model_a3_per_v2"] == pytest.approx(-0.06, rel=1e-6)
    assert "VSP SP CM sin(0.0 0.025 4000000.0)" in decks["thd_model_100mvpp"]
    assert " pudrix_model" in decks["thd_model_100mvpp"] and " pudrix_model" not in decks["thd_transistor_400mvpp"]


def test_a_run_that_wrote_no_tone_fails(tmp_path, command_bench):
    (tmp_path / "thd.txt").unlink(missing_ok=True)
    with pytest.raises(MeasureError):
        figures(tmp_path, command_bench, {})
