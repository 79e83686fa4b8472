import math
import re
from pathlib import Path

import numpy as np
import pytest

from pudrix import bench, crossings, measure, trimhold
from pudrix.measure import MeasureError
from pudrix.trimhold import HoldError

CASES = Path(__file__).parent / "cases" / "trimhold"
FREQUENCY = np.logspace(0, np.log10(200e6), 401)
HEADER = ".lib models mos_tt\n.temp 27\n.param vdd=3.3\n"
BOUNDS = {"20": (19.0, 21.0, 3), "10": (9.5, 10.5, 3)}


def poles(cutoff, butterworth=False):
    """Third-order Bessel or Butterworth poles, placed so that the gain is 3.0 dB down at the cutoff."""
    if butterworth:
        return 2 * math.pi * cutoff * (10 ** 0.3 - 1) ** (-1 / 6) * np.exp(1j * math.pi * np.array([2 / 3, 1, 4 / 3]))
    return np.roots([1, 6, 15, 15]) * 2 * math.pi * cutoff / 1.7529


def response(cutoff, butterworth=False):
    found = poles(cutoff, butterworth)
    s = 2j * np.pi * FREQUENCY
    return np.real(np.prod(-found)) / np.prod([s - pole for pole in found], axis=0)


def deviation(cutoff, butterworth=False):
    """The group delay deviation up to half the cutoff from the poles, on a fine grid."""
    omega = 2 * np.pi * np.linspace(0, cutoff / 2, 20001)
    delay = sum(-pole.real / ((omega - pole.imag) ** 2 + pole.real ** 2) for pole in poles(cutoff, butterworth))
    return 100 * np.max(np.abs(delay - delay[0])) / delay[0]


def fake_run(folder, drift, butterworth):
    """A stand-in for ngspice whose cutoff follows the code and the deck's own supply and temperature."""
    def run(deck, name):
        code, label = re.search(r"code(\d)_(10|20)$", name).groups()
        vdd = float(re.search(r"(?m)^\.param vdd=(\S+)$", deck)[1])
        temp = float(re.search(r"(?m)^\.temp (\S+)$", deck)[1])
        scale = measure.trim_factor(int(code)) / measure.trim_factor(4)
        cutoff = trimhold.TARGETS[label] * 1e6 * 0.95 * scale * drift.get((label, vdd, temp), 1)
        gain = response(cutoff, (label, vdd, temp) in butterworth)
        np.savetxt(folder / f"{name}.txt", np.column_stack([FREQUENCY, gain.real, gain.imag]))
        return ""
    return run


def figures(tmp_path, command_bench, drift, butterworth=()):
    command_bench(fake_run(tmp_path, drift, butterworth), HEADER)
    return dict(trimhold.figures())


def test_the_code_is_held_and_the_extremes_found_where_they_are(tmp_path, command_bench, capsys):
    drift = {("20", 3.0, -40): 0.97, ("20", 3.6, 125): 1.04, ("10", 3.0, 125): 0.98, ("10", 3.6, -40): 1.03}
    found = figures(tmp_path, command_bench, drift, [("20", 3.6, -40), ("10", 3.0, 125)])
    held = 0.95 * measure.trim_factor(5) / measure.trim_factor(4)
    assert found["code"] == 5
    assert found["f3db_20_min_mhz"] == pytest.approx(20 * held * 0.97, rel=1e-3)
    assert found["f3db_20_max_mhz"] == pytest.approx(20 * held * 1.04, rel=1e-3)
    assert found["f3db_10_min_mhz"] == pytest.approx(10 * held * 0.98, rel=1e-3)
    assert found["f3db_10_max_mhz"] == pytest.approx(10 * held * 1.03, rel=1e-3)
    assert found["gd_dev_20_pct"] == pytest.approx(deviation(20e6 * held, True), rel=0.02)
    assert found["gd_dev_10_pct"] == pytest.approx(deviation(10e6 * held * 0.98, True), rel=0.02)
    assert found["gd_dev_20_pct"] > 3 * deviation(20e6)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["f3db_20_min_mhz at 3.0 V, -40 C", "f3db_20_max_mhz at 3.6 V, 125 C", "gd_dev_20_pct at 3.6 V, -40 C",
                     "f3db_10_min_mhz at 3.0 V, 125 C", "f3db_10_max_mhz at 3.6 V, -40 C", "gd_dev_10_pct at 3.0 V, 125 C"]


def test_two_drifts_in_both_orders(tmp_path, command_bench, capsys):
    for low, high in (((3.0, -40), (3.6, 125)), ((3.6, 125), (3.0, -40))):
        found = figures(tmp_path, command_bench, {("20", *low): 0.97, ("20", *high): 0.98})
        assert found["f3db_20_min_mhz"] == pytest.approx(20 * 0.95 * measure.trim_factor(5) / measure.trim_factor(4) * 0.97, rel=1e-3)
        assert capsys.readouterr().out.splitlines()[0] == f"f3db_20_min_mhz at {trimhold.point(*low)}"


def test_extremes_of_a_known_set_in_both_orders():
    first = {("20", 3.0, -40): (19.5, 0.5), ("20", 3.6, 125): (20.4, 0.9), ("10", 3.0, -40): (9.9, 1.2), ("10", 3.6, 125): (10.1, 0.7)}
    for found in (first, dict(reversed(first.items()))):
        assert dict(trimhold.extremes(found)) == {
            "f3db_20_min_mhz": ((3.0, -40), 19.5), "f3db_20_max_mhz": ((3.6, 125), 20.4), "gd_dev_20_pct": ((3.6, 125), 0.9),
            "f3db_10_min_mhz": ((3.0, -40), 9.9), "f3db_10_max_mhz": ((3.6, 125), 10.1), "gd_dev_10_pct": ((3.0, -40), 1.2)}


