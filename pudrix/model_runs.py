import argparse
import concurrent.futures
import csv
import re
import sys
from pathlib import Path

from pudrix import crossings, measure, model, model_page, model_ripple, model_thd, thd
from pudrix.bench import ROOT

CONFIGURATION = "pudrix/model.toml"
FOLDER = "build/signoff/model_runs"
TABLES = Path("build/model")
CORNERS = ["tt", "slow_cold", "fast_hot"]
PRINTED = re.compile(rf"(\w+) = ({crossings.NUMBER})")
THD_ROWS = [(f"model_{mvpp}mvpp_dbc", mvpp, "model") for mvpp in model_thd.AMPLITUDES_MVPP]
THD_ROWS.append((f"transistor_{model_thd.TRANSISTOR_MVPP}mvpp_dbc", model_thd.TRANSISTOR_MVPP, "transistor"))
AGREEMENT_DB = 3
RIPPLE_TABLES = {
    "comparison": [("transistor_rejection_20_db", "Transistors, 20 MHz range"), ("model_2mhz_20_db", "Model, 20 MHz range"),
                   ("gap_20", "Model minus transistors"), ("transistor_rejection_10_db", "Transistors, 10 MHz range"),
                   ("model_2mhz_10_db", "Model, 10 MHz range"), ("gap_10", "Model minus transistors"),
                   ("transistor_offset_mv", "Output offset, transistors"), ("model_offset_mv", "Output offset, model"),
                   ("fit_error_pct", "Largest error of a fourth-order fit"),
                   ("common_fit_pct", "Largest error of a first-order fit")],
    "sources": [("psrr_rejection_20_db", "psrr bench's deck, 20 MHz range"),
                ("psrr_rejection_10_db", "psrr bench's deck, 10 MHz range"),
                ("bias1held_2mhz_20_db", "Transistors, BIAS1 held"),
                ("commonheld_2mhz_20_db", "Transistors, ladder common mode at VCM"),
                ("nogain_2mhz_20_db", "Model without gain modulation"),
                ("blocks_2mhz_20_db", "Model without the cells' supply terms")],
    "spectrum": [("model_ripple_20_db", "Worst harmonic, transient, 20 MHz range"),
                 ("model_ripple_10_db", "Worst harmonic, transient, 10 MHz range"),
                 ("model_ac_ripple_20_db", "Worst harmonic, AC, 20 MHz range"),
                 ("model_ac_ripple_10_db", "Worst harmonic, AC, 10 MHz range")],
}
SOURCE_SENTENCES = [
    ("commonheld_2mhz_20_db", "transistor_rejection_20_db", "Tying the ladder's common mode to VCM in the transistor filter"),
    ("bias1held_2mhz_20_db", "transistor_rejection_20_db", "Holding BIAS1 in the transistor filter"),
    ("nogain_2mhz_20_db", "model_2mhz_20_db", "Removing the gain modulation from the model"),
    ("blocks_2mhz_20_db", "model_2mhz_20_db", "Removing all of the cells' supply terms from the model"),
]

# columns without a worst of the samples, the gaps being worked out here from the samples' own figures
GAPS = {"gap_20", "gap_10"}
RIPPLE_PLAIN = {*GAPS, "transistor_offset_mv", "model_offset_mv", "fit_error_pct", "common_fit_pct"}
RIPPLE_FORMATS = {name: (lambda figures, name=name: f"{figures[name]:.1f} dB")
                  for table in RIPPLE_TABLES.values() for name, _ in table}
RIPPLE_FORMATS |= {
    "transistor_offset_mv": lambda figures: f"{figures['transistor_offset_mv']:.2f} mV",
    "model_offset_mv": lambda figures: f"{figures['model_offset_mv']:.2f} mV",
    "fit_error_pct": lambda figures: f"{figures['fit_error_pct']:.1f} %",
    "common_fit_pct": lambda figures: f"{figures['common_fit_pct']:.1f} %",
    "gap_20": lambda figures: f"{figures['gap_20']:+.1f} dB",
    "gap_10": lambda figures: f"{figures['gap_10']:+.1f} dB",
    "model_ripple_20_db": lambda figures: f"{figures['model_ripple_20_db']:.1f} dB at {figures['model_ripple_20_mhz']:.2f} MHz",
    "model_ripple_10_db": lambda figures: f"{figures['model_ripple_10_db']:.1f} dB at {figures['model_ripple_10_mhz']:.2f} MHz",
}


