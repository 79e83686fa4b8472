import argparse
import dataclasses
import hashlib
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from pudrix import record

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "pudrix/crossings.toml"
DOCUMENT = "doc/crossings.md"
FOLDER = "build/signoff/crossings"
SOURCES = ["circuits", "benches", "signoff", "pudrix", ":!pudrix/crossings.*"]
CROSSING_BENCHES = ["trim", "thd", "integrator", "cmloop", "biasloop", "startup", "range_toggle", "psrr", "pd", "dac"]
MISMATCH_BENCHES = ["trim", "offset", "cell_gm"]
CROSSINGS = {
    "ss_hot": ("slow_cold", {"temp": 125}),
    "ff_cold": ("fast_hot", {"temp": -40}),
    "ff_low_vdd": ("fast_hot", {"vdd": 3.0}),
    "tt_bcs": ("tt_bcs", {}),
    "tt_wcs": ("tt_wcs", {}),
    "sf": ("sf", {}),
    "fs": ("fs", {}),
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
VALUE = rf"none|{NUMBER}|{NUMBER}\.\.{NUMBER}(?:\(sigma {NUMBER}\))?"
TITLE = "# Crossings and mismatch"
INTRODUCTION = """\
Pudrix is a fully differential third-order Bessel gm-C lowpass on IHP SG13G2. This page holds the runs made outside \
CI by `make crossings` and `make mismatch`, and is written by `pudrix/crossings.py` from signoff's printed output of \
those runs. A figure is met or missed as signoff judged it, and a run, bench or row that gave no verdict is listed \
as failed with its reason. Each section names the cells that its runs simulated from their schematics, and any other \
cell was simulated from its extracted layout. Rerun the targets rather than editing the page."""


class CrossingError(RuntimeError):
    pass


@dataclasses.dataclass
class Run:
    name: str
    command: list
    seconds: float
    returncode: int
    output: str
    source: str = ""


@dataclasses.dataclass
class Printed:
    summaries: dict
    verdicts: dict
    netlist: str
    failure: str


def configuration(path, root=ROOT):
    """Every list of a configuration, joined with those of the files that it includes."""
    try:
        data = tomllib.loads(Path(root, path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read the configuration {path}: {error}") from None
    included = data.pop("include", [])
    merged = {}
    for name in [included] if isinstance(included, str) else included:
        for key, entries in configuration(name, root).items():
            merged.setdefault(key, []).extend(entries)
    for key, entries in data.items():
        if isinstance(entries, list):
            merged.setdefault(key, []).extend(entries)
    return merged


def source():
    """The commit, and the folders that differ from it with a digest of their changes."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout

    try:
        changed = sorted({line[3:].split("/")[0] for line in git("status", "--porcelain", "--", *SOURCES).splitlines()})
        digest = hashlib.sha1((git("diff", "HEAD", "--", *SOURCES) + str(changed)).encode()).hexdigest()[:7]
        commit = git("rev-parse", "--short", "HEAD").strip()
    except (OSError, subprocess.CalledProcessError) as error:
        return f"unknown, since git failed ({error})"
    return commit + f" with uncommitted changes in {', '.join(changed)} ({digest})" * bool(changed)


def run(name, command):
    """One signoff command from the project's root, with its output kept in its folder."""
    started, before = time.monotonic(), source()
    try:
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
        returncode, output = done.returncode, done.stdout
    except OSError as error:
        returncode, output = 127, f"cannot start {command[0]}: {error}\n"
    folder = Path(ROOT, command[command.index("--out") + 1])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(output)
    seconds, after = time.monotonic() - started, source()
    print(f"{name}: signoff exited with {returncode} after {seconds / 60:.1f} min, output in {folder / 'signoff.log'}")
    return Run(name, command, seconds, returncode, output, before + f", and {after} at its end" * (after != before))


def read_output(result, benches):
    """signoff's summary of each bench (BENCH or BENCH mismatch), its verdict on each row, and what stopped it."""
    summaries, verdicts, netlist = {}, {}, ""
    names = "|".join(map(re.escape, benches))
    for line in result.output.splitlines():
        if found := re.fullmatch(r"row ([\w.+-]+), ([^:]+): (.*)", line):
            verdicts[found[1]] = (found[2].removesuffix(" on the schematic"), found[3])
        elif found := re.fullmatch(r"Not a sign-off\. (.*); runs in .*", line):
            netlist = found[1]
        elif found := re.fullmatch(rf"({names}) [^:]*?( mismatch)?: (.*)", line):
            summaries[found[1] + (found[2] or "")] = found[3]
    lines = [line for line in result.output.splitlines() if line.strip()]
    failure = ""
    if result.returncode not in (0, 1):
        failure = lines[-1] if lines else f"signoff exited with {result.returncode} and printed nothing"
    elif not netlist:
        failure = "signoff's output stops before its closing line"
    return Printed(summaries, verdicts, netlist, failure)


def figures_of(text):
    """{name: value} of a summary as signoff printed it, or None where the summary is a failure."""
    pairs = [re.fullmatch(rf"(\w+)=({VALUE})", part) for part in text.split(", ")]
    return {pair[1]: pair[2] for pair in pairs} if all(pairs) else None


def limits(entry):
    bounds = " and ".join(f"at {word} {entry[key]:g}" for word, key in (("least", "min"), ("most", "max")) if key in entry)
    words = [f"{bounds} {entry.get('unit', '')}".strip() or "no limit"]
    if entry.get("stretch"):
        words.append("stretch")
    if entry.get("corners"):
        words.append(f"held at {', '.join(entry['corners'])} in CI")
    return f"{entry['name']} ({', '.join(words)})"


def column(result, benches, rows):
    """{(figure, row): cell} of one crossing, and its failures as ([(figure, row), ...] or bench, reason)."""
    printed = read_output(result, benches)
    if printed.failure:
        return {}, [(None, printed.failure)]
    cells, failures = {}, []
    for bench in benches:
        summary = printed.summaries.get(bench, "signoff printed no summary of this bench")
        figures = figures_of(summary)
        if figures is None:
            failures.append((bench, summary))
            continue
        for name, value in figures.items():
            figure = f"{bench}.{name}"
            judged = [entry["name"] for entry in rows if entry["figure"] == figure]
            if value == "none":
                failures.append(([(figure, row) for row in judged or [""]], f"{figure} printed no number"))
            for row in judged or [""]:
                cells[figure, row] = value
        for entry in [entry for entry in rows if entry["figure"].startswith(f"{bench}.")]:
            key = entry["figure"], entry["name"]
            status, detail = printed.verdicts.get(entry["name"], ("", "signoff printed no verdict on this row"))
            if status in ("met", "missed", "measured") and key in cells:
                cells[key] += f" {status}"
            else:
                failures.append(([key], f"row {entry['name']}, {status or 'no verdict'}: {detail}"))
    return cells, failures


def crossings_table(results, benches, rows):
    """The table of figures, a line for each figure and row and a column for each crossing, and its notes."""
    columns = [column(result, benches, rows) for result in results]
    keys = {}
    for bench in benches:
        for cells, _ in columns:
            keys |= dict.fromkeys(key for key in cells if key[0].startswith(f"{bench}."))
        keys |= dict.fromkeys((entry["figure"], entry["name"]) for entry in rows if entry["figure"].startswith(f"{bench}."))
    notes, marks = [], {}
    for result, (_, failures) in zip(results, columns):
        for hit, reason in failures:
            notes.append(f"{len(notes) + 1}. {hit if isinstance(hit, str) else 'Every bench' if hit is None else hit[0][0]} "
                         f"at {result.name}: {reason}")
            for key in hit if isinstance(hit, list) else [key for key in keys if hit is None or key[0].startswith(f"{hit}.")]:
                marks.setdefault((key, result.name), []).append(str(len(notes)))
    row_words = {entry["name"]: limits(entry) for entry in rows}
    lines = ["| Figure | Row | " + " | ".join(result.name for result in results) + " |", "|---" * (len(results) + 2) + "|"]
    for key in keys:
        entries = []
        for result, (cells, _) in zip(results, columns):
            words = [cells[key]] if key in cells else []
            if failed := marks.get((key, result.name)):
                words.append(f"failed ({', '.join(failed)})")
            entries.append(", ".join(words) or "not printed")
        lines.append(f"| {key[0]} | {row_words.get(key[1], 'no row')} | " + " | ".join(entries) + " |")
    return lines, notes


def setting(corner, at):
    entry = corner | at
    passives = {entry.get(key, "typical") for key in ("res", "cap")}
    return [entry["process"], entry.get("hbt", "typical"), " and ".join(sorted(passives)), f"{entry['vdd']:.1f} V", f"{entry['temp']:g} C"]


def netlist_words(statement):
    """signoff's closing words on the netlists, with the schematics in a steady order."""
    statement = re.sub(r"(?<=^Schematic of ).*", lambda found: ", ".join(sorted(found[0].split(", "))), statement)
    return statement[:1].lower() + statement[1:]


def netlist_sentence(results, benches):
    """signoff's words on the netlists, once for each group of runs that share them."""
    found = {}
    for result in results:
        if statement := read_output(result, benches).netlist:
            found.setdefault(netlist_words(statement), []).append(result.name)
    return " ".join(f"The run{'s' * (len(names) > 1)} {', '.join(names)} simulated the {statement}."
                    for statement, names in found.items())


def failure_list(notes):
    return ["", "These runs failed.", "", *notes] if notes else []


def crossing_command(name, benches, jobs):
    corner, at = CROSSINGS[name]
    return ["signoff", "sim", CONFIGURATION, *benches, "--corner", corner,
            *(word for key, value in at.items() for word in ("--at", f"{key}={value}")),
            "--samples", "0", "-j", str(jobs), "--out", f"{FOLDER}.{name}"]


def crossings_section(results, merged, benches):
    rows = [entry for entry in merged.get("spec", []) if not entry.get("samples") and entry.get("figure")]
    corners = {entry["name"]: entry for entry in merged.get("corner", [])}
    table, notes = crossings_table(results, benches, rows)
    runs = ["| Crossing | MOS | HBT | rppd and MIM | VDD | Temperature | Wall time | Source | Command |", "|---" * 9 + "|"]
    for result in results:
        corner, at = CROSSINGS[result.name]
        runs.append(f"| {result.name} | " + " | ".join(setting(corners[corner], at))
                    + f" | {result.seconds / 60:.1f} min | {result.source} | `{' '.join(result.command)}` |")
    left = [name for name in CROSSINGS if name not in [result.name for result in results]]
    text = [
        "## Crossings",
        "",
        f"The bench{'es' * (len(benches) > 1)} {', '.join(benches)} ran at the crossings below, one signoff command "
        "each and with no mismatch samples." + " The psrr bench therefore ran once at each crossing, with "
        "the two halves of the filter equal, so its rejection figure shows only that the bench ran." * ("psrr" in benches)
        + " The configuration `pudrix/crossings.toml` includes "
        "the project's sign-off configuration and adds the corners that `--corner` and `--at` cannot reach. The source "
        "is the commit that a run started from, with the folders that differed from it and a digest of those changes."
        + f" The crossings {', '.join(left)} were not run in this pass." * bool(left),
        "",
        *runs,
        "",
        " ".join(filter(None, [netlist_sentence(results, benches),
            "A figure is given as signoff printed it, followed by signoff's verdict on the row, if any, that holds it. "
            "With `--corner`, signoff judges every row at the crossing, also a row that CI holds at fewer corners."])),
        "",
        *table,
        *failure_list(notes),
    ]
    return "\n".join(text) + "\n", bool(notes)


def spread(text):
    """(least, greatest, sigma) as signoff printed them, or None for a figure that gave no number."""
    if found := re.fullmatch(rf"({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)", text):
        return found.groups()
    return (text, text, "0") if re.fullmatch(NUMBER, text) else None


def mismatch_command(benches, samples, jobs):
    return ["signoff", "sim", CONFIGURATION, *benches, "--corner", "tt", "--samples", str(samples),
            "-j", str(jobs), "--out", f"{FOLDER}.mismatch"]


def mismatch_section(result, benches, samples):
    printed = read_output(result, benches)
    notes, table = [printed.failure] * bool(printed.failure), []
    for bench in [] if printed.failure else benches:
        summary = printed.summaries.get(f"{bench} mismatch", "signoff printed no summary of the samples")
        if (figures := figures_of(summary)) is None:
            notes.append(f"{bench}: {summary}")
            continue
        for name, value in figures.items():
            if found := spread(value):
                table.append(f"| {bench}.{name} | " + " | ".join(found) + " |")
            else:
                notes.append(f"{bench}.{name}: signoff printed {value} over the samples")
    text = [
        "## Mismatch",
        "",
        f"The bench{'es' * (len(benches) > 1)} {', '.join(benches)} ran over {samples} mismatch samples (seeds 1 "
        f"to {samples}) at tt in {result.seconds / 60:.1f} min of wall time, with `{' '.join(result.command)}`, "
        f"starting from {result.source}. Least, greatest "
        "and sigma are signoff's own summary of the samples. A figure that is equal in every sample has a sigma of 0.",
    ]
    if printed.netlist:
        text[-1] += f" The run simulated the {netlist_words(printed.netlist)}."
    if table:
        text += ["", "| Figure | Least | Greatest | Sigma |", "|---" * 4 + "|", *table]
    text += failure_list([f"{index}. {note}" for index, note in enumerate(notes, 1)])
    return "\n".join(text) + "\n", bool(notes)


def write_document(path, section):
    record.write_section(path, f"{TITLE}\n\n{INTRODUCTION}", ["## Crossings", "## Mismatch"], section)


def names(text, known, what):
    chosen = text.split(",") if text else list(known)
    if unknown := [name for name in chosen if name not in known]:
        raise CrossingError(f"there is no {what} {', '.join(unknown)}; there are {', '.join(known)}")
    return chosen


def crossings(arguments):
    chosen = names(arguments.only, CROSSINGS, "crossing")
    benches = names(arguments.benches, CROSSING_BENCHES, "crossing bench")
    merged = configuration(CONFIGURATION)
    results = [run(name, crossing_command(name, benches, arguments.jobs)) for name in chosen]
    return crossings_section(results, merged, benches)


def mismatch(arguments):
    benches = names(arguments.benches, MISMATCH_BENCHES, "mismatch bench")
    result = run("mismatch", mismatch_command(benches, arguments.samples, arguments.jobs))
    return mismatch_section(result, benches, arguments.samples)


def main():
    parser = argparse.ArgumentParser(description="crossing and mismatch runs outside CI, recorded in the documentation")
    commands = parser.add_subparsers(dest="target", required=True)
    crossing = commands.add_parser("crossings")
    crossing.add_argument("--only", help=f"crossings with commas between them, of {', '.join(CROSSINGS)}")
    crossing.add_argument("--benches", help=f"benches with commas between them, of {', '.join(CROSSING_BENCHES)}")
    sampled = commands.add_parser("mismatch")
    sampled.add_argument("--samples", type=int, default=20)
    sampled.add_argument("--benches", help=f"benches with commas between them, of {', '.join(MISMATCH_BENCHES)}")
    for one in (crossing, sampled):
        one.add_argument("--jobs", type=int, default=2, help="simulations at once")
    arguments = parser.parse_args()
    try:
        section, failed = {"crossings": crossings, "mismatch": mismatch}[arguments.target](arguments)
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    write_document(ROOT / DOCUMENT, section)
    print(f"wrote {DOCUMENT}" + ", with failed runs" * failed)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
