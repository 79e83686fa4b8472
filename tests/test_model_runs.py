import shutil
from pathlib import Path

import pytest

from pudrix import crossings, model_runs
from pudrix.model_runs import RecordError

CASES = Path(__file__).parent / "cases" / "model_runs"


def run(name, case, returncode=0):
    return crossings.Run(name, ["signoff", "sim"], 60.0, returncode, (CASES / case).read_text(), "1234abc")


def lines(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, found
    return found[0]


def test_known_thd_output_gives_the_known_table_and_rows():
    text, notes, rows = model_runs.thd_section([run("tt", "thd_tt.txt"), run("fast_hot", "thd_fast_hot.txt")], "make")
    assert lines(text, "| 400 mVpp | model |") == "| 400 mVpp | model | -65.0 dBc | failed (1) |"
    assert lines(text, "| 400 mVpp | transistors |") == "| 400 mVpp | transistors | -63.5 dBc | failed (1) |"
    assert notes == [(CASES / "thd_fast_hot.txt").read_text().splitlines()[0].removeprefix("model_thd ")]
    assert "1. fast_hot: the command of bench model_thd exited with 1" in text
    assert rows[0] == ["tt", 50, "-100.87", "model"] and rows[-1] == ["tt", 400, "-63.498", "transistor"] and len(rows) == 7


def test_thd_output_cut_short_or_short_of_a_figure_fails():
    cut = crossings.Run("tt", ["signoff"], 60.0, 0, (CASES / "thd_tt.txt").read_text().splitlines()[0], "")
    text, notes, rows = model_runs.thd_section([cut], "make")
    assert notes == ["tt: signoff's output stops before its closing line"] and rows == []
    output = (CASES / "thd_tt.txt").read_text().replace(", model_800mvpp_dbc=-52.521", "")
    short = crossings.Run("tt", ["signoff"], 60.0, 0, output, "")
    text, notes, rows = model_runs.thd_section([short], "make")
    assert notes == ["tt: signoff printed no model_800mvpp_dbc"]
    assert lines(text, "| 800 mVpp |") == "| 800 mVpp | model | failed (1) |" and len(rows) == 6


def test_known_ripple_output_gives_each_sample_and_the_worst(tmp_path):
    for index in (1, 2):
        shutil.copytree(CASES / "ripple/tt_sample_1", tmp_path / f"tt_sample_{index}")
    text, notes, rows = model_runs.ripple_section(run("ripple", "ripple.txt"), 2, "make", tmp_path)
    assert notes == []
    assert lines(text, "| Worst harmonic, model, transient | 20 MHz |") == (
        "| Worst harmonic, model, transient | 20 MHz | 54.3 dB at 39.56 MHz | 54.3 dB at 39.56 MHz | 54.3 dB |")
    assert lines(text, "| 2 MHz, transistors, AC | 20 MHz |").endswith("| 65.2 dB | 65.2 dB | 60.9 dB |")
    assert lines(text, "| XG32 |") == "| XG32 | 73.1 nS | 73.1 nS |"
    assert rows[0] == ["100000.0", "80.2", "20", "model", "ac", 1] and len(rows) == 6


def test_a_failed_sample_is_listed_and_the_others_kept():
    text, notes, rows = model_runs.ripple_section(run("ripple", "ripple_failed.txt"), 2, "make", CASES / "ripple")
    assert notes[0].startswith("the samples together: 1 of 2 runs failed")
    assert notes[1].startswith("sample 2: No such file or directory") and len(notes) == 2
    assert lines(text, "| 2 MHz, model, AC | 10 MHz |") == "| 2 MHz, model, AC | 10 MHz | 64.2 dB | failed (2) | failed (1) |"
    assert [row[-1] for row in rows] == [1, 1, 1]


def test_a_sample_without_its_figures_or_columns_fails(tmp_path):
    shutil.copytree(CASES / "ripple/tt_sample_1", tmp_path, dirs_exist_ok=True)
    shutil.copy(CASES / "ripple/tt_sample_2/command.log", tmp_path / "command.log")
    with pytest.raises(RecordError, match="the bench printed no cell3_gsupply_ns|printed no model_ripple_20_db"):
        model_runs.sample(tmp_path)
    shutil.copy(CASES / "ripple/tt_sample_1/command.log", tmp_path / "command.log")
    (tmp_path / "ripple.csv").write_text("frequency_hz,rejection_db\n1e5,80\n")
    with pytest.raises(RecordError, match="columns"):
        model_runs.sample(tmp_path)


def test_the_commands_keep_to_one_folder_each():
    assert [model_runs.thd_command(corner)[-1] for corner in model_runs.CORNERS] == [
        "build/signoff/model_runs.thd_tt", "build/signoff/model_runs.thd_slow_cold", "build/signoff/model_runs.thd_fast_hot"]
    assert model_runs.ripple_command(6, 2)[-5:] == ["6", "-j", "2", "--out", "build/signoff/model_runs.ripple"]


def test_the_cards_follow_the_top_level_and_a_short_top_fails(tmp_path, monkeypatch):
    assert model_runs.cell_names() == ["XGIN", "XG21", "XG12", "XG32", "XG23", "XGT3"]
    (tmp_path / "circuits").mkdir()
    top = (model_runs.ROOT / "circuits/pudrix.spice").read_text()
    (tmp_path / "circuits/pudrix.spice").write_text(top.replace("XGT3 ", "* XGT3 "))
    monkeypatch.setattr(model_runs, "ROOT", tmp_path)
    with pytest.raises(RecordError, match="5 transconductors"):
        model_runs.cell_names()