class RecordError(RuntimeError):
    pass


def cell_names():
    """The filter's transconductors in the order of its top level, which the model cards follow."""
    names = re.findall(r"(?m)^(X\S+) .* pudrix_gm\s*$", (ROOT / "circuits/pudrix.spice").read_text())
    if len(names) != model.CELLS:
        raise RecordError(f"the filter's top level has {len(names)} transconductors, not {model.CELLS}")
    return names


def summary(result, key):
    """The figures that signoff printed under key, or the reason that there are none."""
    printed = crossings.read_output(result, [key.split()[0]])
    if printed.failure:
        return None, printed.failure
    text = printed.summaries.get(key, "signoff printed no summary of this bench")
    figures = crossings.figures_of(text)
    if figures is None:
        return None, text
    if empty := [name for name, value in figures.items() if value == "none"]:
        return None, f"{', '.join(empty)} printed no number"
    return figures, ""


def runs_table(results):
    lines = ["| Run | Wall time | Source | Command |", "|---" * 4 + "|"]
    lines += [f"| {result.name} | {result.seconds / 60:.1f} min | {result.source} | `{' '.join(result.command)}` |"
              for result in results]
    return lines


def failure_list(notes):
    return crossings.failure_list([f"{index}. {note}" for index, note in enumerate(notes, 1)])


def thd_command(corner):
    return ["signoff", "sim", CONFIGURATION, "model_thd", "--corner", corner, "--samples", "0", "-j", "1",
            "--out", f"{FOLDER}.thd_{corner}"]


def thd_section(results, command):
    """The page's THD section, its failures, and the rows of thd.csv."""
    notes, rows, columns = [], [], {}
    for result in results:
        figures, reason = summary(result, "model_thd")
        if reason:
            notes.append(f"{result.name}: {reason}")
        columns[result.name] = figures or {}, len(notes) if reason else None
    table = ["| Differential amplitude | Filter | " + " | ".join(result.name for result in results) + " |",
             "|---" * (len(results) + 2) + "|"]
    for name, mvpp, source in THD_ROWS:
        cells = []
        for result in results:
            figures, failed = columns[result.name]
            if name in figures:
                rows.append([result.name, mvpp, figures[name], source])
                cells.append(f"{float(figures[name]):.1f} dBc")
                continue
            if failed is None:
                notes.append(f"{result.name}: signoff printed no {name}")
            cells.append(f"failed ({failed or len(notes)})")
        table.append(f"| {mvpp} mVpp | {'model' if source == 'model' else 'transistors'} | " + " | ".join(cells) + " |")
    text = [
        "## THD against amplitude",
        "",
        "The model filter is the filter's own top level with each of its six transconductors replaced by the "
        "behavioural model, and with the capacitor, buffer, bias and pin blocks from their schematics. At each corner "
        f"the model was fitted to one extracted pudrix_gm on the bias block at code {model.CODE}, as the model bench "
        "fits it, and its only nonlinearity is the third-order term of that fit, taken as x / sqrt(1 + 2 |a3| x^2), "
        "which has that term and saturates instead of turning back at large inputs. A differential tone of "
        f"{thd.FREQUENCY / 1e6:g} MHz, a fifth of the cutoff, drove the filter in the 20 MHz range at code {model.CODE} "
        "at every corner, not at the corner's trimmed code. THD is the root sum square of harmonics 2 to 5 of the "
        f"differential output against its fundamental, fitted over the last {thd.PERIODS} periods. The transistor row is "
        f"the same tone at {model_thd.TRANSISTOR_MVPP} mVpp on the filter with the extracted pudrix_gm in all six "
        "positions.",
        "",
        f"The section was written by `{command}`, with one signoff command for each corner.",
        "",
        *runs_table(results),
        "",
        " ".join(filter(None, [crossings.netlist_sentence(results, ["model_thd"]),
                               "Every figure below comes from the model except the transistor row."])),
        "",
        *table,
        *failure_list(notes),
    ]
    return "\n".join(text) + "\n", notes, rows


