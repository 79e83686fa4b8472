import csv
import re

import numpy as np

from pudrix import bench, measure, model, post
from pudrix.bench import ROOT

SPECTRUM_SEED = 20
FUNDAMENTAL_SPAN = (0.5e6, 2e6)
HIGHEST = 40e6
RIPPLE = post.RIPPLE
SWEEP = "ac dec 20 100k 100Meg"
STEP = "0.5n"
SETTLING_PERIODS = 1
MEASURED_PERIODS = 2
CELLS = [str(index) for index in range(1, model.CELLS + 1)]
COLUMNS = ["frequency_hz", "rejection_db", "range", "source", "analysis"]
DUT = "XDUT INP INN OUTP OUTN VCM RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF SUPPLY 0 pudrix_model"


def spectrum(seed=SPECTRUM_SEED):
    """A buck converter's ripple, its fundamental and each harmonic up to HIGHEST as (frequency, amplitude, phase in degrees)."""
    generator = np.random.default_rng(seed)
    fundamental = round(generator.uniform(*FUNDAMENTAL_SPAN))
    count = int(HIGHEST // fundamental)
    phases = generator.uniform(0, 360, count)
    return [(k * fundamental, RIPPLE / k, float(phase)) for k, phase in enumerate(phases, 1)]


def supply_lines(tones):
    """The supply at its DC value with a sine source in series for each harmonic, and an AC drive of RIPPLE."""
    nodes = [*[f"RIPPLE{k}" for k in range(1, len(tones) + 1)], "0"]
    lines = [f"VSUPPLY SUPPLY {nodes[0]} dc {{vdd}} ac {RIPPLE}"]
    for k, (frequency, amplitude, phase) in enumerate(tones, 1):
        lines.append(f"VRIPPLE{k} {nodes[k - 1]} {nodes[k]} sin(0 {amplitude:.6g} {frequency} 0 0 {phase:.6g})")
    return lines


def model_deck(header_text, path, supply, control, range_high):
    label = "10" if range_high else "20"
    lines = [f".include {path}", *supply, "VSP SP CM 0", "VSN SN CM 0", ".control", *control, ".endc"]
    return bench.top(f"Pudrix model filter with a rippled supply, {label} MHz range", header_text, model.CODE, range_high,
                     lines, DUT)


def psrr_deck(header_text):
    """The psrr bench's own deck, with its includes made absolute and the corner's models and cells added."""
    title, body = (ROOT / "benches/psrr.sp").read_text().split("\n", 1)
    body, found = re.subn(r"(?m)^\.include (\.\./circuits/pudrix\.spice|harness\.spice)$",
                          lambda include: f".include {(ROOT / 'benches' / include[1]).resolve()}", body)
    if found != 2:
        raise bench.BenchError(f"the psrr deck has {found} of its two includes")
    return "\n".join([title, header_text, f".include {bench.environment('NETLIST')}", body])


def model_rejection(header_text, path, tones, range_high, rows):
    """The model filter's rejection at 2 MHz and its worst over the ripple's harmonics, in AC and in a transient."""
    label = "10" if range_high else "20"
    fundamental, highest = tones[0][0], tones[-1][0]

    # the transient starts from an operating point that holds the ripple's value at time zero, so one period settles it
    stop = (SETTLING_PERIODS + MEASURED_PERIODS) / fundamental
    control = [SWEEP, f"wrdata sweep_{label}.txt v(outp,outn)",
               f"ac lin {len(tones)} {fundamental} {highest}", f"wrdata harmonics_{label}.txt v(outp,outn)",
               "ac lin 1 2e6 2e6", f"wrdata point_{label}.txt v(outp,outn)",
               f"tran {STEP} {stop:.6g} 0 {STEP}", f"wrdata ripple_{label}.txt v(supply) v(outp,outn)"]
    bench.run(model_deck(header_text, path, supply_lines(tones), control, range_high), f"model_{label}")
    folder = bench.folder()
    sweep = measure.read_wrdata(folder / f"sweep_{label}.txt", ["output"])
    rows += [[frequency, measure.rejection_db(RIPPLE, abs(output)), label, "model", "ac"]
             for frequency, output in zip(sweep["scale"], sweep["output"])]
    waves = measure.read_wrdata(folder / f"ripple_{label}.txt", ["supply", "output"])
    transient = measure.harmonic_rejection(waves["scale"], waves["supply"], waves["output"], fundamental, len(tones),
                                           MEASURED_PERIODS)
    rows += [[frequency, rejection, label, "model", "transient"] for frequency, rejection in transient.items()]
    harmonics = measure.read_wrdata(folder / f"harmonics_{label}.txt", ["output"])
    if not np.allclose(harmonics["scale"], list(transient), rtol=1e-9):
        raise bench.BenchError(f"the AC run at the harmonics gave {harmonics['scale'].size} points off the harmonics")
    point = measure.read_wrdata(folder / f"point_{label}.txt", ["output"])
    yield f"model_2mhz_{label}_db", measure.rejection_db(RIPPLE, abs(point["output"][0]))
    small_signal = {frequency: measure.rejection_db(RIPPLE, abs(output))
                    for frequency, output in zip(harmonics["scale"], harmonics["output"])}
    yield f"model_ac_ripple_{label}_db", measure.worst(small_signal)[1]
    frequency, worst = measure.worst(transient)
    yield f"model_ripple_{label}_db", worst
    yield f"model_ripple_{label}_mhz", frequency / 1e6


def blocks_rejection(header_text, path, range_high):
    """The model filter's rejection at 2 MHz with the cells' supply term at zero, which leaves the other blocks' coupling."""
    label = "10" if range_high else "20"
    supply = [f"VSUPPLY SUPPLY 0 dc {{vdd}} ac {RIPPLE}"]
    control = ["ac lin 1 2e6 2e6", f"wrdata blocks_{label}.txt v(outp,outn)"]
    bench.run(model_deck(header_text, path, supply, control, range_high), f"blocks_{label}")
    point = measure.read_wrdata(bench.folder() / f"blocks_{label}.txt", ["output"])
    return measure.rejection_db(RIPPLE, abs(point["output"][0]))


def figures():
    corner = bench.header()
    tones = spectrum()
    cells = model.characterise_cells(corner, model.CODE, CELLS)
    for cell, parameters in zip(CELLS, cells):
        yield f"cell{cell}_gsupply_ns", parameters["gsupply"] * 1e9
    path, blocks = bench.folder() / "pudrix_model.spice", bench.folder() / "pudrix_model_blocks.spice"
    path.write_text(model.model_filter(cells))
    blocks.write_text(model.model_filter([parameters | {"gsupply": 0} for parameters in cells]))

    rows, worst = [], {}
    for range_high, label in ((False, "20"), (True, "10")):
        found = dict(model_rejection(corner, path, tones, range_high, rows))
        yield from found.items()
        worst[label] = found[f"model_ripple_{label}_db"]
        yield f"blocks_2mhz_{label}_db", blocks_rejection(corner, blocks, range_high)
    yield "model_ripple_db", measure.worst(worst)[1]

    bench.run(psrr_deck(corner), "psrr")
    ranges = {"rejection_20_db": "20", "rejection_10_db": "10"}
    for name, value in post.psrr():
        if name in ranges:
            rows.append([2e6, value, ranges[name], "transistor", "ac"])
        yield f"transistor_{name}", value

    with open(bench.folder() / "ripple.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)


if __name__ == "__main__":
    bench.main(figures)
