import re

import numpy as np

from pudrix import bench, measure, post

NAMES = ["plus", "minus", "decision", "flag", "level", "swap", "master_current", "comparator_current",
         "highp", "lowp", "highn", "lown", "vcm", "outp", "outn"]
SLOT = 400e-9
SLOTS = 2
NEAR = 4
PRESET_END = 100e-9
WINDOW_EDGES = (100e-9, 150e-9, 200e-9)
EDGE_WINDOW = 45e-9
STROBE = 250e-9
READ = 390e-9
BEFORE = 1e-9
PRESET_TOLERANCE = 0.1e-3
COMMON_TOLERANCE = 2e-3
CLEAR = 2e-3


def records(folder):
    """Each code's record, read from the files master_CODE.txt that the deck wrote."""
    found = {}
    for path in folder.glob("master_*.txt"):
        match = re.fullmatch(r"master_(\d+)\.txt", path.name)
        if match:
            found[int(match.group(1))] = measure.read_wrdata(path, NAMES)
    if len(found) < 2:
        raise measure.MeasureError(f"{folder}: need the records of at least two codes, found {len(found)}")
    for code, data in found.items():
        if data["scale"][-1] < SLOTS * SLOT - BEFORE:
            raise measure.MeasureError(f"code {code}: the record ends at {data['scale'][-1]:.4g} s, before its {SLOTS} slots")
    return dict(sorted(found.items()))


def value(data, name, time):
    return float(np.interp(time, data["scale"], data[name]))


def high(data, name, time):
    """A phase or output line read against half the supply, which the level line reaches."""
    return value(data, name, time) > 0.5 * float(np.max(data["level"]))


def preset_target(data, time):
    if high(data, "level", time):
        return value(data, "highn", time) - value(data, "highp", time)
    return value(data, "lown", time) - value(data, "lowp", time)


def preset_settle(data, start):
    """Time from the slot's start until the plates stay within the tolerance of their taps."""
    time = data["scale"]
    inside = (time >= start) & (time <= start + PRESET_END - BEFORE)
    level = high(data, "level", start + PRESET_END / 2)
    target = (data["highn"] - data["highp"]) if level else (data["lown"] - data["lowp"])
    error = (data["plus"] - data["minus"] - target)[inside]
    outside = np.nonzero(np.abs(error) > PRESET_TOLERANCE)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == error.size - 1:
        return PRESET_END
    return float(time[inside][outside[-1] + 1] - start)


def common_settle(data, edge):
    """Time after a window edge until the master's output common mode stays within the tolerance of
    its value at the end of the edge window, and its largest departure from that value."""
    time = data["scale"]
    common = (data["outp"] + data["outn"]) / 2 - data["vcm"]
    inside = (time >= edge) & (time <= edge + EDGE_WINDOW)
    departure = common[inside] - float(np.interp(edge + EDGE_WINDOW, time, common))
    outside = np.nonzero(np.abs(departure) > COMMON_TOLERANCE)[0]
    settle = 0.0 if outside.size == 0 else float(time[inside][min(outside[-1] + 1, departure.size - 1)] - edge)
    return settle, float(np.max(np.abs(departure)))


def slots(data):
    for slot in range(SLOTS):
        start = slot * SLOT
        preset = value(data, "plus", start + PRESET_END - BEFORE) - value(data, "minus", start + PRESET_END - BEFORE)
        strobe = value(data, "plus", start + STROBE - BEFORE) - value(data, "minus", start + STROBE - BEFORE)
        edges = [common_settle(data, start + edge) for edge in WINDOW_EDGES]
        yield {
            "level": high(data, "level", start + PRESET_END / 2),
            "swap": high(data, "swap", start + PRESET_END / 2),
            "preset": preset,
            "preset_error": preset - preset_target(data, start + PRESET_END - BEFORE),
            "preset_settle": preset_settle(data, start),
            "strobe": strobe,
            "decision": high(data, "decision", start + READ),
            "flag": high(data, "flag", start + READ),
            "common_settle": max(settle for settle, _ in edges),
            "common_peak": max(peak for _, peak in edges),
        }


def crossing(codes, plates):
    """The code where the plate voltage at the strobe crosses zero, interpolated between codes."""
    codes, plates = np.asarray(codes, float), np.asarray(plates, float)
    signs = np.sign(plates)
    if np.any(signs == 0):
        return float(codes[np.nonzero(signs == 0)[0][0]])
    changes = np.nonzero(np.diff(signs) != 0)[0]
    if changes.size != 1:
        raise measure.MeasureError(f"the plate voltage changes sign {changes.size} times over codes {codes[0]:g} to {codes[-1]:g}")
    index = changes[0]
    return float(codes[index] - plates[index] * (codes[index + 1] - codes[index]) / (plates[index + 1] - plates[index]))


def figures():
    found = records(post.folder())
    codes = list(found)
    plates, integrated, errors, flags, currents = [], [], 0, 0, []
    worst = {"preset_error": 0.0, "preset_settle": 0.0, "common_settle": 0.0, "common_peak": 0.0, "vcm_kick": 0.0}
    for code, data in found.items():
        rows = list(slots(data))
        levels = [row["level"] for row in rows]
        if levels.count(True) != levels.count(False):
            raise measure.MeasureError(f"code {code}: the slots do not hold as many upper as lower presets")
        plate = float(np.mean([row["strobe"] for row in rows]))
        plates.append(plate)
        integrated.append(float(np.mean([row["strobe"] - row["preset"] for row in rows])))
        yield f"plate_{code}_mv", plate * 1e3
        yield f"preset_{code}_mv", float(np.mean([row["preset"] for row in rows])) * 1e3
        for row in rows:
            if abs(row["strobe"]) > CLEAR and row["decision"] != ((row["strobe"] > 0) != row["swap"]):
                errors += 1
            flags += row["flag"]
            worst["preset_error"] = max(worst["preset_error"], abs(row["preset_error"]))
            for key in ("preset_settle", "common_settle", "common_peak"):
                worst[key] = max(worst[key], row[key])
        settled = data["vcm"][data["scale"] >= SLOT]
        worst["vcm_kick"] = max(worst["vcm_kick"], float(np.max(np.abs(settled - np.median(settled)))))
        last = data["scale"] >= (SLOTS - 1) * SLOT
        currents.append((float(np.mean(data["master_current"][last])), float(np.mean(data["comparator_current"][last]))))
    code = crossing(codes, plates)
    near = [index for index, each in enumerate(codes) if abs(each - code) <= NEAR]
    if len(near) < 2:
        raise measure.MeasureError(f"fewer than two codes lie within {NEAR} of the crossing at {code:.2f}")
    yield "crossing_code", code
    yield "step_mv", float(np.polyfit(np.take(codes, near), np.take(plates, near), 1)[0]) * 1e3
    yield "integrated_mv", float(np.interp(code, codes, integrated)) * 1e3
    yield "decision_errors", errors
    yield "flags", flags
    yield "preset_error_uv", worst["preset_error"] * 1e6
    yield "preset_settle_ns", worst["preset_settle"] * 1e9
    yield "common_settle_ns", worst["common_settle"] * 1e9
    yield "common_peak_mv", worst["common_peak"] * 1e3
    yield "vcm_kick_mv", worst["vcm_kick"] * 1e3
    yield "master_ma", float(np.mean([master for master, _ in currents])) * 1e3
    yield "comparator_ua", float(np.mean([comparator for _, comparator in currents])) * 1e6


if __name__ == "__main__":
    bench.main(figures)