def ripple_command(samples, jobs):
    return ["signoff", "sim", CONFIGURATION, "model_ripple", "--corner", "tt", "--samples", str(samples),
            "-j", str(jobs), "--out", f"{FOLDER}.ripple"]


def sample(folder):
    """The figures that one sample's bench printed and the rows of its ripple.csv."""
    try:
        log = (folder / "command.log").read_text()
        with open(folder / "ripple.csv", newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"{error.strerror}: {error.filename}") from None
    figures = {found[1]: float(found[2]) for line in log.splitlines() if (found := PRINTED.fullmatch(line))}
    wanted = [name for table in RIPPLE_TABLES.values() for name, _ in table if name not in GAPS]
    wanted += [f"cell{cell}_gain_2mhz_pct" for cell in model_ripple.CELLS]
    if missing := [name for name in wanted if name not in figures]:
        raise RecordError(f"the bench printed no {', '.join(missing)}, see {folder / 'command.log'}")
    if not rows or list(rows[0]) != model_ripple.COLUMNS:
        raise RecordError(f"{folder / 'ripple.csv'} has no rows under the columns {', '.join(model_ripple.COLUMNS)}")
    return figures, rows


def largest_gap(first, second):
    """(sample, first minus second) where the two differ most, over samples that both hold."""
    if not first or first.keys() != second.keys():
        raise RecordError(f"samples {sorted(first)} and {sorted(second)} do not pair up")
    gaps = {index: float(first[index]) - float(second[index]) for index in first}
    index = max(gaps, key=lambda key: abs(gaps[key]))
    return index, gaps[index]


def difference_range(found, first, second):
    """(least, greatest) of one figure minus another over the samples."""
    if not found:
        raise RecordError("no sample printed its figures")
    differences = [float(figures[first]) - float(figures[second]) for figures in found.values()]
    return min(differences), max(differences)


