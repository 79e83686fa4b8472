import argparse
import concurrent.futures
import csv
import re
import sys
from pathlib import Path

from pudrix import crossings, model, model_page, model_ripple, model_thd, thd
from pudrix.bench import ROOT

CONFIGURATION = "pudrix/model.toml"
FOLDER = "build/signoff/model_runs"
TABLES = Path("build/model")
CORNERS = ["tt", "slow_cold", "fast_hot"]
PRINTED = re.compile(rf"(\w+) = ({crossings.NUMBER})")
THD_ROWS = [(f"model_{mvpp}mvpp_dbc", mvpp, "model") for mvpp in model_thd.AMPLITUDES_MVPP]
THD_ROWS.append((f"transistor_{model_thd.TRANSISTOR_MVPP}mvpp_dbc", model_thd.TRANSISTOR_MVPP, "transistor"))
RIPPLE_ROWS = [
    ("model_ripple_{}_db", "Worst harmonic, model, transient"),
    ("model_ac_ripple_{}_db", "Worst harmonic, model, AC"),
    ("model_2mhz_{}_db", "2 MHz, model, AC"),
    ("blocks_2mhz_{}_db", "2 MHz, model with the cells' supply term at zero, AC"),
    ("transistor_rejection_{}_db", "2 MHz, transistors, AC"),
]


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
        "fits it, and its only nonlinearity is the cubic term of that fit. A differential tone of "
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
    figures = dict(found.groups() for line in log.splitlines() if (found := PRINTED.fullmatch(line)))
    wanted = [pattern.format(label) for pattern, _ in RIPPLE_ROWS for label in ("20", "10")]
    wanted += [f"cell{cell}_gsupply_ns" for cell in model_ripple.CELLS]
    if missing := [name for name in wanted if name not in figures]:
        raise RecordError(f"the bench printed no {', '.join(missing)}, see {folder / 'command.log'}")
    if not rows or list(rows[0]) != model_ripple.COLUMNS:
        raise RecordError(f"{folder / 'ripple.csv'} has no rows under the columns {', '.join(model_ripple.COLUMNS)}")
    return figures, rows


def ripple_section(result, samples, command, folder):
    """The page's ripple section, its failures, and the rows of ripple.csv."""
    notes, rows, found, failed, names = [], [], {}, {}, cell_names()
    worst, reason = summary(result, "model_ripple mismatch")
    if reason:
        notes.append(f"the samples together: {reason}")
    for index in range(1, samples + 1):
        try:
            found[index], table = sample(folder / f"tt_sample_{index}")
        except RecordError as error:
            notes.append(f"sample {index}: {error}")
            failed[index] = f"failed ({len(notes)})"
            continue
        rows += [[*row.values(), index] for row in table]

    def entries(name, unit, place=None):
        for index in range(1, samples + 1):
            if index in failed:
                yield failed[index]
            else:
                yield f"{float(found[index][name]):.1f} {unit}" + (f" at {float(found[index][place]):.2f} MHz" if place else "")

    heads = " | ".join(f"Sample {index}" for index in range(1, samples + 1))
    table = [f"| Rejection | Range | {heads} | Worst of the samples |", "|---" * (samples + 3) + "|"]
    for pattern, words in RIPPLE_ROWS:
        for label in ("20", "10"):
            name = pattern.format(label)
            place = f"model_ripple_{label}_mhz" if "transient" in words else None
            if worst is None:
                least = "failed (1)"
            elif name in worst and (spread := crossings.spread(worst[name])):
                least = f"{float(spread[0]):.1f} dB"
            else:
                notes.append(f"the samples together: signoff printed {worst.get(name, 'nothing')} for {name}")
                least = f"failed ({len(notes)})"
            table.append(f"| {words} | {label} MHz | " + " | ".join(entries(name, "dB", place)) + f" | {least} |")
    supplies = [f"| Cell | {heads} |", "|---" * (samples + 1) + "|"]
    supplies += [f"| {cell} | " + " | ".join(entries(f"cell{index}_gsupply_ns", "nS")) + " |"
                 for index, cell in zip(model_ripple.CELLS, names)]
    tones = model_ripple.spectrum()
    text = [
        "## Supply ripple",
        "",
        "The model filter is that of the section above with each of its six transconductors on a model card of its own. "
        f"It ran at tt over {samples} mismatch samples, seeds 1 to {samples}, in which signoff drew the kit's mismatch "
        "in every deck. In each sample six extracted pudrix_gm were characterised in one deck on one bias block, each "
        f"with its own outputs held, and the filter's cells {', '.join(names)} took their cards in that order. The "
        "capacitor, buffer, bias and pin blocks of the model filter are their schematics, with the sample's mismatch. "
        "A model cell's only path from VDD to its differential output is its supply term, the differential output "
        "current per volt of VDD at the lowest frequency of the characterisation sweep.",
        "",
        f"VDD carries a buck converter's ripple drawn by NumPy's default_rng with the seed {model_ripple.SPECTRUM_SEED}, "
        f"a fundamental of {tones[0][0] / 1e3:.3f} kHz and its harmonics up to {tones[-1][0] / 1e6:.2f} MHz, "
        f"{len(tones)} tones in all, of {model_ripple.RIPPLE * 1e3:g} mV/k at harmonic k and with random phases. The "
        f"transient ran {model_ripple.SETTLING_PERIODS + model_ripple.MEASURED_PERIODS} periods of the fundamental, "
        "and each harmonic's rejection, its supply ripple over its differential output ripple, was fitted over the "
        f"last {model_ripple.MEASURED_PERIODS}. The same harmonics also ran as an AC analysis, and the 2 MHz rows "
        "are an AC point as the psrr bench runs it. The transistor rows are the "
        "psrr bench's deck run in the same sample with the extracted pudrix_gm in all six positions. Its mismatch "
        "draws differ from those of the characterisation deck, since each netlist draws for its own devices, so the "
        "model and transistor rows are two different parts under the same seed. The worst column is the least "
        "rejection over the samples as signoff summarised them.",
        "",
        f"The section was written by `{command}`, in one signoff command.",
        "",
        *runs_table([result]),
        "",
        " ".join(filter(None, [crossings.netlist_sentence([result], ["model_ripple"]),
                               "Every figure below comes from the model except the transistor rows."])),
        "",
        *table,
        "",
        "The supply term of each model cell is below.",
        "",
        *supplies,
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
    ripple.add_argument("--samples", type=int, default=6)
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
