import numpy as np

from pudrix import bench, measure, thd

AWAKE = 4e-6
WINDOW = 2e-6
STOP = 12e-6
TOLERANCE = 20e-3
NAMES = ["drive", "current", "node1", "node2", "node3", "outputs", "output"]
SAVED = "v(pddrive) i(vdd) v(xdut.v1p)+v(xdut.v1n) v(xdut.v2p)+v(xdut.v2n) v(xdut.v3p)+v(xdut.v3n) v(outp)+v(outn) v(outp)-v(outn)"


def pd_deck(header_text, tail):
    """PD high from an operating point, which holds the floating nodes where leakage leaves them, then low."""
    sources = ["VSP SP CM 0", "VSN SN CM 0", f"VPD PDDRIVE 0 pwl(0 {{vdd}} {AWAKE} {{vdd}} {AWAKE + 5e-9} 0)"]
    control = [".control", f"tran 10n {STOP} 0 10n", f"wrdata pd.txt {SAVED}", *tail, ".endc"]
    return bench.top("Pudrix power-down current, then wake from PD low", header_text, 4, False, sources + control,
                     powered=False)


def power_down(data):
    """The VDD current over the last WINDOW of power-down, and the time from PD low until every node's
    common mode and the differential output are within TOLERANCE of their final values."""
    time, drive = data["scale"], data["drive"]
    high = drive > np.max(drive) / 2
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if falls.size != 1 or not np.all(high[:falls[0] + 1]):
        raise measure.MeasureError("PD is not high from the start and then low once")
    awake = time[falls[0] + 1]
    if awake - time[0] < WINDOW:
        raise measure.MeasureError(f"PD is high for {awake * 1e6:.3g} us, less than the window of its current")
    window = (time >= awake - WINDOW) & (time < awake)
    current = -np.mean(data["current"][window])
    settle = [measure.settling_time(time, data[name] / 2, awake, TOLERANCE) for name in NAMES[2:6]]
    settle.append(measure.settling_time(time, data["output"], awake, TOLERANCE))
    return current, max(settle)


def figures():
    corner = bench.header()
    deck = pd_deck(corner, thd.vce_lines(pd_deck(corner, [])))
    log = bench.run(deck, "pd")
    current, wake = power_down(measure.read_wrdata(bench.folder() / "pd.txt", NAMES))
    yield "pd_ua", current * 1e6
    yield "wake_us", wake * 1e6
    largest, _, _ = thd.vce_range(log)
    yield "vce_max_v", largest


if __name__ == "__main__":
    bench.main(figures)
