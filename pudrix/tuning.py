import numpy as np

from pudrix.measure import MeasureError, _arr, _num, _xy

BITS = 6
UNDECIDED = (0.2, 0.8)


def rise(time, signal, level, after=None):
    """The first time after `after` at which the signal crosses level going up, interpolated."""
    t, y = _xy(time, signal, "time", "signal", False)
    level = _num(level, "level")
    start = t[0] if after is None else _num(after, "after")
    above = y > level
    crossings = np.nonzero(~above[:-1] & above[1:] & (t[1:] > start))[0]
    if crossings.size == 0:
        raise MeasureError(f"the signal never rises through {level:g} after {start:g}")
    i = crossings[0]
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def lock_time(time, rstn, auto, lock, level):
    """From the later of RSTN and AUTO rising to LOCK rising, which must come after both."""
    released = max(rise(time, rstn, level), rise(time, auto, level))
    _, lock_values = _xy(time, lock, "time", "lock", False)
    if lock_values[0] > level:
        raise MeasureError("LOCK is high from the start")
    locked = rise(time, lock, level)
    if locked < released:
        raise MeasureError(f"LOCK rises at {locked:g} s, before RSTN and AUTO are both high at {released:g} s")
    return locked - released


def code(levels, supply):
    """The code that six bit levels give, least significant first, each within the outer fifths of supply."""
    values = _arr(levels, "levels")
    supply = _num(supply, "supply")
    if values.size != BITS:
        raise MeasureError(f"need {BITS} bit levels, got {values.size}")
    if supply <= 0:
        raise MeasureError("supply must be positive")
    fraction = values / supply
    if np.any((fraction > UNDECIDED[0]) & (fraction < UNDECIDED[1])):
        raise MeasureError(f"a code line sits between {UNDECIDED[0]:g} and {UNDECIDED[1]:g} of the supply: {values}")
    return int(sum(1 << bit for bit, high in enumerate(fraction >= UNDECIDED[1]) if high))


def codes(bits, supply):
    """The code at every sample of six bit waveforms, least significant first."""
    rows = [_arr(bit, f"bit {index}") for index, bit in enumerate(bits)]
    if len(rows) != BITS or len({row.size for row in rows}) != 1:
        raise MeasureError(f"need {BITS} bit waveforms of one length")
    supply = _num(supply, "supply")
    return np.array([code(column, supply) for column in np.column_stack(rows)])


def code_changes(time, bits, supply, start):
    """How often the code changes after start. A change mid-edge counts once when it has settled."""
    t = _arr(time, "time")
    start = _num(start, "start")
    rows = [_arr(bit, f"bit {index}") for index, bit in enumerate(bits)]
    if any(row.size != t.size for row in rows):
        raise MeasureError("the bit waveforms and the time differ in length")
    after = t >= start
    if not np.any(after):
        raise MeasureError(f"start {start:g} is after the record")
    settled = np.all([(row[after] / supply <= UNDECIDED[0]) | (row[after] / supply >= UNDECIDED[1]) for row in rows],
                     axis=0)
    found = codes([row[after][settled] for row in rows], supply)
    return int(np.count_nonzero(np.diff(found)))
