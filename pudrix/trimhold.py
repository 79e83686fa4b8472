import argparse
import csv
import itertools
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from pudrix import bench, crossings, measure, model_page, trim
from pudrix.bench import ROOT

CONFIGURATION = "pudrix/trimhold.toml"
FOLDER = "build/signoff/trimhold"
TABLE = "build/model/trimhold.csv"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
HOLD = [(3.3, 27), *itertools.product((3.0, 3.6), (-40, 125))]
RANGES = {"20": False, "10": True}
TARGETS = {"20": 20.0, "10": 10.0}
LIMIT_ROWS = {"20": ("f3db_20", "group_delay_20"), "10": ("f3db_10", "group_delay_10")}
PER_RANGE = {"f3db_{}_min_mhz": "lowest_cutoff_mhz", "f3db_{}_max_mhz": "highest_cutoff_mhz",
             "gd_dev_{}_pct": "group_delay_deviation_pct"}
FIGURES = ["code", *(name.format(label) for label in RANGES for name in PER_RANGE)]
WHERE = re.compile(rf"(\w+) at ({crossings.NUMBER}) V, ({crossings.NUMBER}) C")


class HoldError(RuntimeError):
    pass


def point(vdd, temp):
    return f"{vdd:.1f} V, {temp:g} C"


def extremes(found):
    """Each range's lowest and highest cutoff and largest group delay deviation, each with its supply and temperature.

    found holds {(range label, vdd, temp): (cutoff in MHz, group delay deviation in %)}."""
    for label in RANGES:
        cutoffs = {key[1:]: value[0] for key, value in found.items() if key[0] == label}
        delays = {key[1:]: value[1] for key, value in found.items() if key[0] == label}
        yield f"f3db_{label}_min_mhz", measure.worst(cutoffs)
        yield f"f3db_{label}_max_mhz", measure.worst(cutoffs, lower_is_worse=False)
        yield f"gd_dev_{label}_pct", measure.worst(delays, lower_is_worse=False)


def figures():
    code, _ = trim.search(bench.header(at_trim_point=True))
    yield "code", code
    corner = bench.header()
    found = {}
    for vdd, temp in HOLD:
        text = bench.moved(corner, vdd, temp)
        for label, range_high in RANGES.items():
            frequency, gain = trim.response(text, code, range_high, f"{vdd:.1f}V_{temp:g}C")
            f3db = measure.cutoff(frequency, gain)
            found[label, vdd, temp] = f3db / 1e6, measure.group_delay_deviation_pct(frequency, gain, f3db)
    for name, (where, value) in extremes(found):
        print(f"{name} at {point(*where)}")
        yield name, value


def signoff_command(process):
    return ["signoff", "sim", CONFIGURATION, "trim_hold", "--corner", f"trim_{process}",
            "--samples", "0", "-j", "1", "--out", f"{FOLDER}.{process}"]


def bench_log(process):
    return ROOT / f"{FOLDER}.{process}/spec/trim_hold/trim_{process}/command.log"


def corner_figures(result, log_path):
    """{figure: (value, (vdd, temp))} of one corner, the values from signoff's summary and the points from the bench's
    own output, since signoff prints the figures alone."""
    printed = crossings.read_output(result, ["trim_hold"])
    if printed.failure:
        raise HoldError(printed.failure)
    summary = printed.summaries.get("trim_hold", "signoff printed no summary of the bench")
    if (values := crossings.figures_of(summary)) is None:
        raise HoldError(summary)
    try:
        log = log_path.read_text()
    except OSError as error:
        raise HoldError(f"cannot read the bench's output: {error}") from None
    places = {found[1]: (float(found[2]), float(found[3])) for found in map(WHERE.fullmatch, log.splitlines()) if found}
    found = {}
    for name in FIGURES:
        value = values.get(name, "none")
        if not re.fullmatch(crossings.NUMBER, value):
            raise HoldError(f"signoff printed {name}={value}")
        if name != "code" and name not in places:
            raise HoldError(f"the bench printed no point for {name}")
        found[name] = float(value), places.get(name)
    return found


def worst_error(lowest, highest, target):
    """The cutoff error in % of lowest or highest, whichever lies further from the target."""
    return max((100 * (value / target - 1) for value in (lowest, highest)), key=abs)


def limits(merged):
    """(least cutoff, most cutoff, most group delay deviation) of each range, from the specification's rows."""
    rows = {entry["name"]: entry for entry in merged.get("spec", [])}
    try:
        return {label: (rows[cutoff]["min"], rows[cutoff]["max"], rows[delay]["max"])
                for label, (cutoff, delay) in LIMIT_ROWS.items()}
    except KeyError as error:
        raise HoldError(f"the specification gives no {error.args[0]} for the trim hold") from None


def corner_lines(process, found, bounds):
    """The table's line for each range of one corner, and the CSV rows of its figures."""
    code = f"{found['code'][0]:.0f}"
    table, rows = [], []
    for label in RANGES:
        picked = [found[name.format(label)] for name in PER_RANGE]
        (lowest, low_at), (highest, high_at), (delay, delay_at) = picked
        least, most, largest = bounds[label]
        held = ["held" if ok else "not held" for ok in (least <= lowest and highest <= most, delay <= largest)]
        table.append(f"| {process} | {code} | {label} MHz | {lowest:.2f} MHz at {point(*low_at)} | "
                     f"{highest:.2f} MHz at {point(*high_at)} | {worst_error(lowest, highest, TARGETS[label]):+.1f} % | "
                     f"{delay:.2f} % at {point(*delay_at)} | {' | '.join(held)} |")
        rows += [[process, code, label, figure, value, *where] for figure, (value, where) in zip(PER_RANGE.values(), picked)]
    return table, rows


