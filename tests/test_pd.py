import math
from pathlib import Path

import numpy as np
import pytest

from pudrix import pd
from pudrix.measure import MeasureError

TIME = np.linspace(0, 12e-6, 1201)


def record(constants, drive):
    """PD as given, the current 7 uA while it is high, and each node settling exponentially from 4 us."""
    current = np.where(drive > 0, -7e-6, -6.5e-3)
    current[TIME < 0.5e-6] = -1e-3
    waves = [final + step * np.exp(-np.maximum(TIME - 4e-6, 0) / tau) for final, step, tau in constants]
    data = dict(zip(pd.NAMES, [drive, current, *[2 * wave for wave in waves[:4]], waves[4]]))
    return data | {"scale": TIME}


def pulse(fall):
    return np.where(TIME < fall, 3.3, 0.0)


def test_current_and_the_slowest_node_either_way():
    for slow, expected in ((2, 0.8e-6 * math.log(1.2 / 20e-3)), (4, 0.9e-6 * math.log(0.3 / 20e-3))):
        constants = [(2.4, 0.5, 0.2e-6), (2.4, 0.6, 0.3e-6), (2.4, 0.4, 0.25e-6), (1.6, 1.0, 0.1e-6), (5e-3, 0.2, 0.3e-6)]
        constants[slow] = (constants[slow][0], 1.2 if slow < 4 else 0.3, 0.8e-6 if slow < 4 else 0.9e-6)
        current, wake = pd.power_down(record(constants, pulse(4e-6)))
        assert current == pytest.approx(7e-6, rel=1e-3)
        assert wake == pytest.approx(expected, rel=0.03)


def test_needs_one_fall_from_power_down():
    constants = [(2.4, 0.5, 0.2e-6)] * 4 + [(0, 0.1, 0.2e-6)]
    rising = np.where(TIME < 1e-6, 0.0, 3.3) * (TIME < 4e-6)
    twice = np.where((TIME < 2e-6) | ((TIME > 3e-6) & (TIME < 4e-6)), 3.3, 0.0)
    for drive in (np.full(TIME.size, 3.3), rising, twice, pulse(1e-6)):
        with pytest.raises(MeasureError):
            pd.power_down(record(constants, drive))


def test_a_missing_record_fails(tmp_path, command_bench):
    blocks = sorted(Path(__file__).parent.parent.glob("circuits/pudrix_*.spice"))
    (tmp_path / "cells.spice").write_text("".join(block.read_text() for block in blocks))
    command_bench(lambda deck, name: "")
    with pytest.raises(MeasureError):
        dict(pd.figures())
