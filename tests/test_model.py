import math
import subprocess

import numpy as np
import pytest

from pudrix import bench, model
from pudrix.measure import MeasureError, read_wrdata

FREQUENCY = np.logspace(5, 9, 401)
S = 2j * np.pi * FREQUENCY
CELL = {"gm": 300e-6, "go": 4e-6, "gin": 0.5e-6, "cin": 25e-15, "cout": 170e-15, "fp": 1.5e9, "a3": -0.06,
        "ioffset": 2e-6, "gcm": 150e-6, "ccm": 8e-12, "tcm": 90e-9, "cline": 0.7e-12, "tline": 0.1e-9}
LINE_VOLTAGE = 0.02 + 0.01j


def pole(frequency):
    return 1 + S / (2 * math.pi * frequency)


def couplings(scale=1.0):
    """Known supply, common-mode and BIAS2 couplings of a cell, each within a ratio of fourth-order polynomials."""
    return {"supply": scale * 20e-9 * pole(0.5e6) / pole(5e6), "gain": 0.08 * (pole(1e6) - 1) / pole(2e6) / pole(8e6),
            "commonsupply": 50e-6 * (pole(1e6) - 1) / pole(1e6), "inputcommon": scale * 30e-9 / pole(20e6),
            "outputcommon": -scale * 60e-9 / pole(3e6), "linesupply": 40e-9 * pole(2e6) / pole(10e6)}


def complex_columns(*vectors):
    return np.column_stack([column for vector in vectors for column in (FREQUENCY, vector.real, vector.imag)])


def write_cells(folder, cells, skip=()):
    """The sweeps of several cells in one deck, each cell following the model's own equations."""
    columns = {name: [] for name in ("forward", "reverse", "common", "incommon", "line", *model.SUPPLY_DRIVES)}
    source = np.linspace(-model.TRANSFER_SPAN / 2, model.TRANSFER_SPAN / 2, 101)
    transfer = []
    for cell in cells:
        coupling = couplings(cell["scale"])
        forward = cell["gm"] / (1 + S / (2 * math.pi * cell["fp"]))
        output = (cell["go"] + S * cell["cout"]) / 2
        common = -((cell["gcm"] + S * cell["ccm"]) / (1 + S * cell["tcm"]) + S * cell["cout"])
        line = S * cell["cline"] / (1 + S * cell["tline"])
        columns["forward"] += [forward, -forward, -(cell["gin"] + S * cell["cin"]) / 2]
        columns["reverse"] += [-output, output]
        columns["common"] += [common + coupling["outputcommon"], common - coupling["outputcommon"]]
        columns["incommon"] += [coupling["inputcommon"], -coupling["inputcommon"]]
        columns["line"] += [line * (1 + LINE_VOLTAGE), 1 + LINE_VOLTAGE + 0 * S]
        for name, drive in model.SUPPLY_DRIVES.items():
            differential = coupling["supply"] + cell["gm"] * 2 * drive * coupling["gain"]
            columns[name] += [coupling["commonsupply"] + differential, coupling["commonsupply"] - differential,
                              line * LINE_VOLTAGE + coupling["linesupply"], LINE_VOLTAGE + 0 * S]
        output = cell["gm"] * (2 * source + cell["a3"] * (2 * source) ** 3) + cell["ioffset"]
        transfer += [source, output, source, -output]
    files = {name: complex_columns(*vectors) for name, vectors in columns.items()}
    files["transfer"] = np.column_stack(transfer)
    for name, table in files.items():
        if name not in skip:
            np.savetxt(folder / f"{name}.txt", table)


def write_cell(folder, skip=()):
    """The sweeps of one cell, as the model bench's characterisation deck writes them."""
    write_cells(folder, [CELL | {"scale": 1.0}], skip)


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
    assert found["model_ioffset_na"] == pytest.approx(2000, rel=1e-6)
    assert found["model_gsupply_ns"] == pytest.approx(20, rel=1e-3)
    assert found["model_fit_pct"] < 0.1
    assert found["f3db_error_pct"] == pytest.approx(0, abs=0.05)


def test_every_coupling_comes_back_over_the_band(tmp_path, command_bench):
    command_bench(lambda deck, name: write_cell(tmp_path))
    parameters = model.characterise("", 4)
    for name, response in couplings().items():
        for frequency in (0.3e6, 2e6, 20e6):
            at = np.argmin(abs(FREQUENCY - frequency))
            assert model.supply_response(parameters, name, FREQUENCY[at]) == pytest.approx(response[at], rel=1e-3), name
    assert [parameters[name] for name in ("gcm", "ccm", "tcm")] == pytest.approx([150e-6, 8e-12, 90e-9], rel=1e-3)
    assert [parameters[name] for name in ("cline", "tline")] == pytest.approx([0.7e-12, 0.1e-9], rel=1e-3)


def test_a_cell_that_pushes_common_mode_current_out_of_a_passive_load_fails(tmp_path, command_bench):
    command_bench(lambda deck, name: write_cells(tmp_path, [CELL | {"scale": 1.0, "gcm": -150e-6, "ccm": -8e-12}]))
    with pytest.raises(MeasureError, match="not passive"):
        model.characterise("", 4)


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


