import numpy as np

from pudrix import bench, measure, post

# the bench deck's timeline
VDDD_ABSENT = 13.5e-6
START = 27e-6
PRESETS = 7
PERIOD = 50e-9
SLOT = 8 * PERIOD
PD_WINDOW = (35e-6, 39.5e-6)
VDD_ABSENT = 71.5e-6

# the slot whose windows are measured, well after the flag has cleared
MEASURED_SLOT = 3
LEVEL_TOLERANCE = 0.1

TIMING = ["windowp_in", "windowp", "windown", "preset_in", "code_in", "code", "decision", "decision_out", "lost", "vdd", "vddd"]
SUPPLY = ["vdd", "current"]
LEVELS = ["vdd", "vddd",
          "CODE0", "CODE1", "CODE2", "CODE3", "CODE4", "CODE5", "CODEB0", "CODEB1", "CODEB2", "CODEB3", "CODEB4", "CODEB5",
          "PRESET", "PRESETB", "WINDOWP", "WINDOWPB", "WINDOWN", "WINDOWNB", "STROBE", "STROBEB", "SWAP", "SWAPB", "LEVEL", "LEVELB",
          "DECISIONL", "FLAGL", "LOSTL", "TRIML0", "TRIML1", "TRIML2", "PDL", "VDDLOWL"]
VDD_OUTPUTS = LEVELS[2:26]
VDDD_OUTPUTS = LEVELS[26:]

# the pins' code and the parked phases while VDDD is absent
TRIM_CODE = 45
# STROBEB falls with STROBE while the selector is off, which the comparator reads as idle
PARKED = {"PRESET": 1, "WINDOWP": 0, "WINDOWN": 0, "STROBE": 0, "STROBEB": 0, "SWAP": 0, "LEVEL": 0}


def crossings(time, signal, level, direction, start=None, end=None):
    """Times where the signal crosses level in the given direction (+1 rising, -1 falling), interpolated."""
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    times = time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])
    if start is not None:
        times = times[times >= start]
    if end is not None:
        times = times[times <= end]
    return times


def first(times, what):
    if times.size == 0:
        raise measure.MeasureError(f"no {what}")
    return float(times[0])


def at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise measure.MeasureError(f"{moment:g} s lies outside the run")
    return float(np.interp(moment, time, signal))


def delay(time, source, source_level, target, target_level, direction, target_direction, start, end):
    """From the first source edge after start to the next target edge before end."""
    edge = first(crossings(time, source, source_level, direction, start, end), "source edge")
    return first(crossings(time, target, target_level, target_direction, edge, end), "target edge") - edge


def timing(data):
    time = data["scale"]
    vdd, vddd = at(time, data["vdd"], START), at(time, data["vddd"], START)
    slot = START + MEASURED_SLOT * SLOT

    # periods 3 and 4
    opened = first(crossings(time, data["windowp"], vdd / 2, 1, slot, slot + SLOT), "WINDOWP rise")
    middle = first(crossings(time, data["windowp"], vdd / 2, -1, opened), "WINDOWP fall")
    turned = first(crossings(time, data["windown"], vdd / 2, 1, slot, slot + SLOT), "WINDOWN rise")
    closed = first(crossings(time, data["windown"], vdd / 2, -1, turned), "WINDOWN fall")
    if not (opened < middle and opened < turned < closed):
        raise measure.MeasureError("the windows are out of order")
    yield "period3_ns", (middle - opened) * 1e9
    yield "period4_ns", (closed - turned) * 1e9
    yield "period_difference_ns", abs((closed - turned) - (middle - opened)) * 1e9

    # 10 to 90 % edges of WINDOWP into its load
    low = first(crossings(time, data["windowp"], 0.1 * vdd, 1, opened - 5e-9), "WINDOWP edge")
    high = first(crossings(time, data["windowp"], 0.9 * vdd, 1, low), "WINDOWP edge")
    falling = first(crossings(time, data["windowp"], 0.9 * vdd, -1, middle - 5e-9), "WINDOWP edge")
    fallen = first(crossings(time, data["windowp"], 0.1 * vdd, -1, falling), "WINDOWP edge")
    yield "edge_ns", max(high - low, fallen - falling) * 1e9

    # shifters
    window = (slot, slot + SLOT)
    yield "window_ns", delay(time, data["windowp_in"], vddd / 2, data["windowp"], vdd / 2, 1, 1, opened - 10e-9, opened + 1e-9) * 1e9
    code_rise = delay(time, data["code_in"], vddd / 2, data["code"], vdd / 2, 1, 1, *window)
    code_fall = delay(time, data["code_in"], vddd / 2, data["code"], vdd / 2, -1, -1, *window)
    yield "code_ns", max(code_rise, code_fall) * 1e9
    decision_rise = delay(time, data["decision"], vdd / 2, data["decision_out"], vddd / 2, 1, 1, *window)
    decision_fall = delay(time, data["decision"], vdd / 2, data["decision_out"], vddd / 2, -1, -1, *window)
    yield "down_ns", max(decision_rise, decision_fall) * 1e9

    # clock loss, set at power-up and cleared by the first preset, then set again once the phases stop
    first_preset = first(crossings(time, data["preset_in"], vddd / 2, 1, START - PERIOD), "first PRESETL rise")
    cleared = first(crossings(time, data["lost"], vddd / 2, -1, START - PERIOD), "LOSTL fall")
    yield "lost_clear_ns", (cleared - first_preset) * 1e9
    falls = crossings(time, data["preset_in"], vddd / 2, -1, START)
    if falls.size != PRESETS:
        raise measure.MeasureError(f"PRESETL falls {falls.size} times, not {PRESETS}")
    lost = first(crossings(time, data["lost"], vddd / 2, 1, falls[-1]), "LOSTL rise after the phases stop")
    yield "lost_ns", (lost - falls[-1]) * 1e9


