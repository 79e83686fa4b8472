import csv

import numpy as np
import pytest

from pudrix import bench, model, model_ripple
from pudrix.measure import MeasureError
from test_model import CELL, write_cells

FUNDAMENTAL = 1.1e6
TONES = [(k * FUNDAMENTAL, 0.05 / k, 30.0 * k) for k in range(1, 4)]
FREQUENCY = np.logspace(5, 8, 61)
POINTS = {"bias1held_20": 70, "commonheld_20": 75, "nogain_20": 55, "blocks_20": 80}


def complex_columns(frequency, vector):
    return np.column_stack([frequency, np.real(vector), np.imag(vector)])


def point(rejection):
    return complex_columns([2e6], [0.05 * 10 ** (-rejection / 20)])


def operating_point(area=0.91, offset=4.0):
    return f"operating_area = {area:.10e}\noperating_offset = {offset:.10e}\n"


def fake_run(folder, rejections, skip=(), areas=None, decks=None):
    """A stand-in for ngspice whose model filter rejects each harmonic by the given dB, per range."""
    def run(deck, name):
        log = operating_point((areas or {}).get(name, 0.91), 4.2 if name.startswith("model") else 4.0)
        if decks is not None:
            decks[name] = deck
        if name == "characterisation":
            write_cells(folder, [CELL | {"scale": index - 3.5} for index in range(1, 7)])
        elif name in ("psrr", "transistors"):
            for label, gain in (("20", 0.004), ("10", 0.002)):
                np.savetxt(folder / f"psrr_{label}.txt", complex_columns([2e6], [0.05 * gain * (1 + (name == "psrr"))]))
        elif name in POINTS:
            np.savetxt(folder / f"{name}.txt", point(POINTS[name]))
        elif name.startswith("ripple_"):
            pass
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
        return log
    return run


def figures(tmp_path, monkeypatch, command_bench, rejections, skip=(), areas=None, decks=None):
    monkeypatch.setattr(model_ripple, "spectrum", lambda: TONES)
    command_bench(fake_run(tmp_path, rejections, skip, areas, decks))
    return dict(model_ripple.figures())


def test_the_worst_harmonic_is_found_in_either_range(tmp_path, monkeypatch, command_bench):
    for rejections, worst in (({"20": [50, 38, 60], "10": [52, 44, 70]}, 38), ({"20": [50, 44, 60], "10": [52, 70, 37]}, 37)):
        found = figures(tmp_path, monkeypatch, command_bench, rejections)
        assert found["model_ripple_20_db"] == pytest.approx(min(rejections["20"]), abs=0.05)
        assert found["model_ripple_10_db"] == pytest.approx(min(rejections["10"]), abs=0.05)
        assert found["model_ripple_db"] == pytest.approx(worst, abs=0.05)
        assert found["model_ac_ripple_10_db"] == pytest.approx(min(rejections["10"]) + 1)


