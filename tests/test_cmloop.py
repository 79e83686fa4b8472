import math

import numpy as np
import pytest

from pudrix import bench, cmloop
from pudrix.measure import MeasureError

FREQUENCY = np.logspace(3, 9, 121)


def returned(second_pole):
    s = 2j * np.pi * FREQUENCY
    return -100 / (1 + s / 2e5) / (1 + s / (2 * np.pi * second_pole))


def expected_margin(second_pole):
    low, high = 1e3, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        loop = 100 / abs((1 + 2j * math.pi * middle / 2e5) * (1 + 1j * middle / second_pole))
        low, high = (middle, high) if loop > 1 else (low, middle)
    return 180 - math.degrees(math.atan(2 * math.pi * low / 2e5)) - math.degrees(math.atan(low / second_pole))


def fake_run(tmp_path, poles, sweeps=3):
    """A stand-in for ngspice that writes the returned common mode of each node, per deck."""
    def run(deck, name):
        assert "alter @VTEST3[acmag] = 1" in deck
        with open(tmp_path / f"{name}.txt", "w") as handle:
            for node in range(1, sweeps + 1):
                columns = []
                for written in (1, 2, 3):
                    wave = returned(poles.get((name, node), 1e8) if written == node else 1e8)
                    columns += [FREQUENCY, 2 * wave.real, 2 * wave.imag]
                np.savetxt(handle, np.column_stack(columns))
        return ""
    return run


def margin(tmp_path, command_bench, poles, sweeps=3):
    command_bench(fake_run(tmp_path, poles, sweeps))
    return dict(cmloop.figures())["pm_deg"]


def test_the_worst_loop_is_found_wherever_it_is(tmp_path, command_bench):
    for where in (("cmloop_code0_20", 1), ("cmloop_code7_10", 3)):
        found = margin(tmp_path, command_bench, {where: 3e6})
        assert found == pytest.approx(expected_margin(3e6), abs=1)
        assert found < expected_margin(1e8) - 10


def test_two_poor_loops_in_both_orders(tmp_path, command_bench):
    first = {("cmloop_code0_20", 2): 3e6, ("cmloop_code7_20", 2): 6e6}
    second = {("cmloop_code0_20", 2): 6e6, ("cmloop_code7_20", 2): 3e6}
    for poles in (first, second):
        assert margin(tmp_path, command_bench, poles) == pytest.approx(expected_margin(3e6), abs=1)


def test_a_missing_sweep_fails(tmp_path, command_bench):
    with pytest.raises(MeasureError):
        margin(tmp_path, command_bench, {}, sweeps=2)


def test_a_deck_drives_each_node_alone():
    lines = cmloop.control("deck")
    alters = [line for line in lines if line.startswith("alter")]
    assert alters == [f"alter @VTEST{other}[acmag] = {int(other == node)}" for node in (1, 2, 3) for other in (1, 2, 3)]


def failing_first(tmp_path, failures, message=cmloop.FAILED_POINT):
    """A stand-in for ngspice whose operating point fails in the first decks of each name."""
    healthy = fake_run(tmp_path, {})
    tries = {}

    def run(deck, name):
        tries[name] = tries.get(name, 0) + 1
        if tries[name] <= failures:
            (tmp_path / f"{name}.log").write_text(f"Error: The {message}.\n")
            raise bench.BenchError("ngspice failed")
        return healthy(deck, name)
    return run, tries


def test_a_failed_operating_point_is_tried_with_the_next_setting(tmp_path, command_bench, capsys):
    run, tries = failing_first(tmp_path, 2)
    command_bench(run)
    assert dict(cmloop.figures())["pm_deg"] == pytest.approx(expected_margin(1e8), abs=1)
    assert set(tries.values()) == {3}
    assert "operating point with .options rshunt=1e9" in capsys.readouterr().out


def test_no_operating_point_with_any_setting_fails(tmp_path, command_bench):
    command_bench(failing_first(tmp_path, len(cmloop.SETTINGS))[0])
    with pytest.raises(bench.BenchError):
        dict(cmloop.figures())


def test_another_failure_is_not_tried_again(tmp_path, command_bench):
    run, tries = failing_first(tmp_path, 1, "timestep too small")
    command_bench(run)
    with pytest.raises(bench.BenchError):
        dict(cmloop.figures())
    assert sum(tries.values()) == 1
