import pytest

from pudrix import logic
from pudrix.bench import BenchError

OUTPUT = """\
PASS reset_by_rstn
PASS lock_code_07: locked at 7.65 us with code 7, code 7 at 20.0 us, target 7.00
FAIL follow_+1.50_at_0.50: code 29 to 29 in 64 slots after a move of two steps, 0.50 steps from the moved target
FAIL lock_code_41: no lock within 20.0 us, code 40 for target 41.00
PASS no_dither_-0.25_at_0.75: 0 code changes in 200 slots after LOCK at code 30
END
"""


def test_counts_passes_and_failures():
    cases = logic.results(OUTPUT)
    assert [name for name, _ in cases] == ["reset_by_rstn", "lock_code_07", "follow_+1.50_at_0.50", "lock_code_41",
                                           "no_dither_-0.25_at_0.75"]
    failures, seen = logic.judge(cases, set())
    assert len(cases) == 5
    assert failures == ["follow_+1.50_at_0.50 failed", "lock_code_41 failed"]
    assert seen == []


def test_a_listed_miss_is_not_counted():
    failures, seen = logic.judge(logic.results(OUTPUT), {"follow_+1.50_at_0.50"})
    assert failures == ["lock_code_41 failed"]
    assert seen == ["follow_+1.50_at_0.50"]


def test_a_listed_miss_that_passes_or_never_ran_counts():
    failures, _ = logic.judge(logic.results(OUTPUT), {"lock_code_07", "follow_+9.00_at_0.00", "lock_code_41"})
    assert sorted(failures) == ["follow_+1.50_at_0.50 failed",
                                "follow_+9.00_at_0.00 is listed as a known miss but was not run",
                                "lock_code_07 is listed as a known miss but passed"]


@pytest.mark.parametrize("text", [
    "",
    "END\n",
    OUTPUT.replace("END\n", ""),
    OUTPUT.replace("PASS reset_by_rstn", "PASS: reset_by_rstn"),
    OUTPUT.replace("FAIL lock_code_41", "FIAL lock_code_41"),
    OUTPUT.replace("END\n", "END\nPASS late_case\n"),
    OUTPUT + "tune.sv:12: $finish called at 100 (1ps)\n",
    OUTPUT.replace("PASS lock_code_07", "PASS reset_by_rstn"),
    "VCD info: dumpfile tb.vcd opened for output.\n" + OUTPUT,
])
def test_garbled_or_missing_results_fail(text):
    with pytest.raises(BenchError):
        logic.results(text)


def test_the_list_of_misses(tmp_path):
    listed = tmp_path / "misses.txt"
    listed.write_text("# why they miss\n\nfollow_+1.50_at_0.50\n  lock_code_41  \n")
    assert logic.known_misses(listed) == {"follow_+1.50_at_0.50", "lock_code_41"}
    listed.write_text("follow_+1.50_at_0.50: it misses\n")
    with pytest.raises(BenchError):
        logic.known_misses(listed)
    with pytest.raises(BenchError):
        logic.known_misses(tmp_path / "absent.txt")


def test_sequential_cells_of_a_liberty(tmp_path):
    library = tmp_path / "cells.lib"
    library.write_text("""library (x) {
  cell ("flop") {
    ff (IQ,IQN) { next_state : "D"; }
  }
  cell (hold) {
    latch (IQ,IQN) { data_in : "D"; }
  }
  cell ("nand") {
    pin (Y) { function : "!(A&B)"; }
  }
}
""")
    assert logic.sequential_cells(library) == {"flop": "ff", "hold": "latch"}


def test_a_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(BenchError):
        dict(logic.figures())


def test_figures_count_synthesis_problems(tmp_path, monkeypatch):
    outputs = {"pudrix_tune_reset_tb": "PASS unknown_levels_through_the_wrapper\nFAIL reset_by_vdd_low: lock 1\nEND\n", "pudrix_tune_tb": OUTPUT}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "known_misses", lambda: {"follow_+1.50_at_0.50"})
    monkeypatch.setattr(logic, "simulate", lambda folder, name, sources: logic.results(outputs[name]))
    monkeypatch.setattr(logic, "synthesise", lambda folder: (["synthesis infers latches: ['hold']"], 40))
    assert dict(logic.figures()) == {"failures": 3, "cases": 7, "flip_flops": 40}


def test_a_case_in_both_benches_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "known_misses", lambda: set())
    monkeypatch.setattr(logic, "simulate", lambda folder, name, sources: logic.results(OUTPUT))
    monkeypatch.setattr(logic, "synthesise", lambda folder: ([], 40))
    with pytest.raises(BenchError):
        dict(logic.figures())