def test_figures_and_rows_of_one_part(tmp_path, monkeypatch, command_bench):
    found = figures(tmp_path, monkeypatch, command_bench, {"20": [50, 38, 60], "10": [52, 44, 70]})
    assert found["model_ripple_20_mhz"] == pytest.approx(2.2)
    assert found["model_2mhz_20_db"] == pytest.approx(60)
    assert found["transistor_rejection_20_db"] == pytest.approx(20 * np.log10(250))
    assert found["transistor_rejection_10_db"] == pytest.approx(20 * np.log10(500))
    assert found["transistor_rejection_db"] == pytest.approx(20 * np.log10(250))
    assert found["psrr_rejection_10_db"] == pytest.approx(20 * np.log10(250))
    assert found["transistor_offset_mv"] == pytest.approx(4.0) and found["model_offset_mv"] == pytest.approx(4.2)
    assert [found[f"{name}_2mhz_20_db"] for name in ("bias1held", "commonheld", "nogain", "blocks")] == pytest.approx(
        [70, 75, 55, 80])
    assert [found[f"cell{index}_ioffset_na"] for index in range(1, 7)] == pytest.approx([2000] * 6, rel=1e-6)
    assert found["cell2_supply_2mhz_ns"] == pytest.approx(1.5 * found["cell1_supply_2mhz_ns"] / 2.5, rel=1e-3)
    assert found["fit_error_pct"] < 0.1
    with open(tmp_path / "ripple.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert sum(row["analysis"] == "transient" for row in rows) == 6
    assert sum(row["analysis"] == "ac" and row["source"] == "model" for row in rows) == 2 * FREQUENCY.size
    sweep = [float(row["rejection_db"]) for row in rows if row["source"] == "model" and row["analysis"] == "ac"]
    assert sweep[:FREQUENCY.size] == pytest.approx(60 - 20 * np.log10(1 + FREQUENCY / 1e7))


def test_the_ac_runs_see_the_dc_supply_and_the_transient_the_whole_ripple(tmp_path, monkeypatch, command_bench):
    decks = {}
    figures(tmp_path, monkeypatch, command_bench, {"20": [50, 38, 60], "10": [52, 44, 70]}, decks=decks)
    assert "VRIPPLE1 " not in decks["model_20"] and "VDD VDD 0 dc {vdd} ac 50m" in decks["model_20"]
    assert "VRIPPLE3 " in decks["ripple_10"] and "\ntran " in decks["ripple_10"] and "\ntran " not in decks["model_10"]
    assert ".param code=4 range=1" in decks["ripple_10"] and ".param code=4 range=0" in decks["ripple_20"]


def test_a_deck_that_drew_another_part_stops_the_bench(tmp_path, monkeypatch, command_bench):
    for name in ("characterisation", "model_10", "ripple_20", "commonheld_20"):
        with pytest.raises(bench.BenchError, match="not one part"):
            figures(tmp_path, monkeypatch, command_bench, {"20": [50, 38, 60], "10": [52, 44, 70]}, areas={name: 0.92})


def test_a_missing_waveform_or_operating_point_fails(tmp_path, monkeypatch, command_bench):
    with pytest.raises(MeasureError):
        figures(tmp_path, monkeypatch, command_bench, {"20": [50, 38, 60], "10": [52, 44, 70]}, skip=("model_10",))
    with pytest.raises(bench.BenchError):
        model_ripple.operating_point("operating_area = 0.9\n")
    with pytest.raises(bench.BenchError):
        model_ripple.operating_point(operating_point() + operating_point())
    assert model_ripple.operating_point(operating_point(0.5, -3.25)) == [0.5, -3.25]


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
    assert nodes[0][0] == "VDD" and nodes[-1][1] == "0"
    assert all(upper[1] == lower[0] for upper, lower in zip(nodes, nodes[1:]))
    assert lines[0].endswith("dc {vdd} ac 0.05") and lines[2].endswith("sin(0 0.025 2200000.0 0 0 60)")


def test_the_psrr_deck_is_the_bench_with_absolute_includes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells.spice")
    deck = model_ripple.psrr_deck("* header")
    assert f".include {bench.ROOT}/circuits/pudrix.spice" in deck and f".include {bench.ROOT}/benches/harness.spice" in deck
    assert deck.splitlines()[1:4] == ["* header", ".include /cells.spice", ".options keepopinfo"]
    assert "wrdata psrr_10.txt" in deck and "print operating_area" in deck
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/psrr.sp").write_text("title\n.include harness.spice\n.end\n")
    monkeypatch.setattr(model_ripple, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError):
        model_ripple.psrr_deck("* header")


def test_the_psrr_deck_takes_another_top_supply_and_control(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells.spice")
    deck = model_ripple.psrr_deck("* header", "/top.spice", ["V1P", "V1N"], "pudrix_open", ["VDD VDD 0 dc {vdd} ac 0"],
                                  ["VHOLD V1P CM 0"], [".control", "op", ".endc"], range_high=True)
    lines = deck.splitlines()
    assert ".include /top.spice" in lines and ".param code=4 range=1" in lines and "VDD VDD 0 dc {vdd} ac 0" in lines
    assert next(line for line in lines if line.startswith("XDUT")).endswith(" VDD 0 V1P V1N pudrix_open")
    assert lines[lines.index("VHOLD V1P CM 0") + 1:lines.index(".endc") + 1] == [
        ".control", "op", *model_ripple.OPERATING_POINT, ".endc"]
    assert "wrdata psrr_20.txt v(outp,outn)" not in lines


def test_the_holds_tie_bias1_and_each_node_pairs_common_mode():
    top = (bench.ROOT / "circuits/pudrix.spice").read_text()
    bias1, common = model_ripple.held_tops(top)
    assert model_ripple.BIAS1_HOLD in bias1.splitlines() and "GHOLD" not in bias1
    holds = [line.split() for line in common.splitlines() if line.startswith("GHOLD")]
    assert len(holds) == 12 and {hold[1] for hold in holds} == {"V1P", "V1N", "V2P", "V2N", "V3P", "V3N"}
    assert ["GHOLDV2NP", "V2N", "VSS", "V2P", "VCM", "0.0025"] in holds
    assert all(float(hold[5]) == model_ripple.COMMON_HOLD / 2 for hold in holds)


def test_the_characterisation_deck_holds_the_ladder_and_probes_bias2(tmp_path, command_bench):
    command_bench(lambda deck, name: "")
    deck = model_ripple.characterisation_deck("* header", (bench.ROOT / "circuits/pudrix.spice").read_text())
    lines = deck.splitlines()
    assert "VHOLDV3N V3N CM 0" in lines and "VHOLDBIAS2 BIAS2 CM 0" not in lines
    assert "VLINE6 BIAS2 LINE6 dc 0 ac 0" in lines and "VDRIVE DRIVE INCOMMON 0" in lines
    assert next(line for line in lines if line.startswith("XDUT")).endswith(" OUTN6 LINE6 pudrix_open")
    assert (tmp_path / "pudrix_open.spice").read_text().startswith(".subckt pudrix_open ")