def test_the_model_filter_has_six_model_cells_after_its_other_blocks():
    text = model.model_filter(CELL)
    lines = text.splitlines()
    cells = [index for index, line in enumerate(lines) if line.startswith("X") and line.endswith(" pudrix_gm_behavioural")]
    others = [index for index, line in enumerate(lines) if line.startswith("X") and index not in cells]
    assert len(cells) == 6 and len(others) == 4 and max(others) < min(cells)
    assert ".subckt pudrix_model " in text and ".ends pudrix_model" in text
    assert "gm=0.0003 " in text and "NCELL INP INN OUTP OUTN VCM BIAS2 VDD VSS transconductor" in text


def test_each_cell_of_a_deck_gets_its_own_parameters(tmp_path, command_bench):
    cells = [CELL | {"gm": 280e-6, "scale": 1.0}, CELL | {"gm": 320e-6, "a3": -0.02, "ioffset": -3e-6, "scale": -2.0}]
    decks = []
    command_bench(lambda deck, name: decks.append(deck) or write_cells(tmp_path, cells))
    found = model.characterise_cells("", 4, ["1", "2"])
    assert [cell["gm"] for cell in found] == pytest.approx([280e-6, 320e-6], rel=1e-4)
    assert [cell["ioffset"] for cell in found] == pytest.approx([2e-6, -3e-6], rel=1e-6)
    assert [cell["a3"] for cell in found] == pytest.approx([-0.06, -0.02], rel=1e-6)
    expected = [couplings(scale)["supply"][0] for scale in (1.0, -2.0)]
    assert [model.supply_response(cell, "supply", FREQUENCY[0]) for cell in found] == pytest.approx(expected, rel=1e-3)
    assert "XDUT2 INP2 INN2 OUTP2 OUTN2 OUTP2 OUTN2 VD VB VCM BIAS1 LINE2 " in decks[0] and "XDUT " not in decks[0]


def test_a_deck_short_of_a_cell_or_a_sweep_fails(tmp_path, command_bench):
    command_bench(lambda deck, name: write_cells(tmp_path, [CELL | {"scale": 1.0}]))
    with pytest.raises(MeasureError):
        model.characterise_cells("", 4, ["1", "2"])
    command_bench(lambda deck, name: write_cell(tmp_path, skip=("supply_minus",)))
    (tmp_path / "supply_minus.txt").unlink(missing_ok=True)
    with pytest.raises(MeasureError):
        model.characterise("", 4)


def test_the_model_filter_can_give_each_cell_its_own_card():
    cells = [CELL | {"ioffset": index * 1e-9, "supply_error": 0.5} for index in range(1, 7)]
    lines = model.model_filter(cells).splitlines()
    instances = [line for line in lines if line.startswith("X") and " pudrix_gm_behavioural" in line]
    assert [line.split()[-1] for line in instances] == [f"pudrix_gm_behavioural{index}" for index in range(1, 7)]
    for index in range(1, 7):
        assert f"NCELL INP INN OUTP OUTN VCM BIAS2 VDD VSS transconductor{index}" in lines
        card = next(line for line in lines if line.startswith(f".model transconductor{index} "))
        assert f"ioffset={index}e-09 " in card and "supply_error" not in card and "fnormal=1e+06 " in card
    with pytest.raises(bench.BenchError):
        model.model_filter(cells[:5])


def test_without_supply_zeroes_only_the_named_couplings():
    parameters = CELL | {f"{name}numerator{power}": 1.0 for name in model.COUPLINGS for power in range(5)}
    quiet = model.without_supply(parameters, ("gain",))
    assert all(quiet[f"gainnumerator{power}"] == 0 for power in range(5))
    assert all(quiet[f"supplynumerator{power}"] == 1 for power in range(5)) and quiet["gm"] == CELL["gm"]


TOP = """\
.subckt pudrix INP INN OUTP OUTN VDD VSS
* node 1
XGA INP INN V1P V1N V1P V1N VD VB VCM BIAS1 BIAS2 VDD VSS pudrix_gm
XGB V1N V1P V1P V1N V1P V1N VD VB VCM BIAS1 BIAS2 VDD VSS pudrix_gm
XGC V1P V1N V2P V2N V2P V2N VD VB VCM BIAS1 BIAS2 VDD VSS pudrix_gm
XGD V2N V2P V1P V1N V1P V1N VD VB VCM BIAS1 BIAS2 VDD VSS pudrix_gm
XGE V2P V2N V3P V3N V3P V3N VD VB VCM BIAS1 BIAS2 VDD VSS pudrix_gm
XGF V3N V3P V3P V3N V3P V3N VD VB VCM BIAS1 BIAS2 VDD VSS pudrix_gm
XBUFFER V3P V3N OUTP OUTN BIAS2 VDD VSS pudrix_buffer
XBIAS VD VB VCM BIAS1 BIAS2 VDD VSS pudrix_bias
CWV1P V1P VSS 20f
.ends pudrix
"""


