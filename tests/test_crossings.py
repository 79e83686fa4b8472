import itertools
import re
import subprocess
from pathlib import Path

import pytest

from pudrix import crossings
from pudrix.crossings import CrossingError

CASES = Path(__file__).parent / "cases" / "crossings"
BENCHES = ["trim", "thd", "cmloop"]


def merged():
    return crossings.configuration("configuration.toml", CASES)


def section(output, returncode=1, name="sf"):
    run = crossings.Run(name, ["signoff", "sim"], 60.0, returncode, output, "1234abc")
    return crossings.crossings_section([run], merged(), BENCHES)


def mismatch(output, returncode=0):
    run = crossings.Run("mismatch", ["signoff", "sim"], 60.0, returncode, output)
    return crossings.mismatch_section(run, ["trim", "offset"], 20)


def table(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("| Figure | Row"))
    return list(itertools.takewhile(lambda line: line.startswith("|"), lines[start:]))


def test_summaries_give_figures_and_failures_give_none():
    assert crossings.figures_of("code=4, f3db_20_mhz=19.845..20.068(sigma 0.106), gain=none, noise=1.2e-05") == {
        "code": "4", "f3db_20_mhz": "19.845..20.068(sigma 0.106)", "gain": "none", "noise": "1.2e-05"}
    assert crossings.figures_of("ngspice: Timestep too small; see run.log") is None
    assert crossings.figures_of("2 of 4 runs failed: the command exited with 1") is None
    assert crossings.figures_of("no line 'name = number' was printed") is None


def test_configuration_joins_its_include():
    assert [corner["name"] for corner in merged()["corner"]] == ["tt", "sf"]
    assert [row["name"] for row in merged()["spec"]][-1] == "ripple_rejection"


@pytest.mark.parametrize("name, text", [("absent.toml", None), ("garbled.toml", "include = [\n")])
def test_a_missing_or_garbled_configuration_is_an_error(tmp_path, name, text):
    if text is not None:
        (tmp_path / name).write_text(text)
    with pytest.raises(CrossingError, match=name):
        crossings.configuration(name, tmp_path)


def test_known_output_gives_the_known_table():
    text, failed = section((CASES / "sf.txt").read_text())
    assert "\n".join(table(text)) + "\n" == (CASES / "sf.md").read_text()
    assert "1. cmloop at sf: ngspice: Timestep too small; see build/signoff/crossings.sf/spec/cmloop/sf/run.log" in text
    assert "\n2. " not in text
    assert "The run sf simulated the schematic of pudrix_caps, pudrix_gm." in text
    assert "| sf | sf | typical | typical | 3.3 V | 27 C | 1.0 min | 1234abc | `signoff sim` |" in text
    assert failed


def test_a_crash_fails_every_line_with_its_reason():
    text, failed = section("trim sf: code=4, f3db_20_mhz=20.414\nSIGNOFF ERROR: there is no corner sf\n", returncode=2)
    assert "1. Every bench at sf: SIGNOFF ERROR: there is no corner sf" in text
    assert "| trim.f3db_20_mhz | f3db_20 (at least 19 and at most 21 MHz) | failed (1) |" in text
    assert "| cmloop.pm_deg | cm_loop_pm (at least 50 deg) | failed (1) |" in text
    assert failed


def test_output_cut_short_is_a_failure():
    lines = (CASES / "sf.txt").read_text().splitlines()[:3]
    text, failed = section("\n".join(lines), returncode=0)
    assert "1. Every bench at sf: signoff's output stops before its closing line" in text
    assert " met" not in text
    assert failed


def test_a_missing_signoff_is_a_failure(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    run = crossings.run("sf", ["nokit-signoff", "sim", "--out", "build/sf"])
    assert run.returncode == 127
    assert (tmp_path / "build/sf/signoff.log").read_text().startswith("cannot start nokit-signoff")
    text, failed = crossings.crossings_section([run], merged(), BENCHES)
    assert "1. Every bench at sf: cannot start nokit-signoff" in text
    assert failed


def test_the_source_names_the_commit_and_changes_to_it(monkeypatch, tmp_path):
    def git(*words):
        subprocess.run(["git", "-C", str(tmp_path), *words], check=True, capture_output=True)

    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    assert crossings.source().startswith("unknown, since git failed")
    git("init", "-q")
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "cell.spice").write_text("R1 a b 1k\n")
    git("add", ".")
    git("-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-m", "cell")
    commit = crossings.source()
    assert re.fullmatch(r"[0-9a-f]{7,}", commit)
    (tmp_path / "circuits" / "cell.spice").write_text("R1 a b 2k\n")
    first = crossings.source()
    (tmp_path / "circuits" / "cell.spice").write_text("R1 a b 3k\n")
    second = crossings.source()
    assert first.startswith(f"{commit} with uncommitted changes in circuits (")
    assert second.startswith(f"{commit} with uncommitted changes in circuits (")
    assert first != second