def switching_point(sweep, signal, level, direction):
    """Sweep value at the highest crossing of the level in the given direction."""
    points = crossings(sweep, signal, level, direction)
    if points.size == 0:
        raise measure.MeasureError("the detector never switches in the sweep")
    return float(points[-1])


def thresholds(vddd_up, vddd_down, vdd_up, vdd_down, supply):
    """Detector thresholds from the DC sweeps, each turned to ascending order. The crossing taken is
    the one nearest the top of the sweep, since below about 1 V of VDD nothing in the block has the
    supply to hold a level."""
    full = at(supply["scale"], supply["vdd"], START)
    rise = switching_point(*ascending(vddd_up, "vdddok"), full / 2, 1)
    fall = switching_point(*ascending(vddd_down, "vdddok"), full / 2, 1)
    yield "vddd_rise_v", rise
    yield "vddd_fall_v", fall
    yield "vddd_hysteresis_v", rise - fall

    sweep, low = ascending(vdd_up, "poweron_low")
    yield "vdd_rise_v", switching_point(sweep, low - sweep / 2, 0, -1)
    sweep, low = ascending(vdd_down, "poweron_low")
    yield "vdd_fall_v", switching_point(sweep, low - sweep / 2, 0, -1)

    time = supply["scale"]
    mask = (time >= PD_WINDOW[0]) & (time <= PD_WINDOW[1])
    if np.count_nonzero(mask) < 2:
        raise measure.MeasureError("too few points in the power-down window")
    yield "pd_ua", float(np.trapezoid(supply["current"][mask], time[mask]) / (time[mask][-1] - time[mask][0])) * 1e6


def ascending(data, name):
    sweep, signal = data["scale"], data[name]
    if sweep[0] > sweep[-1]:
        sweep, signal = sweep[::-1], signal[::-1]
    if np.any(np.diff(sweep) <= 0):
        raise measure.MeasureError("the sweep is not monotonic")
    return sweep, signal


def expected_vddd_absent(name):
    if name.startswith("CODEB"):
        return 1 - ((TRIM_CODE >> int(name[5:])) & 1)
    if name.startswith("CODE"):
        return (TRIM_CODE >> int(name[4:])) & 1
    if name in PARKED:
        return PARKED[name]
    return 1 - PARKED[name.removesuffix("B")]


def levels(data):
    time = data["scale"]
    wrong = 0
    supply = at(time, data["vdd"], VDDD_ABSENT)
    for name in VDD_OUTPUTS:
        level = at(time, data[name], VDDD_ABSENT)
        yield f"vddd_absent_{name.lower()}_v", level
        if abs(level - supply * expected_vddd_absent(name)) > LEVEL_TOLERANCE * supply:
            wrong += 1
    yield "vddd_absent_wrong", wrong

    wrong = 0
    supply = at(time, data["vddd"], VDD_ABSENT)
    for name in VDDD_OUTPUTS:
        level = at(time, data[name], VDD_ABSENT)
        yield f"vdd_absent_{name.lower()}_v", level
        if abs(level - supply) > LEVEL_TOLERANCE * supply:
            wrong += 1
    yield "vdd_absent_wrong", wrong


def figures(path):
    yield from timing(measure.read_wrdata(path / "shift_timing.txt", TIMING))
    sweeps = [measure.read_wrdata(path / f"shift_{name}.txt", [signal]) for name, signal in
              (("vddd_up", "vdddok"), ("vddd_down", "vdddok"), ("vdd_up", "poweron_low"), ("vdd_down", "poweron_low"))]
    yield from thresholds(*sweeps, measure.read_wrdata(path / "shift_supply.txt", SUPPLY))
    yield from levels(measure.read_wrdata(path / "shift_levels.txt", LEVELS))


if __name__ == "__main__":
    bench.main(lambda: figures(post.folder()))