def test_the_transconductors_come_last_in_their_own_order():
    lines = model.transconductors_last(TOP).splitlines()
    instances = [line.split()[0] for line in lines if line.startswith("X")]
    assert instances == ["XBUFFER", "XBIAS", "XGA", "XGB", "XGC", "XGD", "XGE", "XGF"]
    assert lines[-2:] == ["CWV1P V1P VSS 20f", ".ends pudrix"]
    with pytest.raises(bench.BenchError):
        model.transconductors_last(TOP.replace("XGF ", "* XGF "))


def test_the_opened_top_gives_each_transconductor_ports_of_its_own():
    text, ladder, ports = model.opened_top(TOP)
    assert ladder == ["V1P", "V1N", "V2P", "V2N", "V3P", "V3N"]
    assert ports[:6] == ["BIAS2", "INP1", "INN1", "OUTP1", "OUTN1", "LINE1"] and len(ports) == 31
    lines = text.splitlines()
    assert lines[0] == " ".join([".subckt pudrix_open INP INN OUTP OUTN VDD VSS", *ladder, *ports])
    assert "XGB INP2 INN2 OUTP2 OUTN2 OUTP2 OUTN2 VD VB VCM BIAS1 LINE2 VDD VSS pudrix_gm" in lines
    assert "XBUFFER V3P V3N OUTP OUTN BIAS2 VDD VSS pudrix_buffer" in lines and lines[-1] == ".ends pudrix_open"
    with pytest.raises(bench.BenchError):
        model.opened_top(TOP.replace(".subckt pudrix ", ".subckt other "))


VERILOG_A = bench.ROOT / "model/pudrix_gm.va"
SUPPLY_DECK = """\
Model cell with a rippled supply and its inputs apart
VDD VDD 0 dc 3.3 ac 1
VCM VCM 0 1.6
VINP INP VCM 0.01
VINN INN VCM -0.01
VOUTP OUTP VCM 0
VOUTN OUTN VCM 0
NCELL INP INN OUTP OUTN VCM VCM VDD 0 cell
.model cell pudrix_gm_model gm=300e-6 ioffset=1e-6 fnormal=1e6
+ supplynumerator0=1e-7 supplynumerator1=2e-7 supplydenominator1=0.5 supplydenominator2=0 supplydenominator3=0
+ supplydenominator4=1e-9 gainnumerator1=0.1 gaindenominator1=1 gaindenominator2=0 gaindenominator3=0
+ gaindenominator4=1e-9
.control
op
wrdata operating.txt i(voutp) i(voutn)
ac lin 3 1e6 3e6
wrdata supply.txt i(voutp) i(voutn)
.endc
.end
"""


def simulate(folder, deck):
    """The Verilog-A model compiled by OpenVAF and a deck of it run by ngspice in folder."""
    subprocess.run(["openvaf", str(VERILOG_A), "-o", str(folder / "cell.osdi")], check=True, capture_output=True)
    (folder / ".spiceinit").write_text("osdi cell.osdi\n")
    (folder / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True)


def test_the_compiled_model_gives_its_offset_supply_coupling_and_gain_modulation(tmp_path):
    simulate(tmp_path, SUPPLY_DECK)
    operating = read_wrdata(tmp_path / "operating.txt", ["outp", "outn"])
    assert operating["outp"][0] == pytest.approx(300e-6 * 0.02 + 1e-6, rel=1e-6)
    assert operating["outn"][0] == pytest.approx(-operating["outp"][0], rel=1e-9)

    # coupling (1 + 2s) / (1 + s/2) in 0.1 uS, and gain modulation 0.1 s / (1 + s) per volt at 20 mV apart
    supply = read_wrdata(tmp_path / "supply.txt", ["outp", "outn"])
    s = 1j * supply["scale"] / 1e6
    expected = 1e-7 * (1 + 2 * s) / (1 + 0.5 * s) + 300e-6 * 0.02 * 0.1 * s / (1 + s)
    assert (supply["outp"] - supply["outn"]) / 2 == pytest.approx(expected, rel=1e-5)


TRANSFER_DECK = """\
Model cell swept far past its characterised span
VCM VCM 0 1.6
VDRIVE INP VCM 0
EINN INN VCM INP VCM -1
VOUTP OUTP VCM 0
VOUTN OUTN VCM 0
NCELL INP INN OUTP OUTN VCM VCM VCM 0 cell
.model cell pudrix_gm_model gm=300e-6 a3=-0.06 vddnominal=1.6
.control
dc vdrive -4 4 0.01
wrdata transfer.txt i(voutp)
.endc
.end
"""


def test_the_compiled_model_keeps_its_cubic_term_and_never_turns_back(tmp_path):
    simulate(tmp_path, TRANSFER_DECK)
    transfer = read_wrdata(tmp_path / "transfer.txt", ["outp"])
    x, current = 2 * transfer["scale"], transfer["outp"]
    small = np.abs(x) <= 0.25
    assert current[small] == pytest.approx(300e-6 * (x[small] - 0.06 * x[small] ** 3), rel=1e-3)
    assert np.all(np.diff(current) > 0) and np.max(np.abs(current)) < 300e-6 / np.sqrt(0.12)
