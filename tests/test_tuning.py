import numpy as np
import pytest

from pudrix import tuning
from pudrix.measure import MeasureError

TIME = np.linspace(0, 20e-6, 2001)
VDDD = 1.2
VDD = 3.3


def step(at, high=VDDD):
    return np.where(TIME >= at, high, 0.0)


def bits(value, high=VDD):
    return [np.full(TIME.size, high * ((value >> bit) & 1)) for bit in range(6)]


def test_lock_time_counts_from_the_later_release_in_both_orders():
    lock = step(9e-6)
    assert tuning.lock_time(TIME, step(1e-6), step(2e-6), lock, VDDD / 2) == pytest.approx(7e-6, abs=2e-8)
    assert tuning.lock_time(TIME, step(2e-6), step(1e-6), lock, VDDD / 2) == pytest.approx(7e-6, abs=2e-8)


def test_a_lock_that_never_rises_or_comes_first_fails():
    with pytest.raises(MeasureError):
        tuning.lock_time(TIME, step(1e-6), step(1e-6), np.zeros(TIME.size), VDDD / 2)
    with pytest.raises(MeasureError):
        tuning.lock_time(TIME, step(3e-6), step(3e-6), step(2e-6), VDDD / 2)
    with pytest.raises(MeasureError):
        tuning.lock_time(TIME, step(1e-6), step(1e-6), np.full(TIME.size, VDDD), VDDD / 2)


def test_code_reads_the_bits_least_significant_first():
    assert tuning.code([VDD, 0, 0, 0, 0, VDD], VDD) == 33
    assert tuning.code([0, VDD, VDD, 0, 0, 0], VDD) == 6
    assert tuning.code([0.1, 0.05, 3.2, 3.25, 0, 0], VDD) == 12


def test_an_undecided_or_missing_bit_fails():
    with pytest.raises(MeasureError):
        tuning.code([VDD / 2, 0, 0, 0, 0, 0], VDD)
    with pytest.raises(MeasureError):
        tuning.code([VDD, 0, 0, 0, 0], VDD)
    with pytest.raises(MeasureError):
        tuning.code([VDD, 0, 0, 0, float("nan"), 0], VDD)


def test_code_changes_counts_each_settled_change_after_the_start():
    waveforms = bits(36)
    waveforms[0] = np.where((TIME > 5e-6) & (TIME < 8e-6), VDD, 0.0)
    waveforms[0][(TIME > 4.99e-6) & (TIME < 5.02e-6)] = VDD / 2
    assert tuning.code_changes(TIME, waveforms, VDD, 1e-6) == 2
    assert tuning.code_changes(TIME, waveforms, VDD, 9e-6) == 0
    assert tuning.code_changes(TIME, bits(36), VDD, 0) == 0
    with pytest.raises(MeasureError):
        tuning.code_changes(TIME, bits(36), VDD, 30e-6)