def test_a_range_without_points_fails():
    with pytest.raises(MeasureError):
        dict(trimhold.extremes({("20", 3.3, 27): (20.0, 0.5)}))


def test_the_worst_cutoff_error_in_both_orders():
    assert trimhold.worst_error(19.5, 20.2, 20) == pytest.approx(-2.5)
    assert trimhold.worst_error(19.9, 20.6, 20) == pytest.approx(3.0)
    assert trimhold.worst_error(9.7, 10.1, 10) == pytest.approx(-3.0)


def run(output, returncode=0, name="tt"):
    return crossings.Run(name, trimhold.signoff_command(name), 60.0, returncode, output, "1234abc")


def test_known_output_gives_the_known_figures():
    found = trimhold.corner_figures(run((CASES / "tt.txt").read_text()), CASES / "command.log")
    assert found["code"] == (4, None)
    assert found["f3db_20_min_mhz"] == (19.74, (3.0, -40))
    assert found["f3db_20_max_mhz"] == (20.31, (3.0, 125))
    assert found["gd_dev_10_pct"] == (0.90186, (3.6, 125))


def test_known_output_gives_the_known_table(monkeypatch):
    monkeypatch.setattr(trimhold, "bench_log", lambda process: CASES / "command.log")
    text, rows, failed = trimhold.section([run((CASES / "tt.txt").read_text())], 600, 3, BOUNDS)
    assert "| tt | 4 | 20 MHz | 19.74 MHz at 3.0 V, -40 C | 20.31 MHz at 3.0 V, 125 C | +1.5 % | 0.76 % at 3.6 V, 125 C | held | held |" in text
    assert "| tt | 4 | 10 MHz | 9.94 MHz at 3.0 V, -40 C | 10.03 MHz at 3.6 V, 125 C | -0.6 % | 0.90 % at 3.6 V, 125 C | held | held |" in text
    assert "The run trim_tt simulated the schematic of pudrix_bias, pudrix_buffer, pudrix_caps, pudrix_pins" in text
    assert ["tt", "4", "20", "lowest_cutoff_mhz", 19.74, 3.0, -40.0] in rows
    assert len(rows) == 6 and not failed


def test_limits_that_a_corner_misses(monkeypatch):
    monkeypatch.setattr(trimhold, "bench_log", lambda process: CASES / "command.log")
    tight = {"20": (19.8, 21.0, 0.7), "10": (9.5, 10.02, 3)}
    text, _, _ = trimhold.section([run((CASES / "tt.txt").read_text())], 600, 3, tight)
    assert "| 0.76 % at 3.6 V, 125 C | not held | not held |" in text
    assert "| 0.90 % at 3.6 V, 125 C | not held | held |" in text


def test_a_failed_run_is_listed_with_its_reason(monkeypatch):
    monkeypatch.setattr(trimhold, "bench_log", lambda process: CASES / "command.log")
    crash = run("SIGNOFF ERROR: there is no corner trim_ss\n", returncode=2, name="ss")
    text, rows, failed = trimhold.section([run((CASES / "tt.txt").read_text()), crash], 600, 3, BOUNDS)
    assert "1. trim_ss: SIGNOFF ERROR: there is no corner trim_ss" in text
    assert "| ss | 1.0 min | 1234abc |" in text and "| ss | 4 |" not in text
    assert len(rows) == 6 and failed


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.splitlines()[0], "stops before its closing line"),
    (lambda text: text.split("\n", 1)[1], "no summary"),
    (lambda text: re.sub(r"trim_tt: .*", "trim_tt: ngspice: Timestep too small; see run.log", text), "Timestep"),
    (lambda text: text.replace("gd_dev_10_pct=0.90186", "gd_dev_10_pct=none"), "gd_dev_10_pct=none"),
    (lambda text: text.replace(", f3db_10_max_mhz=10.031", ""), "f3db_10_max_mhz=none"),
])
def test_missing_or_garbled_output_fails(change, reason):
    with pytest.raises(HoldError, match=reason):
        trimhold.corner_figures(run(change((CASES / "tt.txt").read_text())), CASES / "command.log")


def test_a_missing_point_or_log_fails(tmp_path):
    output = run((CASES / "tt.txt").read_text())
    (tmp_path / "command.log").write_text((CASES / "command.log").read_text().replace("gd_dev_20_pct at", "gd_dev_20_pct near"))
    with pytest.raises(HoldError, match="no point for gd_dev_20_pct"):
        trimhold.corner_figures(output, tmp_path / "command.log")
    with pytest.raises(HoldError, match="cannot read"):
        trimhold.corner_figures(output, tmp_path / "absent.log")


def test_limits_come_from_the_specification():
    assert trimhold.limits(crossings.configuration(trimhold.CONFIGURATION)) == BOUNDS
    with pytest.raises(HoldError, match="group_delay_10"):
        trimhold.limits({"spec": [{"name": "f3db_20", "min": 19, "max": 21}, {"name": "f3db_10", "min": 9.5, "max": 10.5},
                                  {"name": "group_delay_20", "max": 3}]})


def test_a_header_moves_to_each_point():
    moved = bench.moved(HEADER, 3.0, -40)
    assert ".temp -40" in moved and ".param vdd=3.0" in moved and "mos_tt" in moved
    with pytest.raises(bench.BenchError):
        bench.moved(".lib models mos_tt\n.temp 27\n", 3.0, -40)