@pytest.mark.parametrize("line, reason", [
    ("trim sf: code=4, f3db_20_mhz", "1. trim at sf: code=4, f3db_20_mhz"),
    ("trim sf: code=4, f3db_20_mhz=none", "1. trim.f3db_20_mhz at sf: trim.f3db_20_mhz printed no number"),
    ("", "1. trim at sf: signoff printed no summary of this bench"),
])
def test_a_garbled_or_missing_summary_fails_its_figures(line, reason):
    lines = [line] + (CASES / "sf.txt").read_text().splitlines()[1:]
    text, failed = section("\n".join(lines))
    assert reason in text
    assert "| trim.f3db_20_mhz | f3db_20 (at least 19 and at most 21 MHz) | " in text
    assert "20.414 met" not in text
    assert failed


def test_a_row_without_a_verdict_fails():
    lines = [line for line in (CASES / "sf.txt").read_text().splitlines() if not line.startswith("row thd,")]
    text, _ = section("\n".join(lines))
    assert "| thd.thd_dbc | thd (at most -45 dBc) | -52.123, failed (1) |" in text
    assert "1. thd.thd_dbc at sf: row thd, no verdict: signoff printed no verdict on this row" in text


def test_columns_keep_their_own_figures_in_both_orders():
    good = (CASES / "sf.txt").read_text()
    bad = good.replace("f3db_20_mhz=20.414", "f3db_20_mhz=18.2").replace("met on the schematic: 20.4137", "missed on the schematic: 18.2")
    for order in ([("sf", good), ("fs", bad)], [("fs", bad), ("sf", good)]):
        runs = [crossings.Run(name, ["signoff"], 60.0, 1, text) for name, text in order]
        corners = merged() | {"corner": merged()["corner"] + [{"name": "fs", "process": "fs", "vdd": 3.3, "temp": 27}]}
        text, _ = crossings.crossings_section(runs, corners, BENCHES)
        line = next(line for line in text.splitlines() if line.startswith("| trim.f3db_20_mhz"))
        cells = dict(zip([name for name, _ in order], line.strip("| ").split(" | ")[2:]))
        assert cells == {"sf": "20.414 met", "fs": "18.2 missed"}


def test_known_samples_give_the_known_spread():
    text, failed = mismatch((CASES / "mismatch.txt").read_text())
    assert "| trim.code | 4 | 4 | 0 |" in text
    assert "| trim.f3db_20_mhz | 19.73 | 20.22 | 0.121 |" in text
    assert "| offset.offset_mv | -48.2 | 50.1 | 31.4 |" in text
    assert "| offset.offset_abs_mv | 0.61 | 50.1 | 14.2 |" in text
    assert "20.01" not in text
    assert not failed


@pytest.mark.parametrize("change, reason", [
    (("offset tt mismatch: offset_mv", "offset tt mismatch: 3 of 20 runs failed: Timestep too small, offset_mv"),
     "1. offset: 3 of 20 runs failed"),
    (("offset_abs_mv=0.61..50.1(sigma 14.2)", "offset_abs_mv=none"), "1. offset.offset_abs_mv: signoff printed none"),
    (("offset tt mismatch", "offset tt"), "1. offset: signoff printed no summary of the samples"),
    (("Not a sign-off.", "Not quite"), "1. signoff's output stops before its closing line"),
])
def test_a_failed_sample_run_is_listed(change, reason):
    text, failed = mismatch((CASES / "mismatch.txt").read_text().replace(*change))
    assert reason in text
    assert failed


def test_a_crashed_sample_run_is_listed():
    text, failed = mismatch("SIGNOFF ERROR: there is no bench offset\n", returncode=2)
    assert "1. SIGNOFF ERROR: there is no bench offset" in text
    assert "| Figure |" not in text
    assert failed


def test_a_section_keeps_the_other(tmp_path):
    page = tmp_path / "crossings.md"
    crossings.write_document(page, "## Mismatch\n\nfirst spread\n")
    crossings.write_document(page, "## Crossings\n\nfirst table\n")
    crossings.write_document(page, "## Mismatch\n\nsecond spread\n")
    text = page.read_text()
    assert text.startswith(crossings.TITLE + "\n\n" + crossings.INTRODUCTION)
    assert text.index("first table") < text.index("second spread")
    assert "first spread" not in text
