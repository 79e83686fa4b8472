import math
import re

import numpy as np
import pytest

from pudrix import bench, sequence, tune
from pudrix.measure import MeasureError

HEADER = ".lib models mos_tt\n.temp 27\n.param vdd=3.3\n"
FREQUENCY = np.logspace(0, np.log10(200e6), 401)
TIME = np.linspace(0, 12e-6, 1201)


def bessel(cutoff):
    poles = np.roots([1, 6, 15, 15]) * 2 * math.pi * cutoff / 1.7529
    s = 2j * np.pi * FREQUENCY
    return np.real(np.prod(-poles)) / np.prod([s - pole for pole in poles], axis=0)


def lock_record(path, code, lock_at=9e-6, release=1e-6):
    high = np.where(TIME >= release, 1.2, 0.0)
    lock = np.where(TIME >= lock_at, 1.2, 0.0)
    bits = [np.full(TIME.size, 3.3 * ((code >> bit) & 1)) for bit in range(6)]
    np.savetxt(path, np.column_stack([TIME, high, TIME, high, TIME, lock, *[column for bit in bits for column in (TIME, bit)]]))


def fake_run(folder, codes, lock_at=9e-6):
    """A stand-in for ngspice: a lock run ends at the case's code, and an AC's cutoff is 20 MHz at code 36."""
    def run(deck, name):
        if name.startswith("frozen_code"):
            code, label = re.search(r"frozen_code(\d+)_(10|20)$", name).groups()
            cutoff = (20e6 if label == "20" else 10e6) * 1.00481 ** (int(code) - 36)
            gain = bessel(cutoff)
            np.savetxt(folder / f"{name}.txt", np.column_stack([FREQUENCY, gain.real, gain.imag]))
        else:
            lock_record(folder / f"{name}.txt", codes[name], lock_at)
        return ""
    return run


def test_tune_gives_the_lock_time_code_and_cutoffs(tmp_path, command_bench):
    command_bench(fake_run(tmp_path, {"tune": 40}), HEADER)
    found = dict(tune.figures())
    assert found["lock_us"] == pytest.approx(8.0, abs=0.02)
    assert found["code"] == 40
    assert found["tuned_f3db_20_mhz"] == pytest.approx(20 * 1.00481 ** 4, rel=2e-3)
    assert found["tuned_f3db_10_mhz"] == pytest.approx(10 * 1.00481 ** 4, rel=2e-3)


def test_tune_fails_when_lock_never_rises(tmp_path, command_bench):
    command_bench(fake_run(tmp_path, {"tune": 40}, lock_at=20e-6), HEADER)
    with pytest.raises(MeasureError):
        dict(tune.figures())


def test_the_frozen_logic_holds_the_code_and_parks_the_master():
    text = tune.frozen(37)
    assert "VCODE0 CODEL0 VSS {1*vddd}" in text and "VCODE3 CODEL3 VSS {0*vddd}" in text
    assert "VCODE5 CODEL5 VSS {1*vddd}" in text and "VPRESET PRESETL VSS {vddd}" in text


@pytest.mark.parametrize("late", [(37, 35), (35, 37)])
def test_sequence_takes_the_late_case_farther_from_the_target_in_both_orders(tmp_path, command_bench, late):
    codes = {"normal": 36, "vddd_absent": 36, "vddd_late": late[0], "vdd_late": late[1]}
    command_bench(fake_run(tmp_path, codes), HEADER)
    found = dict(sequence.figures())
    assert found["vddd_absent_code_error"] == 0
    assert found["late_code_error_max"] == 1
    assert found["late_f3db_20_mhz"] == pytest.approx(20 * 1.00481 ** -1, rel=2e-3)
    assert found["vddd_late_code_error"] == late[0] - 36


def test_sequence_reports_a_code_that_missed_9_trim(tmp_path, command_bench):
    codes = {"normal": 36, "vddd_absent": 0, "vddd_late": 36, "vdd_late": 36}
    command_bench(fake_run(tmp_path, codes), HEADER)
    assert dict(sequence.figures())["vddd_absent_code_error"] == -36
