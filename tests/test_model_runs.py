import re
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


def two_samples(tmp_path, second=None):
    """Sample 1 of the cases twice, the second copy with its figures changed as given."""
    for index in (1, 2):
        shutil.copytree(CASES / "ripple/tt_sample_1", tmp_path / f"tt_sample_{index}")
    log = tmp_path / "tt_sample_2/command.log"
    for name, value in (second or {}).items():
        log.write_text(re.sub(rf"(?m)^{name} = .*$", f"{name} = {value}", log.read_text()))


def test_known_ripple_output_gives_each_sample_and_the_worst(tmp_path):
    two_samples(tmp_path, {"transistor_rejection_20_db": 69.0, "model_2mhz_10_db": 69.0})
    text, notes, rows = model_runs.ripple_section(run("ripple", "ripple.txt"), 2, "make", tmp_path)
    assert notes == []
    assert lines(text, "| 1 | 67.5 dB |") == (
        "| 1 | 67.5 dB | 67.7 dB | +0.2 dB | 71.9 dB | 70.5 dB | -1.4 dB | 4.89 mV | 4.94 mV | 26.4 % | 24.9 % |")
    assert lines(text, "| 2 | 69.0 dB |").startswith("| 2 | 69.0 dB | 67.7 dB | -1.3 dB | 71.9 dB | 69.0 dB | -2.9 dB |")
    assert lines(text, "| Worst | 67.5 dB |") == "| Worst | 67.5 dB | 67.7 dB |  | 71.9 dB | 69.0 dB |  |  |  |  |  |"
    assert lines(text, "| 1 | 65.2 dB |") == "| 1 | 65.2 dB | 67.9 dB | 63.4 dB | 81.6 dB | 59.5 dB | 65.5 dB |"
    assert lines(text, "| 1 | 47.4 dB at 19.32 MHz |").startswith("| 1 | 47.4 dB at 19.32 MHz | 47.6 dB at 10.12 MHz |")
    assert "within 3 dB of the transistors in 2 of 2 samples, and furthest from them in sample 2 (-1.3 dB)" in text
    assert "in 2 of 2 samples, and furthest from them in sample 2 (-2.9 dB)" in text
    assert "between 7.44 and 7.48 % per volt of supply in all 12 cells" in text
    assert "differ by 0.06 mV at most (sample 1)" in text and "Beyond 3 dB" not in text
    assert "common mode to VCM in the transistor filter moves the rejection at 2 MHz by +12.6 to +14.1 dB." in text
    assert rows[0] == ["100000.0", "74.05111354321409", "20", "model", "ac", 1] and len(rows) == 6


def test_the_largest_gap_is_found_in_either_order_and_either_sign(tmp_path):
    for second, sample, gap in (({"model_2mhz_20_db": 72.0}, 2, 4.5), ({"model_2mhz_20_db": 63.0}, 2, -4.5),
                                ({"transistor_rejection_20_db": 66.0}, 2, 1.7)):
        two_samples(tmp_path / str(gap), second)
        text, notes, _ = model_runs.ripple_section(run("ripple", "ripple.txt"), 2, "make", tmp_path / str(gap))
        assert notes == []
        agreeing = 1 if abs(gap) > 3 else 2
        assert (f"20 MHz range the model is within 3 dB of the transistors in {agreeing} of 2 samples, and furthest from "
                f"them in sample {sample} ({gap:+.1f} dB)") in text
        assert ("Beyond 3 dB are sample 2 in the 20 MHz range (67.5 dB on transistors)." in text) == (agreeing == 1)
    assert model_runs.largest_gap({1: 3.0, 2: -5.0}, {1: 0.0, 2: 0.0}) == (2, -5.0)
    assert model_runs.largest_gap({1: -5.0, 2: 3.0}, {1: 0.0, 2: 0.0}) == (1, -5.0)
    assert model_runs.largest_gap({1: 3.0, 2: 1.0}, {1: -1.0, 2: 2.0}) == (1, 4.0)