def ripple_table(columns, found, failed):
    """One table of the ripple section, a row for each sample and a row for the worst of them."""
    lines = ["| Sample | " + " | ".join(heading for _, heading in columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for index in sorted(found.keys() | failed.keys()):
        cells = [failed[index]] * len(columns) if index in failed else [RIPPLE_FORMATS[name](found[index])
                                                                       for name, _ in columns]
        lines.append(f"| {index} | " + " | ".join(cells) + " |")
    cells = []
    for name, _ in columns:
        if name in RIPPLE_PLAIN:
            cells.append("")
        elif failed:
            cells.append(failed[min(failed)])
        else:
            cells.append(f"{measure.worst({index: figures[name] for index, figures in found.items()})[1]:.1f} dB")
    return [*lines, "| Worst | " + " | ".join(cells) + " |"]


def ripple_section(result, samples, command, folder):
    """The page's ripple section, its failures, and the rows of ripple.csv."""
    notes, rows, found, failed = [], [], {}, {}
    if failure := crossings.read_output(result, ["model_ripple"]).failure:
        notes.append(f"the samples together: {failure}")
    for index in range(1, samples + 1):
        try:
            found[index], table = sample(folder / f"tt_sample_{index}")
        except RecordError as error:
            notes.append(f"sample {index}: {error}")
            failed[index] = f"failed ({len(notes)})"
            continue
        rows += [[*row.values(), index] for row in table]
        for label in ("20", "10"):
            found[index][f"gap_{label}"] = (found[index][f"model_2mhz_{label}_db"]
                                            - found[index][f"transistor_rejection_{label}_db"])

    tables = {heading: ripple_table(columns, found, failed) for heading, columns in RIPPLE_TABLES.items()}
    agreement, sources = [], []
    if found:
        for label in ("20", "10"):
            gaps = {index: figures[f"gap_{label}"] for index, figures in found.items()}
            within = sum(abs(gap) <= AGREEMENT_DB for gap in gaps.values())
            index, gap = largest_gap(gaps, {index: 0.0 for index in gaps})
            agreement.append(f"In the {label} MHz range the model is within {AGREEMENT_DB:g} dB of the transistors in "
                             f"{within} of {len(gaps)} samples, and furthest from them in sample {index} ({gap:+.1f} dB).")
        beyond = [f"sample {index} in the {label} MHz range ({figures[f'transistor_rejection_{label}_db']:.1f} dB on "
                  "transistors)" for index, figures in sorted(found.items()) for label in ("20", "10")
                  if abs(figures[f"gap_{label}"]) > AGREEMENT_DB]
        if beyond:
            agreement.append(f"Beyond {AGREEMENT_DB:g} dB are {', '.join(beyond)}. Where the cells' couplings nearly "
                             "cancel, the model's remaining error decides. Its largest known part is the BIAS1 ripple, "
                             "which differs between the filter and the characterisation deck because the drains of the "
                             "IE1 sinks follow the input common mode, held at VCM in that deck (Design failures, BIAS1 "
                             "ripple that follows the cells' input common mode).")
        index, offset = largest_gap({index: figures["model_offset_mv"] for index, figures in found.items()},
                                    {index: figures["transistor_offset_mv"] for index, figures in found.items()})
        agreement.append(f"The output offsets of model and transistors differ by {abs(offset):.2f} mV at most "
                         f"(sample {index}), so the model carries the part's DC imbalance.")
        modulations = [figures[f"cell{cell}_gain_2mhz_pct"] for figures in found.values() for cell in model_ripple.CELLS]
        agreement.append(f"The gain modulation at 2 MHz lies between {min(modulations):.2f} and {max(modulations):.2f} % "
                         f"per volt of supply in all {len(modulations)} cells, since it comes from the bias lines that "
                         "the cells share.")
        for first, second, words in SOURCE_SENTENCES:
            least, greatest = difference_range(found, first, second)
            sources.append(f"{words} moves the rejection at 2 MHz by {least:+.1f} to {greatest:+.1f} dB.")

    names = ", ".join(cell_names())
    tones = model_ripple.spectrum()
    text = [
        "## Supply ripple",
        "",
        "The model filter and the transistor filter are compared on the same part. In each sample three decks share "
        "one netlist, the psrr bench's deck with the filter's transconductors moved after its other blocks. The first "
        "is the transistor filter. In the second the six transconductors are opened, each with its inputs on ideal "
        "sources around VCM, its outputs held at VCM and its BIAS2 pin behind a current probe, and the ladder's nodes "
        "are held at VCM. The third is the model filter, in which the six transconductors are behavioural models and "
        "the capacitor, buffer, bias and pin blocks are their schematics. The kit draws mismatch in the order of the "
        "expanded netlist, so the other blocks draw the same values in all three decks and the transconductors the "
        "same values in the first two. The bench stops if the buffer's first follower has a different drawn emitter "
        "area in any deck of a sample.",
        "",
        f"Each transconductor ({names}, in that order) is characterised at code {model.CODE} with the sweeps of the "
        "model bench and more. The model takes from them the output offset current, the differential supply coupling, "
        "the gain's modulation by the supply (from supply sweeps with the inputs "
        f"{2000 * model.SUPPLY_DRIVES['supply_plus']:g} mV apart either way), the differential output current from the "
        "input and output common modes, the common-mode supply current, and the supply current into the BIAS2 gates. "
        f"Each of these is fitted from {model.SUPPLY_BAND[0] / 1e3:g} kHz to {model.SUPPLY_BAND[1] / 1e6:g} MHz as a "
        f"ratio of polynomials of order {model.SUPPLY_ORDER}. The common-mode admittance (fitted up to "
        f"{model.COMMON_BAND[1] / 1e6:g} MHz) and the BIAS2 gate load are first-order passive fits. The fit error "
        "columns give the largest error of any fit of each kind in the sample, relative to the response floored at "
        "1 % of its largest value in the band.",
        "",
        f"VDD carries a buck converter's ripple drawn by NumPy's default_rng with the seed {model_ripple.SPECTRUM_SEED}, "
        f"a fundamental of {tones[0][0] / 1e3:.3f} kHz and its harmonics up to {tones[-1][0] / 1e6:.2f} MHz, "
        f"{len(tones)} tones in all, of {model_ripple.RIPPLE * 1e3:g} mV/k at harmonic k and with random phases. The "
        f"transient ran {model_ripple.SETTLING_PERIODS + model_ripple.MEASURED_PERIODS} periods of the fundamental, "
        "and each harmonic's rejection, its supply ripple over its differential output ripple, was fitted over the "
        f"last {model_ripple.MEASURED_PERIODS}. The same harmonics also ran as an AC analysis. The AC analyses run in "
        "a deck of their own with VDD at its DC value and an AC drive of 50 mV, as in the psrr bench, and the 2 MHz "
        "figures are such AC points. The worst row is the least rejection over the samples.",
        "",
        f"The section was written by `{command}`, in one signoff command over seeds 1 to {samples}.",
        "",
        *runs_table([result]),
        "",
        " ".join(filter(None, [crossings.netlist_sentence([result], ["model_ripple"]),
                               "The extracted pudrix_gm is in every transistor filter and was characterised for "
                               "every model."])),
        "",
        "### Model against transistors",
        "",
        *tables["comparison"],
        "",
        *agreement,
        "",
        "### Where the ripple comes from",
        "",
        "These runs are in the 20 MHz range except the psrr bench's own deck. BIAS1 is held by an ideal 1 uF "
        f"capacitor, and the ladder's common mode is tied to VCM by {model_ripple.COMMON_HOLD * 1e3:g} mS from each "
        "node, driven by its pair's common mode so that the differential signal is left alone. Both holds belong to "
        "the diagnosis and not to the design. The psrr bench's own deck puts the transconductors first, so under the "
        "same seed it draws another part, the part that the psrr bench in CI samples.",
        "",
        *tables["sources"],
        "",
        *sources,
        "",
        "### Buck ripple spectrum on the model",
        "",
        *tables["spectrum"],
        "",
        f"The AC sweep of the model filter's rejection from 100 kHz to 100 MHz in both ranges, each harmonic of the "
        f"transient and the transistor points are in `{TABLES / 'ripple.csv'}` for the plots.",
        *failure_list(notes),
    ]
    return "\n".join(text) + "\n", notes, rows


def write_table(name, columns, rows, target):
    path = ROOT / TABLES / name
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by python3 -m pudrix.model_runs {target} from signoff's runs, do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    print(f"wrote {TABLES / name}")


def thd_target(arguments, command):
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda corner: crossings.run(corner, thd_command(corner)), CORNERS))
    section, notes, rows = thd_section(results, command)
    write_table("thd.csv", ["corner", "amplitude_mvpp", "thd_dbc", "source"], rows, "thd")
    return section, notes


