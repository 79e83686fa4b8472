import math

import numpy as np
import pytest

from pudrix import bench, model
from pudrix.measure import MeasureError

FREQUENCY = np.logspace(5, 9, 401)
S = 2j * np.pi * FREQUENCY
CELL = {"gm": 300e-6, "go": 4e-6, "gin": 0.5e-6, "cin": 25e-15, "cout": 170e-15, "fp": 1.5e9, "a3": -0.06}


def complex_columns(*vectors):
    return np.column_stack([column for vector in vectors for column in (FREQUENCY, vector.real, vector.imag)])


def write_cell(folder, skip=()):
    """The four sweeps of a cell that follows the model's own equations, as the characterisation deck writes them."""
    forward = CELL["gm"] / (1 + S / (2 * math.pi * CELL["fp"]))
    current = -(CELL["gin"] + S * CELL["cin"]) / 2
    files = {
        "forward": complex_columns(forward, -forward, current),
        "reverse": complex_columns(-(CELL["go"] + S * CELL["cout"]) / 2, (CELL["go"] + S * CELL["cout"]) / 2),
        "supply": complex_columns(2e-9 + 0 * S, -2e-9 + 0 * S),
    }
    source = np.linspace(-model.TRANSFER_SPAN / 2, model.TRANSFER_SPAN / 2, 101)
    x = 2 * source
    output = CELL["gm"] * (x + CELL["a3"] * x ** 3)
    files["transfer"] = np.column_stack([source, output, source, -output])
    for name, table in files.items():
        if name not in skip:
            np.savetxt(folder / f"{name}.txt", table)


def bessel(cutoff):
    poles = np.roots([1, 6, 15, 15]) * 2 * math.pi * cutoff / 1.7529
    return np.prod(-poles) / np.prod([S - pole for pole in poles], axis=0)


def fake_run(folder, cutoffs, skip=()):
    def run(deck, name):
        if name == "characterisation":
            write_cell(folder, skip)
        else:
            np.savetxt(folder / f"{name}.txt", complex_columns(bessel(cutoffs[name])))
        return ""
    return run


def figures(tmp_path, command_bench, cutoffs, skip=()):
    command_bench(fake_run(tmp_path, cutoffs, skip))
    return dict(model.figures())


def cutoffs(transistor_10, model_10, transistor_20, model_20):
    return {"ac_transistor_code4_10": transistor_10, "model_code4_10": model_10,
            "ac_transistor_code4_20": transistor_20, "model_code4_20": model_20}


def test_fitted_parameters_come_back(tmp_path, command_bench):
    found = figures(tmp_path, command_bench, cutoffs(10e6, 10e6, 20e6, 20e6))
    assert found["model_gm_us"] == pytest.approx(300, rel=1e-4)
    assert found["model_go_us"] == pytest.approx(4, rel=1e-4)
    assert found["model_gin_us"] == pytest.approx(0.5, rel=1e-4)
    assert found["model_cin_ff"] == pytest.approx(25, rel=1e-2)
    assert found["model_cout_ff"] == pytest.approx(170, rel=1e-2)
    assert found["model_fp_mhz"] == pytest.approx(1500, rel=1e-2)
    assert found["model_a3_per_v2"] == pytest.approx(-0.06, rel=1e-6)
    assert found["model_gsupply_ns"] == pytest.approx(2, rel=1e-6)
    assert found["f3db_error_pct"] == pytest.approx(0, abs=0.05)


def test_the_worse_range_in_both_orders(tmp_path, command_bench):
    for chosen in (cutoffs(10e6, 10.4e6, 20e6, 20.2e6), cutoffs(10e6, 10.1e6, 20e6, 19.2e6)):
        found = figures(tmp_path, command_bench, chosen)
        assert found["f3db_error_pct"] == pytest.approx(4, abs=0.05)
        assert found["transistor_f3db_20_mhz"] == pytest.approx(20, rel=1e-3)


