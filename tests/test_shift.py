import numpy as np
import pytest

from pudrix import shift
from pudrix.measure import MeasureError

VDD, VDDD = 3.3, 1.2
EDGE = 0.2e-9


def write(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def wave(time, edges, level):
    """A line that switches at each (moment, high) pair with a 0.2 ns edge, starting low."""
    points_time, points_value = [time[0]], [0.0]
    for moment, high in edges:
        points_time += [moment, moment + EDGE]
        points_value += [points_value[-1], level if high else 0.0]
    points_time.append(time[-1])
    points_value.append(points_value[-1])
    return np.interp(time, points_time, points_value)


def timing_file(path, stretch=0.1e-9, lost_after=600e-9):
    time = np.arange(shift.START - 0.1e-6, shift.START + 3.6e-6, 0.05e-9)

    # windows of one slot, WINDOWP stretched and WINDOWN shortened by the same amount
    slot = shift.START + shift.MEASURED_SLOT * shift.SLOT
    opened = slot + 2.5 * shift.PERIOD + 1.5e-9
    windowp_in = wave(time, [(opened - 1.5e-9, True), (opened + shift.PERIOD - 1.5e-9, False)], VDDD)
    windowp = wave(time, [(opened, True), (opened + shift.PERIOD + stretch, False)], VDD)
    windown = wave(time, [(opened + shift.PERIOD + stretch, True), (opened + 2 * shift.PERIOD, False)], VDD)

    presets = [shift.START + n * shift.SLOT for n in range(shift.PRESETS)]
    preset_in = wave(time, [edge for moment in presets for edge in ((moment, True), (moment + 2 * shift.PERIOD, False))], VDDD)
    code_in = wave(time, [(slot + 10e-9, True), (slot + 110e-9, False)], VDDD)
    code = wave(time, [(slot + 14e-9, True), (slot + 113e-9, False)], VDD)
    decision = wave(time, [(slot + 300e-9, True), (slot + 350e-9, False)], VDD)
    decision_out = wave(time, [(slot + 301e-9, True), (slot + 351.5e-9, False)], VDDD)

    # the flag is set from the start, clears 2 ns after the first preset and is set again after the last
    last = presets[-1] + 2 * shift.PERIOD
    lost = wave(time, [(shift.START - 0.05e-6, True), (shift.START + 2e-9, False), (last + lost_after, True)], VDDD)
    supply = np.full_like(time, VDD)
    logic = np.full_like(time, VDDD)
    write(path / "shift_timing.txt", time, [windowp_in, windowp, windown, preset_in, code_in, code, decision, decision_out, lost, supply, logic])


def supply_file(path):
    time = np.linspace(0, 72e-6, 72001)
    vdd = np.interp(time, [0, 10e-6, 59e-6, 69e-6, 72e-6], [0, VDD, VDD, 0, 0])
    current = np.where((time > 31e-6) & (time < 40e-6), 1.5e-6, 200e-6)
    write(path / "shift_supply.txt", time, [vdd, current])


def sweep_files(path, vddd_rise=0.95, vddd_fall=0.83, vdd_rise=2.7, vdd_fall=2.6):
    vddd = np.arange(0, 1.32 + 1e-9, 2e-3)
    write(path / "shift_vddd_up.txt", vddd, [np.where(vddd >= vddd_rise, VDD, 0.0)])
    write(path / "shift_vddd_down.txt", vddd[::-1], [np.where(vddd[::-1] > vddd_fall, VDD, 0.0)])

    # below 0.3 V nothing holds a level, which the reading must pass over
    vdd = np.arange(0, 3.6 + 1e-9, 5e-3)
    junk = np.where(vdd < 0.3, 0.0, vdd)
    write(path / "shift_vdd_up.txt", vdd, [np.where(vdd >= vdd_rise, 0.0, junk)])
    write(path / "shift_vdd_down.txt", vdd[::-1], [np.where(vdd > vdd_fall, 0.0, junk)[::-1]])


def read_thresholds(path):
    sweeps = [shift.measure.read_wrdata(path / f"shift_{name}.txt", [signal]) for name, signal in
              (("vddd_up", "vdddok"), ("vddd_down", "vdddok"), ("vdd_up", "poweron_low"), ("vdd_down", "poweron_low"))]
    return dict(shift.thresholds(*sweeps, shift.measure.read_wrdata(path / "shift_supply.txt", shift.SUPPLY)))


def levels_file(path, broken=None):
    time = np.linspace(0, 72e-6, 721)
    vectors = {"vdd": np.interp(time, [0, 10e-6, 59e-6, 69e-6, 72e-6], [0, VDD, VDD, 0, 0]),
               "vddd": np.interp(time, [0, 14e-6, 24e-6, 72e-6], [0, 0, VDDD, VDDD])}
    for name in shift.VDD_OUTPUTS:
        vectors[name] = np.where(time < 14e-6, vectors["vdd"] * shift.expected_vddd_absent(name), 0.0)
    for name in shift.VDDD_OUTPUTS:
        vectors[name] = np.where(time > 69e-6, vectors["vddd"], 0.0)
    if broken:
        vectors[broken] = VDD * 0.5 * np.ones_like(time)
    write(path / "shift_levels.txt", time, [vectors[name] for name in shift.LEVELS])


def all_files(path):
    timing_file(path)
    supply_file(path)
    sweep_files(path)
    levels_file(path)


def test_timing(tmp_path):
    timing_file(tmp_path)
    result = dict(shift.timing(shift.measure.read_wrdata(tmp_path / "shift_timing.txt", shift.TIMING)))
    assert result["period3_ns"] == pytest.approx(50.1, abs=0.01)
    assert result["period4_ns"] == pytest.approx(49.9, abs=0.01)
    assert result["period_difference_ns"] == pytest.approx(0.2, abs=0.01)
    assert result["edge_ns"] == pytest.approx(0.8 * EDGE * 1e9, abs=0.01)
    assert result["window_ns"] == pytest.approx(1.5, abs=0.01)
    assert result["code_ns"] == pytest.approx(4.0, abs=0.01)
    assert result["down_ns"] == pytest.approx(1.5, abs=0.01)
    assert result["lost_ns"] == pytest.approx(600, abs=0.1)
    assert result["lost_clear_ns"] == pytest.approx(2.0, abs=0.01)


def test_thresholds_and_power_down(tmp_path):
    supply_file(tmp_path)
    sweep_files(tmp_path)
    result = read_thresholds(tmp_path)
    assert result["vddd_rise_v"] == pytest.approx(0.95, abs=0.003)
    assert result["vddd_fall_v"] == pytest.approx(0.83, abs=0.003)
    assert result["vddd_hysteresis_v"] == pytest.approx(0.12, abs=0.005)
    assert result["vdd_rise_v"] == pytest.approx(2.7, abs=0.006)
    assert result["vdd_fall_v"] == pytest.approx(2.6, abs=0.006)
    assert result["pd_ua"] == pytest.approx(1.5, abs=0.01)


def test_levels_count_a_wrong_output(tmp_path):
    levels_file(tmp_path)
    result = dict(shift.levels(shift.measure.read_wrdata(tmp_path / "shift_levels.txt", shift.LEVELS)))
    assert result["vddd_absent_wrong"] == 0
    assert result["vdd_absent_wrong"] == 0
    assert result["vddd_absent_preset_v"] == pytest.approx(VDD, abs=0.01)
    assert result["vddd_absent_code1_v"] == pytest.approx(0, abs=0.01)
    assert result["vdd_absent_lostl_v"] == pytest.approx(VDDD, abs=0.01)

    levels_file(tmp_path, broken="WINDOWPB")
    result = dict(shift.levels(shift.measure.read_wrdata(tmp_path / "shift_levels.txt", shift.LEVELS)))
    assert result["vddd_absent_wrong"] == 1


def test_parked_levels():
    assert shift.expected_vddd_absent("PRESET") == 1
    assert shift.expected_vddd_absent("PRESETB") == 0
    assert shift.expected_vddd_absent("WINDOWNB") == 1
    assert shift.expected_vddd_absent("STROBE") == 0
    assert shift.expected_vddd_absent("STROBEB") == 0
    assert [shift.expected_vddd_absent(f"CODE{bit}") for bit in range(6)] == [1, 0, 1, 1, 0, 1]
    assert [shift.expected_vddd_absent(f"CODEB{bit}") for bit in range(6)] == [0, 1, 0, 0, 1, 0]


def test_missing_or_garbled_files_fail(tmp_path):
    all_files(tmp_path)
    figures = dict(shift.figures(tmp_path))
    assert figures["period_difference_ns"] == pytest.approx(0.2, abs=0.01)

    (tmp_path / "shift_vdd_down.txt").unlink()
    with pytest.raises(MeasureError):
        dict(shift.figures(tmp_path))

    sweep_files(tmp_path)
    with open(tmp_path / "shift_levels.txt", "a") as handle:
        handle.write("1.0 garbage\n")
    with pytest.raises(MeasureError):
        dict(shift.figures(tmp_path))


def test_detector_that_never_switches_fails(tmp_path):
    supply_file(tmp_path)
    sweep_files(tmp_path, vddd_rise=2.0)
    with pytest.raises(MeasureError):
        read_thresholds(tmp_path)


def test_a_flag_that_is_not_set_again_after_the_phases_stop_fails(tmp_path):
    timing_file(tmp_path, lost_after=10e-6)
    data = shift.measure.read_wrdata(tmp_path / "shift_timing.txt", shift.TIMING)
    with pytest.raises(MeasureError):
        dict(shift.timing(data))