def ripple_target(arguments, command):
    result = crossings.run("ripple", ripple_command(arguments.samples, arguments.jobs))
    folder = ROOT / f"{FOLDER}.ripple/spec/model_ripple"
    section, notes, rows = ripple_section(result, arguments.samples, command, folder)
    write_table("ripple.csv", [*model_ripple.COLUMNS, "sample"], rows, "ripple")
    return section, notes


def main():
    parser = argparse.ArgumentParser(description="runs of the model filter outside CI, recorded in the documentation")
    targets = parser.add_subparsers(dest="target", required=True)
    distortion = targets.add_parser("thd", help=f"THD against amplitude at {', '.join(CORNERS)}")
    ripple = targets.add_parser("ripple", help="rejection of a buck ripple on VDD over mismatch samples")
    ripple.add_argument("--samples", type=int, default=20)
    for one in (distortion, ripple):
        one.add_argument("--jobs", type=int, default=2, help="simulations at once")
    arguments = parser.parse_args()
    if arguments.target == "ripple" and arguments.samples < 2:
        parser.error("signoff draws mismatch for 2 samples or more")
    command = " ".join(["python3 -m pudrix.model_runs", *sys.argv[1:]])
    try:
        section, notes = {"thd": thd_target, "ripple": ripple_target}[arguments.target](arguments, command)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    model_page.write(section)
    print(f"wrote {model_page.PAGE.relative_to(ROOT)}" + f", with {len(notes)} failures" * bool(notes))
    sys.exit(1 if notes else 0)


if __name__ == "__main__":
    main()
