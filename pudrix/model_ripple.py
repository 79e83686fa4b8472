import csv
import re

import numpy as np

from pudrix import bench, crossings, measure, model, post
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
# The emitter area that the kit drew for the buffer's first follower tells whether two decks drew the same part.
OPERATING_POINT = ["let operating_area = @q.xdut.xbuffer.xqp.qnpn13g2[area]",
                   "let operating_offset = 1000 * (op1.v(outp) - op1.v(outn))", "print operating_area", "print operating_offset"]
# diagnostic holds, 0.08 ohm at 2 MHz on BIAS1 and 5 mS from each ladder node's common mode to VCM
BIAS1_HOLD = "CHOLDBIAS1 BIAS1 VSS 1u"
COMMON_HOLD = 5e-3
VARIANTS = {"nogain": ("gain",), "blocks": ("supply", "gain", "commonsupply", "linesupply")}
COLUMNS = ["frequency_hz", "rejection_db", "range", "source", "analysis"]


def spectrum(seed=SPECTRUM_SEED):
    """A buck converter's ripple, its fundamental and each harmonic up to HIGHEST as (frequency, amplitude, phase in degrees)."""
    generator = np.random.default_rng(seed)
    fundamental = round(generator.uniform(*FUNDAMENTAL_SPAN))
    count = int(HIGHEST // fundamental)
    phases = generator.uniform(0, 360, count)
    return [(k * fundamental, RIPPLE / k, float(phase)) for k, phase in enumerate(phases, 1)]


def supply_lines(tones):
    """VDD at its DC value with a sine source in series for each harmonic, and an AC drive of RIPPLE."""
    nodes = [*[f"RIPPLE{k}" for k in range(1, len(tones) + 1)], "0"]
    lines = [f"VDD VDD {nodes[0]} dc {{vdd}} ac {RIPPLE}"]
    for k, (frequency, amplitude, phase) in enumerate(tones, 1):
        lines.append(f"VRIPPLE{k} {nodes[k - 1]} {nodes[k]} sin(0 {amplitude:.6g} {frequency} 0 0 {phase:.6g})")
    return lines


def psrr_deck(header_text, top=None, ports=(), subcircuit="pudrix", supply=None, lines=(), control=None,
              range_high=False):
    """The psrr bench's own deck with its includes made absolute and the corner's models and cells added.

    A top level, more ports on its instance, a supply, more lines and a control block can each take the place of the
    bench's own, and every control block ends by printing a drawn emitter area and the operating point's output offset."""
    title, body = (ROOT / "benches/psrr.sp").read_text().split("\n", 1)
    circuits = top or ROOT / "circuits/pudrix.spice"
    body, includes = re.subn(r"(?m)^\.include (\.\./circuits/pudrix\.spice|harness\.spice)$",
                             lambda include: f".include {circuits if 'circuits' in include[1] else ROOT / 'benches/harness.spice'}",
                             body)
    body, instances = re.subn(r"(?m)^(XDUT .*) pudrix$", lambda dut: " ".join([dut[1], *ports, subcircuit]), body)
    body, codes = re.subn(rf"(?m)^\.param code={model.CODE} range=0$", f".param code={model.CODE} range={int(range_high)}",
                          body)
    body, supplies = re.subn(r"(?m)^VDD VDD 0 dc \{vdd\} ac \S+$", lambda own: "\n".join(supply or [own[0]]), body)
    body, controls = re.subn(r"(?ms)^\.control$.*^\.endc$",
                             lambda own: "\n".join([*lines, *(control or own[0].splitlines())]), body)
    body, ends = re.subn(r"(?m)^\.endc$", "\n".join([*OPERATING_POINT, ".endc"]), body)
    found = (includes, instances, codes, supplies, controls, ends)
    if found != (2, 1, 1, 1, 1, 1):
        raise bench.BenchError("the psrr deck has not exactly one of each of its two includes, its instance, its code "
                               f"{model.CODE}, its supply, its control block and its end of control, but {found}")
    return "\n".join([title, header_text, f".include {bench.environment('NETLIST')}", ".options keepopinfo", body])


def operating_point(log):
    """The drawn emitter area, and the output offset in millivolts at the operating point of a deck's first analysis."""
    found = [re.findall(rf"(?m)^{name}\s+=\s+({crossings.NUMBER})\s*$", log)
             for name in ("operating_area", "operating_offset")]
    if [len(values) for values in found] != [1, 1]:
        raise bench.BenchError(f"the deck printed {found} for its operating point")
    return [float(values[0]) for values in found]


def characterisation_deck(header_text, top_text):
    """The psrr deck with the filter's transconductors opened, each characterised as the model bench does it."""
    path = bench.folder() / "pudrix_open.spice"
    text, ladder, ports = model.opened_top(top_text)
    path.write_text(text)
    lines = [model.DRIVES, *[model.SOURCES.format(cell=cell) for cell in CELLS],
             *[f"VHOLD{node} {node} CM 0" for node in ladder]]
    return psrr_deck(header_text, path, [*ladder, *ports], "pudrix_open", ["VDD VDD 0 dc {vdd} ac 0"], lines,
                     model.control(CELLS))


def model_rejection(header_text, path, tones, range_high, rows):
    """The model filter's operating points, and its rejection at 2 MHz and at worst over the ripple's harmonics, in
    AC with VDD at its DC value and in a transient of the whole ripple."""
    label = "10" if range_high else "20"
    fundamental, highest = tones[0][0], tones[-1][0]
    control = [".control", SWEEP, f"wrdata sweep_{label}.txt v(outp,outn)",
               f"ac lin {len(tones)} {fundamental} {highest}", f"wrdata harmonics_{label}.txt v(outp,outn)",
               "ac lin 1 2e6 2e6", f"wrdata point_{label}.txt v(outp,outn)", ".endc"]
    deck = psrr_deck(header_text, path, subcircuit="pudrix_model", control=control, range_high=range_high)
    yield "operating_point", operating_point(bench.run(deck, f"model_{label}"))

    # the transient starts from an operating point that holds the ripple's value at time zero, so one period settles it
    stop = (SETTLING_PERIODS + MEASURED_PERIODS) / fundamental
    control = [".control", "op", f"tran {STEP} {stop:.6g} 0 {STEP}", f"wrdata ripple_{label}.txt v(vdd) v(outp,outn)",
               ".endc"]
    deck = psrr_deck(header_text, path, subcircuit="pudrix_model", supply=supply_lines(tones), control=control,
                     range_high=range_high)
    yield "transient_point", operating_point(bench.run(deck, f"ripple_{label}"))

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


def point_rejection(header_text, path, name, range_high, subcircuit="pudrix_model"):
    """A filter's rejection at 2 MHz, and its drawn emitter area."""
    label = "10" if range_high else "20"
    control = [".control", "ac lin 1 2e6 2e6", f"wrdata {name}_{label}.txt v(outp,outn)", ".endc"]
    deck = psrr_deck(header_text, path, subcircuit=subcircuit, control=control, range_high=range_high)
    area, _ = operating_point(bench.run(deck, f"{name}_{label}"))
    point = measure.read_wrdata(bench.folder() / f"{name}_{label}.txt", ["output"])
    return measure.rejection_db(RIPPLE, abs(point["output"][0])), area


def held_tops(text):
    """The top level, transconductors last, with BIAS1 held, and with the ladder's common mode held to VCM.

    Both holds are ideal elements of the diagnosis and no part of the design. A conductance from each ladder node to
    VCM, driven by the node pair's common mode, leaves the differential signal alone."""
    last = model.transconductors_last(text)
    pairs = []
    for line in last.splitlines():
        if (found := model.CELL_LINE.match(line)) and (pair := tuple(found[2].split()[2:4])) not in pairs:
            pairs.append(pair)
    common = [f"GHOLD{node}{side} {node} VSS {pair[index]} VCM {COMMON_HOLD / 2:g}"
              for pair in pairs for node in pair for index, side in enumerate("PN")]
    return [re.sub(r"(?m)^\.ends pudrix$", lambda end: "\n".join([*lines, end[0]]), last)
            for lines in ([BIAS1_HOLD], common)]


def figures():
    corner = bench.header()
    tones = spectrum()
    folder = bench.folder()
    top = (ROOT / "circuits/pudrix.spice").read_text()

    # the psrr bench's own netlist, whose parts differ from the rest under the same seed
    bench.run(psrr_deck(corner), "psrr")
    yield from ((f"psrr_{name}", value) for name, value in post.psrr())

    # the same filter with its transconductors last, also with BIAS1 or the ladder's common mode held
    last = folder / "pudrix_last.spice"
    last.write_text(model.transconductors_last(top))
    area, offset = operating_point(bench.run(psrr_deck(corner, last), "transistors"))
    areas, transistors = {"transistors": area}, dict(post.psrr())
    yield from ((f"transistor_{name}", value) for name, value in transistors.items())
    yield "transistor_offset_mv", offset
    for name, text in zip(("bias1held", "commonheld"), held_tops(top)):
        path = folder / f"pudrix_{name}.spice"
        path.write_text(text)
        rejection, areas[name] = point_rejection(corner, path, name, False, "pudrix")
        yield f"{name}_2mhz_20_db", rejection

    # those transconductors characterised in the same netlist
    cells, log = model.read_cells(characterisation_deck(corner, top), CELLS)
    areas["characterisation"], _ = operating_point(log)
    for cell, parameters in zip(CELLS, cells):
        yield f"cell{cell}_ioffset_na", parameters["ioffset"] * 1e9
        yield f"cell{cell}_supply_2mhz_ns", abs(model.supply_response(parameters, "supply", 2e6)) * 1e9
        yield f"cell{cell}_gain_2mhz_pct", abs(model.supply_response(parameters, "gain", 2e6)) * 100
    yield "fit_error_pct", 100 * max(parameters[f"{name}_error"] for parameters in cells for name in model.COUPLINGS)
    yield "common_fit_pct", 100 * max(parameters[name] for parameters in cells for name in ("common_error", "line_error"))

    # the model filter, and again with some of the cells' supply terms at zero
    path = folder / "pudrix_model.spice"
    path.write_text(model.model_filter(cells))
    rows, worst = [], {}
    for range_high, label in ((False, "20"), (True, "10")):
        found = dict(model_rejection(corner, path, tones, range_high, rows))
        areas[f"model_{label}"], offset = found.pop("operating_point")
        areas[f"ripple_{label}"], _ = found.pop("transient_point")
        if not range_high:
            yield "model_offset_mv", offset
        yield from found.items()
        worst[label] = found[f"model_ripple_{label}_db"]
    yield "model_ripple_db", measure.worst(worst)[1]
    for name, terms in VARIANTS.items():
        variant = folder / f"pudrix_model_{name}.spice"
        variant.write_text(model.model_filter([model.without_supply(parameters, terms) for parameters in cells]))
        rejection, areas[name] = point_rejection(corner, variant, name, False)
        yield f"{name}_2mhz_20_db", rejection

    if len(set(areas.values())) != 1:
        raise bench.BenchError(f"the decks drew emitter areas {areas} for the buffer's follower, so they are not one part")
    rows += [[2e6, transistors[f"rejection_{label}_db"], label, "transistor", "ac"] for label in ("20", "10")]
    with open(folder / "ripple.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)


if __name__ == "__main__":
    bench.main(figures)
