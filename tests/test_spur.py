import numpy as np
import pytest

from pudrix import spur
from pudrix.measure import MeasureError, largest_line

LENGTH = 11.2e-6
TIME = np.sort(np.concatenate([np.linspace(0, LENGTH, 40001), np.random.default_rng(7).uniform(0, LENGTH, 3000)]))


def lines(*parts, offset=0.0, drift=0.0):
    signal = offset + drift * TIME
    for amplitude, frequency in parts:
        signal = signal + amplitude * np.sin(2 * np.pi * frequency * TIME + 0.3)
    return signal


def test_reads_the_amplitude_of_a_line_between_bins():
    amplitude, frequency = largest_line(TIME, lines((100e-6, 1.25e6), offset=0.05), 100e3, 40e6)
    assert amplitude == pytest.approx(100e-6, rel=0.02)
    assert frequency == pytest.approx(1.25e6, rel=0.08)


def test_picks_the_larger_of_two_lines_in_both_orders():
    assert largest_line(TIME, lines((80e-6, 625e3), (30e-6, 5e6)), 100e3, 40e6)[0] == pytest.approx(80e-6, rel=0.02)
    assert largest_line(TIME, lines((30e-6, 625e3), (80e-6, 5e6)), 100e3, 40e6)[0] == pytest.approx(80e-6, rel=0.02)


def test_ignores_lines_outside_the_band_and_a_drift():
    signal = lines((1e-3, 80e6), (20e-6, 2.5e6), offset=-0.03, drift=2e3)
    assert largest_line(TIME, signal, 100e3, 40e6)[0] == pytest.approx(20e-6, rel=0.05)


def test_a_line_at_the_lower_edge_under_a_drift():
    signal = lines((50e-6, 100e3), offset=0.02, drift=-1e3)
    assert largest_line(TIME, signal, 100e3, 40e6)[0] == pytest.approx(50e-6, rel=0.02)


def test_a_short_record_fails():
    short = TIME < 8e-6
    with pytest.raises(MeasureError):
        largest_line(TIME[short], lines((1e-4, 1e6))[short], 100e3, 40e6)


def test_garbled_input_fails():
    signal = lines((1e-4, 1e6))
    signal[100] = np.nan
    with pytest.raises(MeasureError):
        largest_line(TIME, signal, 100e3, 40e6)
    with pytest.raises(MeasureError):
        largest_line(TIME, signal[:-5], 100e3, 40e6)
    with pytest.raises(MeasureError):
        largest_line(TIME, lines((1e-4, 1e6)), 40e6, 100e3)


def record(line, lock_at=5e-6, stop=16e-6, lock_falls=None, code_steps=()):
    time = np.linspace(0, stop, 60001)
    lock = np.where(time >= lock_at, 1.2, 0.0)
    if lock_falls is not None:
        lock[time >= lock_falls] = 0.0
    data = {"scale": time, "rstn": np.full(time.size, 1.2), "auto": np.full(time.size, 1.2), "lock": lock,
            "output": 0.02 + line * np.sin(2 * np.pi * 1.25e6 * time)}
    code = np.full(time.size, 36)
    for at in code_steps:
        code = np.where(time >= at, code + 1, code)
    for bit in range(6):
        data[f"code{bit}"] = 3.3 * ((code >> bit) & 1)
    return data


def test_the_spur_reads_the_line_after_lock_and_counts_code_changes():
    amplitude, frequency, changes = spur.spur(record(60e-6, code_steps=[9e-6]), 3.3)
    assert amplitude == pytest.approx(60e-6, rel=0.03) and frequency == pytest.approx(1.25e6, rel=0.05)
    assert changes == 1
    assert spur.spur(record(60e-6, code_steps=[2e-6]), 3.3)[2] == 0


def test_a_spur_record_that_is_short_or_unlocked_fails():
    with pytest.raises(MeasureError):
        spur.spur(record(60e-6, stop=12e-6), 3.3)
    with pytest.raises(MeasureError):
        spur.spur(record(60e-6, lock_falls=10e-6), 3.3)
    with pytest.raises(MeasureError):
        spur.spur(record(60e-6, lock_at=20e-6), 3.3)