def test_a_model_too_slow_counts_as_much_as_one_too_fast(tmp_path, command_bench):
    low = figures(tmp_path, command_bench, cutoffs(10e6, 9.8e6, 20e6, 20e6))["f3db_error_pct"]
    high = figures(tmp_path, command_bench, cutoffs(10e6, 10.2e6, 20e6, 20e6))["f3db_error_pct"]
    assert low == pytest.approx(2, abs=0.05) and high == pytest.approx(2, abs=0.05)


def test_a_missing_sweep_fails(tmp_path, command_bench):
    with pytest.raises(MeasureError):
        figures(tmp_path, command_bench, cutoffs(10e6, 10e6, 20e6, 20e6), skip=("reverse",))


def test_the_model_filter_has_six_model_cells():
    text = model.model_filter(CELL | {"gsupply": 0})
    assert sum(line.startswith("X") and line.endswith(" pudrix_gm_behavioural") for line in text.splitlines()) == 6
    assert ".subckt pudrix_model " in text and ".ends pudrix_model" in text
    assert "gm=0.0003 " in text


def write_cells(folder, cells):
    """The four sweeps of several cells in one deck, each cell following the model's own equations."""
    columns = {"forward": [], "reverse": [], "supply": [], "transfer": []}
    source = np.linspace(-model.TRANSFER_SPAN / 2, model.TRANSFER_SPAN / 2, 101)
    for cell in cells:
        forward = cell["gm"] / (1 + S / (2 * math.pi * cell["fp"]))
        output = (cell["go"] + S * cell["cout"]) / 2
        columns["forward"] += [forward, -forward, -(cell["gin"] + S * cell["cin"]) / 2]
        columns["reverse"] += [-output, output]
        columns["supply"] += [cell["gsupply"] + 0 * S, -cell["gsupply"] + 0 * S]
        transfer = cell["gm"] * (2 * source + cell["a3"] * (2 * source) ** 3)
        columns["transfer"] += [transfer, -transfer]
    for name, vectors in columns.items():
        if name == "transfer":
            np.savetxt(folder / "transfer.txt", np.column_stack([column for vector in vectors for column in (source, vector)]))
        else:
            np.savetxt(folder / f"{name}.txt", complex_columns(*vectors))


def test_each_cell_of_a_deck_gets_its_own_parameters(tmp_path, command_bench):
    cells = [CELL | {"gm": 280e-6, "gsupply": 3e-9}, CELL | {"gm": 320e-6, "a3": -0.02, "gsupply": -1e-9}]
    decks = []
    command_bench(lambda deck, name: decks.append(deck) or write_cells(tmp_path, cells))
    found = model.characterise_cells("", 4, ["1", "2"])
    assert [cell["gm"] for cell in found] == pytest.approx([280e-6, 320e-6], rel=1e-4)
    assert [cell["gsupply"] for cell in found] == pytest.approx([3e-9, -1e-9], rel=1e-6)
    assert [cell["a3"] for cell in found] == pytest.approx([-0.06, -0.02], rel=1e-6)
    assert "XDUT2 INP2 INN2 OUTP2 OUTN2 OUTP2 OUTN2 " in decks[0] and "XDUT " not in decks[0]


def test_a_deck_short_of_a_cell_fails(tmp_path, command_bench):
    command_bench(lambda deck, name: write_cells(tmp_path, [CELL | {"gsupply": 0}]))
    with pytest.raises(MeasureError):
        model.characterise_cells("", 4, ["1", "2"])


def test_the_model_filter_can_give_each_cell_its_own_card():
    cells = [CELL | {"gsupply": index * 1e-9} for index in range(1, 7)]
    lines = model.model_filter(cells).splitlines()
    instances = [line for line in lines if line.startswith("X") and " pudrix_gm_behavioural" in line]
    assert [line.split()[-1] for line in instances] == [f"pudrix_gm_behavioural{index}" for index in range(1, 7)]
    for index in range(1, 7):
        assert f"NCELL INP INN OUTP OUTN VCM VDD VSS transconductor{index}" in lines
        card = next(line for line in lines if line.startswith(f".model transconductor{index} "))
        assert f"gsupply={index}e-09 " in card
    with pytest.raises(bench.BenchError):
        model.model_filter(cells[:5])