def test_the_difference_range_of_known_samples_in_either_order():
    found = {1: {"a": 60.0, "b": 58.0}, 2: {"a": 50.0, "b": 55.5}, 3: {"a": 70.0, "b": 69.0}}
    assert model_runs.difference_range(found, "a", "b") == (-5.5, 2.0)
    assert model_runs.difference_range(found, "b", "a") == (-2.0, 5.5)
    with pytest.raises(RecordError):
        model_runs.difference_range({}, "a", "b")
    with pytest.raises(KeyError):
        model_runs.difference_range(found, "a", "c")
    with pytest.raises(ValueError):
        model_runs.difference_range({1: {"a": "none", "b": 1.0}}, "a", "b")


def test_unpaired_or_garbled_gaps_fail():
    with pytest.raises(RecordError):
        model_runs.largest_gap({1: 3.0, 2: 1.0}, {1: 0.0})
    with pytest.raises(RecordError):
        model_runs.largest_gap({}, {})
    with pytest.raises(ValueError):
        model_runs.largest_gap({1: "none"}, {1: 0.0})


def test_a_failed_sample_is_listed_and_the_others_kept():
    text, notes, rows = model_runs.ripple_section(run("ripple", "ripple_failed.txt"), 2, "make", CASES / "ripple")
    assert notes == [f"sample 2: No such file or directory: {CASES / 'ripple/tt_sample_2/ripple.csv'}"]
    assert ["| 2 |" + " failed (1) |" * count in text.splitlines() for count in (10, 6, 4)] == [True] * 3
    assert "| Worst | failed (1) | failed (1) |  | failed (1) | failed (1) |  |  |  |  |  |" in text.splitlines()
    assert "in 1 of 1 samples" in text and "These runs failed." in text
    assert [row[-1] for row in rows] == [1, 1, 1]


def test_signoff_cut_short_is_listed():
    cut = crossings.Run("ripple", ["signoff"], 60.0, 0, (CASES / "ripple.txt").read_text().splitlines()[0], "")
    text, notes, _ = model_runs.ripple_section(cut, 2, "make", CASES / "ripple")
    assert notes[0] == "the samples together: signoff's output stops before its closing line" and len(notes) == 2


def test_a_sample_without_its_figures_or_columns_fails(tmp_path):
    shutil.copytree(CASES / "ripple/tt_sample_1", tmp_path, dirs_exist_ok=True)
    shutil.copy(CASES / "ripple/tt_sample_2/command.log", tmp_path / "command.log")
    with pytest.raises(RecordError, match="the bench printed no model_2mhz_20_db, model_2mhz_10_db, model_offset_mv, "):
        model_runs.sample(tmp_path)
    shutil.copy(CASES / "ripple/tt_sample_1/command.log", tmp_path / "command.log")
    (tmp_path / "ripple.csv").write_text("frequency_hz,rejection_db\n1e5,80\n")
    with pytest.raises(RecordError, match="columns"):
        model_runs.sample(tmp_path)
    (tmp_path / "ripple.csv").unlink()
    with pytest.raises(RecordError, match="No such file"):
        model_runs.sample(tmp_path)


def test_the_commands_keep_to_one_folder_each():
    assert [model_runs.thd_command(corner)[-1] for corner in model_runs.CORNERS] == [
        "build/signoff/model_runs.thd_tt", "build/signoff/model_runs.thd_slow_cold", "build/signoff/model_runs.thd_fast_hot"]
    assert model_runs.ripple_command(20, 3)[-5:] == ["20", "-j", "3", "--out", "build/signoff/model_runs.ripple"]


def test_the_cards_follow_the_top_level_and_a_short_top_fails(tmp_path, monkeypatch):
    assert model_runs.cell_names() == ["XGIN", "XG21", "XG12", "XG32", "XG23", "XGT3"]
    (tmp_path / "circuits").mkdir()
    top = (model_runs.ROOT / "circuits/pudrix.spice").read_text()
    (tmp_path / "circuits/pudrix.spice").write_text(top.replace("XGT3 ", "* XGT3 "))
    monkeypatch.setattr(model_runs, "ROOT", tmp_path)
    with pytest.raises(RecordError, match="5 transconductors"):
        model_runs.cell_names()
