import os
import sys
from pathlib import Path

import numpy as np

from pudrix import measure

RIPPLE = 50e-3
TOLERANCE = 20e-3
FIT_WINDOW = 1e-6


def folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise measure.MeasureError("SIGNOFF_DIR is not set; run this through signoff") from None


def function():
    data = measure.read_wrdata(folder() / "function.txt", ["output", "input", "outputs"])
    time, output, source = data["scale"], data["output"], data["input"]

    # the fit window must lie in the settled filter
    common = data["outputs"][time >= time[-1] - FIT_WINDOW] / 2
    if np.max(np.abs(common - common[-1])) > TOLERANCE:
        raise measure.MeasureError("the output common mode is still settling inside the fit window")
    gains = {}
    for frequency, periods in ((2e6, 2), (80e6, 80)):
        gains[frequency] = measure.tone(time, output, frequency, periods) / measure.tone(time, source, frequency, periods)
    yield "passband_db", 20 * np.log10(gains[2e6])
    yield "stopband_db", 20 * np.log10(gains[2e6] / gains[80e6])


def psrr():
    rejection = {}
    for label in ("10", "20"):
        data = measure.read_wrdata(folder() / f"psrr_{label}.txt", ["output"])
        rejection[label] = measure.rejection_db(RIPPLE, float(np.abs(data["output"][0])))
        yield f"rejection_{label}_db", rejection[label]
    yield "rejection_db", measure.worst(rejection)[1]


def cell_cmloop():
    sweeps = measure.read_wrdata_blocks(folder() / "cell_cmloop.txt", ["node3"], 4)
    margins = {}
    for index, (code, range_high) in enumerate((c, r) for c in (0, 7) for r in (0, 1)):
        loop = -sweeps[index]["node3"] / 2
        margins[f"range {'10' if range_high else '20'} MHz, code {code}"] = measure.phase_margin(sweeps[index]["scale"], loop)
    where, margin = measure.worst(margins)
    print(f"worst loop: {where}")
    yield "pm_deg", margin


def integrator():
    data = measure.read_wrdata(folder() / "integrator.txt", ["node1", "node2", "node3"])
    gains = {node: float(np.abs(data[node][0])) for node in ("node1", "node2", "node3")}
    for node, gain in gains.items():
        yield f"gain_{node}", gain
    yield "gain", measure.worst(gains)[1]


def startup():
    data = measure.read_wrdata(folder() / "startup.txt", ["supply", "outputs", "current"])
    time, supply, current = data["scale"], data["supply"], -data["current"]
    reached = np.nonzero(supply >= 0.9 * supply[-1])[0]
    if reached.size == 0:
        raise measure.MeasureError("the supply never reaches 90 % of its final value")
    start = time[reached[0]]
    settle = max(measure.settling_time(time, data["outputs"] / 2, start, TOLERANCE),
                 measure.settling_time(time, current, start, 0.05 * current[-1]))
    yield "settle_us", settle * 1e6
    yield "idd_ma", current[-1] * 1e3


def biasloop():
    sweeps = measure.read_wrdata_blocks(folder() / "biasloop.txt", ["rail", "ie1"], 4)
    margins = {}
    # trim codes 0 and 7 are DAC codes 0 and 63
    for index, (code, loop) in enumerate((c, l) for c in (0, 63) for l in ("rail", "ie1")):
        margins[f"{loop}_code{code}_deg"] = measure.phase_margin(sweeps[index]["scale"], -sweeps[index][loop])
    yield from margins.items()
    where, margin = measure.worst(margins)
    print(f"worst loop: {where}")
    yield "pm_deg", margin


BENCHES = {"function": function, "psrr": psrr, "cell_cmloop": cell_cmloop, "integrator": integrator, "startup": startup, "biasloop": biasloop}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m pudrix.post {'|'.join(BENCHES)}", file=sys.stderr)
        sys.exit(2)
    try:
        for name, value in BENCHES[arguments[0]]():
            print(f"{name} = {value:.6g}")
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
