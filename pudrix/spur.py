import numpy as np

from pudrix import bench, measure, tune, tuning

SETTLE = 0.8e-6
RECORD = 10e-6
BAND = (100e3, 40e6)
SAVED = ["v(rstn)", "v(auto)", "v(lock)", *tune.CODE_LINES, "v(outp,outn)"]
NAMES = ["rstn", "auto", "lock", *[f"code{bit}" for bit in range(tuning.BITS)], "output"]


def spur(data, supply):
    """The largest line of the differential output over RECORD, from SETTLE after LOCK rises, with LOCK
    held high over it, and the code changes in that window."""
    time = data["scale"]
    locked = tuning.rise(time, data["lock"], tune.LEVEL)
    start = locked + SETTLE
    window = time >= start
    if time[-1] - start < 0.99 * RECORD:
        raise measure.MeasureError(f"the record ends {(time[-1] - start) * 1e6:.3g} us after the settling, "
                                   f"short of {RECORD * 1e6:g} us")
    if np.any(data["lock"][window] < tune.LEVEL):
        raise measure.MeasureError("LOCK falls during the record")
    amplitude, frequency = measure.largest_line(time[window], data["output"][window], *BAND)
    changes = tuning.code_changes(time, [data[f"code{bit}"] for bit in range(tuning.BITS)], supply, start)
    return amplitude, frequency, changes


def figures():
    corner = bench.header()
    control = tune.until_locked("spur.txt", SETTLE + RECORD, SAVED)
    deck = bench.top("Pudrix output lines with the loop locked and the input at rest", corner, 4, False,
                     ["VSP SP CM 0", "VSN SN CM 0", *control], logic=tune.released(), tune=bench.logic(),
                     supply=tune.SUPPLY)
    bench.run(deck, "spur")
    data = measure.read_wrdata(bench.folder() / "spur.txt", NAMES)
    amplitude, frequency, changes = spur(data, tune.bench_supply(corner))
    yield "spur_uv", amplitude * 1e6
    yield "spur_mhz", frequency / 1e6
    yield "code_changes", changes


if __name__ == "__main__":
    bench.main(figures)
