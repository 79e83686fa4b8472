import csv

import numpy as np
import pytest

from pudrix import bench, model, model_ripple
from pudrix.measure import MeasureError
from test_model import CELL, write_cells

FUNDAMENTAL = 1.1e6
TONES = [(k * FUNDAMENTAL, 0.05 / k, 30.0 * k) for k in range(1, 4)]
FREQUENCY = np.logspace(5, 8, 61)


def complex_columns(frequency, vector):
    return np.column_stack([frequency, np.real(vector), np.imag(vector)])


def fake_run(folder, rejections, skip=()):
    """A stand-in for ngspice whose model filter rejects each harmonic by the given dB, per range."""
    def run(deck, name):
        if name == "characterisation":
            write_cells(folder, [CELL | {"gsupply": index * 1e-9} for index in range(1, 7)])
        elif name == "psrr":
            for label, gain in (("20", 0.004), ("10", 0.002)):
                np.savetxt(folder / f"psrr_{label}.txt", complex_columns([2e6], [0.05 * gain]))
        elif name.startswith("blocks_"):
            np.savetxt(folder / f"{name}.txt", complex_columns([2e6], [0.05e-4]))
        elif name not in skip:
            label = name.removeprefix("model_")
            np.savetxt(folder / f"sweep_{label}.txt", complex_columns(FREQUENCY, 0.05e-3 * (1 + FREQUENCY / 1e7)))
            harmonics = [f for f, _, _ in TONES]
            outputs = [0.05 * 10 ** (-(rejection + 1) / 20) for rejection in rejections[label]]
            np.savetxt(folder / f"harmonics_{label}.txt", complex_columns(harmonics, outputs))
            np.savetxt(folder / f"point_{label}.txt", complex_columns([2e6], [0.05e-3j]))
            time = np.linspace(0, 3 / FUNDAMENTAL, 6001)
            supply = 3.3 + sum(a * np.sin(2 * np.pi * f * time + np.radians(p)) for f, a, p in TONES)
            output = 1e-3 + sum(a * 10 ** (-r / 20) * np.cos(2 * np.pi * f * time)
                                for (f, a, _), r in zip(TONES, rejections[label]))
            np.savetxt(folder / f"ripple_{label}.txt", np.column_stack([time, supply, time, output]))
        return ""
    return run


def figures(tmp_path, monkeypatch, command_bench, rejections, skip=()):
    monkeypatch.setattr(model_ripple, "spectrum", lambda: TONES)
    command_bench(fake_run(tmp_path, rejections, skip))
    return dict(model_ripple.figures())


def test_the_worst_harmonic_is_found_in_either_range(tmp_path, monkeypatch, command_bench):
    for rejections, worst in (({"20": [50, 38, 60], "10": [52, 44, 70]}, 38), ({"20": [50, 44, 60], "10": [52, 70, 37]}, 37)):
        found = figures(tmp_path, monkeypatch, command_bench, rejections)
        assert found["model_ripple_20_db"] == pytest.approx(min(rejections["20"]), abs=0.05)
        assert found["model_ripple_10_db"] == pytest.approx(min(rejections["10"]), abs=0.05)
        assert found["model_ripple_db"] == pytest.approx(worst, abs=0.05)
        assert found["model_ac_ripple_10_db"] == pytest.approx(min(rejections["10"]) + 1)


def test_figures_and_rows_of_one_sample(tmp_path, monkeypatch, command_bench):
    found = figures(tmp_path, monkeypatch, command_bench, {"20": [50, 38, 60], "10": [52, 44, 70]})
    assert [found[f"cell{index}_gsupply_ns"] for index in range(1, 7)] == pytest.approx([1, 2, 3, 4, 5, 6], rel=1e-6)
    assert found["model_ripple_20_mhz"] == pytest.approx(2.2)
    assert found["model_2mhz_20_db"] == pytest.approx(60)
    assert found["blocks_2mhz_10_db"] == pytest.approx(80)
    assert found["transistor_rejection_20_db"] == pytest.approx(20 * np.log10(250))
    assert found["transistor_rejection_db"] == pytest.approx(20 * np.log10(250))
    with open(tmp_path / "ripple.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert sum(row["analysis"] == "transient" for row in rows) == 6
    assert sum(row["analysis"] == "ac" and row["source"] == "model" for row in rows) == 2 * FREQUENCY.size
    sweep = [float(row["rejection_db"]) for row in rows if row["source"] == "model" and row["analysis"] == "ac"]
    assert sweep[:FREQUENCY.size] == pytest.approx(60 - 20 * np.log10(1 + FREQUENCY / 1e7))


def test_a_missing_waveform_fails(tmp_path, monkeypatch, command_bench):
    with pytest.raises(MeasureError):
        figures(tmp_path, monkeypatch, command_bench, {"20": [50, 38, 60], "10": [52, 44, 70]}, skip=("model_10",))


def test_the_spectrum_is_fixed_and_falls_as_one_over_k():
    tones = model_ripple.spectrum()
    assert tones == model_ripple.spectrum()
    fundamental = tones[0][0]
    assert 0.5e6 <= fundamental <= 2e6 and tones[-1][0] <= 40e6 < (len(tones) + 1) * fundamental
    assert [amplitude for _, amplitude, _ in tones] == pytest.approx([0.05 / k for k in range(1, len(tones) + 1)])
    assert model_ripple.spectrum(model_ripple.SPECTRUM_SEED + 1)[0][0] != fundamental


def test_the_ripple_sources_are_one_chain_from_the_supply_to_ground():
    lines = model_ripple.supply_lines(TONES)
    nodes = [line.split()[1:3] for line in lines]
    assert nodes[0][0] == "SUPPLY" and nodes[-1][1] == "0"
    assert all(upper[1] == lower[0] for upper, lower in zip(nodes, nodes[1:]))
    assert lines[0].endswith("dc {vdd} ac 0.05") and lines[2].endswith("sin(0 0.025 2200000.0 0 0 60)")


def test_the_psrr_deck_is_the_bench_with_absolute_includes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells.spice")
    deck = model_ripple.psrr_deck("* header")
    assert f".include {bench.ROOT}/circuits/pudrix.spice" in deck and f".include {bench.ROOT}/benches/harness.spice" in deck
    assert deck.splitlines()[1:3] == ["* header", ".include /cells.spice"] and "wrdata psrr_10.txt" in deck
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/psrr.sp").write_text("title\n.include harness.spice\n.end\n")
    monkeypatch.setattr(model_ripple, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError):
        model_ripple.psrr_deck("* header")