def grouped(results, words):
    """Each run's words, with the corners that share them."""
    found = {}
    for result in results:
        found.setdefault(words(result), []).append(f"trim_{result.name}")
    return [(text, f"run{'s' * (len(names) > 1)} {', '.join(names)}") for text, names in found.items() if text]


def section(results, seconds, jobs, bounds):
    table = ["| Process | Code | Range | Lowest cutoff | Highest cutoff | Worst cutoff error | "
             "Largest group delay deviation | Cutoff limits | Group delay limit |", "|---" * 9 + "|"]
    rows, notes = [], []
    for result in results:
        try:
            found = corner_figures(result, bench_log(result.name))
        except HoldError as error:
            notes.append(f"{len(notes) + 1}. trim_{result.name}: {error}")
            continue
        lines, more = corner_lines(result.name, found, bounds)
        table += lines
        rows += more
    netlists = [f"The {runs} simulated the {crossings.netlist_words(statement)}, with the extracted pudrix_gm."
                for statement, runs in grouped(results, lambda result: crossings.read_output(result, ["trim_hold"]).netlist)]
    runs = ["| Process | Wall time | Source |", "|---" * 3 + "|"]
    runs += [f"| {result.name} | {result.seconds / 60:.1f} min | {result.source} |" for result in results]
    twenty, ten = (bounds[label] for label in RANGES)
    delay = f"{twenty[2]:g} % in both ranges" if twenty[2] == ten[2] else \
        f"{twenty[2]:g} % in the 20 MHz range and {ten[2]:g} % in the 10 MHz range"
    supplies = " and ".join(dict.fromkeys(f"{vdd:.1f}" for vdd, _ in HOLD[1:]))
    temperatures = " and ".join(dict.fromkeys(f"{temp:g}" for _, temp in HOLD[1:]))
    corners = {entry["name"]: entry for entry in crossings.configuration(CONFIGURATION).get("corner", [])}
    models = ["| Process corner | MOS | HBT | rppd | MIM |", "|---" * 5 + "|"]
    for result in results:
        entry = corners[f"trim_{result.name}"]
        models.append(f"| {result.name} | {entry['process']} | "
                      + " | ".join(entry.get(key, "typical") for key in ("hbt", "res", "cap")) + " |")
    text = [
        "## Trim hold",
        "",
        f"The trim search chose the code of each process corner at {point(*HOLD[0]).replace(',', ' and')}. The code "
        f"was then held there and at each of {supplies} V with each of {temperatures} C. "
        "Each process corner takes the HBT, rppd and MIM models of the table below with its MOS models, because the "
        "cutoff follows the MIM corner and the MOS corner alone hardly moves it. Cutoff and group delay deviation are "
        "measured as in the trim bench, the deviation from 1 Hz to half the cutoff. The figures come from transistors, "
        "not from the behavioural model.",
        "",
        *models,
        "",
        f"`make trim-hold JOBS={jobs}` wrote this section with `python3 -m pudrix.trimhold record --jobs {jobs}`. It "
        f"ran `{' '.join(signoff_command('X'))}` for each process X, {jobs} at once, in {seconds / 60:.1f} min of wall "
        f"time. {' '.join(netlists)} The source of a run is the commit that it started from, with the folders that "
        "differed from it and a digest of those changes.",
        "",
        *runs,
        "",
        f"The Pudrix specification bounds the trimmed cutoff at {twenty[0]:.1f} to {twenty[1]:.1f} MHz in the 20 MHz "
        f"range and {ten[0]:.1f} to {ten[1]:.1f} MHz in the 10 MHz range, and the group delay deviation at {delay} "
        f"(rows {', '.join(name for rows in LIMIT_ROWS.values() for name in rows)}). The last two columns say whether "
        "a corner held them at every supply and temperature. The worst cutoff error is taken against 20 or 10 MHz.",
        "",
        *table,
        *crossings.failure_list(notes),
    ]
    return "\n".join(text) + "\n", rows, bool(notes)


def write_table(rows, jobs):
    path = ROOT / TABLE
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by python3 -m pudrix.trimhold record --jobs {jobs} from transistor simulations\n")
        writer = csv.writer(handle)
        writer.writerow(["process", "code", "range_mhz", "figure", "value", "vdd_v", "temperature_c"])
        writer.writerows(rows)


def record(jobs):
    bounds = limits(crossings.configuration(CONFIGURATION))
    started = time.monotonic()
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda process: crossings.run(process, signoff_command(process)), PROCESSES))
    text, rows, failed = section(results, time.monotonic() - started, jobs, bounds)
    model_page.write(text)
    write_table(rows, jobs)
    print(f"wrote {model_page.PAGE.relative_to(ROOT)} and {TABLE}" + ", with failed runs" * failed)
    return failed


def main():
    parser = argparse.ArgumentParser(description="trim code held over supply and temperature at each process corner")
    commands = parser.add_subparsers(dest="target", required=True)
    commands.add_parser("bench")
    recorded = commands.add_parser("record")
    recorded.add_argument("--jobs", type=int, default=2, help="signoff runs at once")
    arguments = parser.parse_args()
    if arguments.target == "bench":
        bench.main(figures)
        return
    try:
        failed = record(arguments.jobs)
    except (HoldError, crossings.CrossingError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
