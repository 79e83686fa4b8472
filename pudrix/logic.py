import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from pudrix import bench
from pudrix.bench import BenchError

RTL = bench.ROOT / "rtl"
DESIGN = RTL / "pudrix_tune.sv"
TOP = "pudrix_tune"
BENCHES = {
    "pudrix_tune_reset_tb": [DESIGN, RTL / "pudrix_tune_cosim.sv", RTL / "tests/pudrix_tune_reset_tb.sv"],
    "pudrix_tune_tb": [DESIGN, RTL / "tests/pudrix_tune_tb.sv"],
}
MISSES = bench.ROOT / "tests/cases/logic_misses.txt"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
RESULT = re.compile(r"(PASS|FAIL) ([A-Za-z0-9_+\-.]+)(?:: .*)?")
END = "END"


def results(text, source="the bench"):
    """[(case, passed)] from a bench's output, which must be only result lines closed by END."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != END:
        raise BenchError(f"{source} did not finish: its output does not end with {END}")
    cases = []
    for line in lines[:-1]:
        match = RESULT.fullmatch(line)
        if not match:
            raise BenchError(f"{source} printed a line that is not a result: {line[:120]!r}")
        cases.append((match[2], match[1] == "PASS"))
    names = [name for name, _ in cases]
    if not cases:
        raise BenchError(f"{source} ran no case")
    if len(set(names)) != len(names):
        raise BenchError(f"{source} reported a case twice: {sorted({name for name in names if names.count(name) > 1})}")
    return cases


def known_misses(path=MISSES):
    """Case names listed as known misses, one a line; blank lines and lines from # are skipped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"the list of known misses can't be read: {error}") from None
    names = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    for name in names:
        if not re.fullmatch(r"[A-Za-z0-9_+\-.]+", name):
            raise BenchError(f"the list of known misses holds {name!r}, which is no case name")
    return set(names)


def judge(cases, misses):
    """(failures, misses seen): failed cases not listed, plus listed misses that passed or never ran.

    A listed miss that passes must leave the list, so it counts as a failure like one not run."""
    outcome = dict(cases)
    failures = [f"{name} failed" for name, passed in cases if not passed and name not in misses]
    failures += [f"{name} is listed as a known miss but passed" for name in sorted(misses) if outcome.get(name)]
    failures += [f"{name} is listed as a known miss but was not run" for name in sorted(misses) if name not in outcome]
    seen = [name for name, passed in cases if not passed and name in misses]
    return failures, seen


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on the PATH")
    return path


def execute(command, folder, log):
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    return result


def simulate(folder, name, sources):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    program = folder / f"{name}.vvp"
    compiled = execute([tool("iverilog"), "-g2012", "-Wall", "-s", name, "-o", program, *sources], folder,
                       f"{name}.compile.log")
    if compiled.returncode != 0:
        raise BenchError(f"iverilog could not compile {name}: {(compiled.stdout + compiled.stderr).strip()[:400]}")
    ran = execute([tool("vvp"), "-n", program], folder, f"{name}.log")
    if ran.returncode != 0 or ran.stderr.strip():
        raise BenchError(f"{name} crashed or complained: {(ran.stderr or str(ran.returncode)).strip()[:400]}")
    return results(ran.stdout, name)


def liberty():
    try:
        path = Path(os.environ["PDK_ROOT"], LIBERTY)
    except KeyError:
        raise BenchError("PDK_ROOT is not set, so the standard cells' Liberty can't be found") from None
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def sequential_cells(path):
    """{cell: 'ff' or 'latch'} of a Liberty file."""
    text = path.read_text()
    kinds = {}
    starts = [(match.start(), match[1]) for match in re.finditer(r'(?m)^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text)]
    for (start, name), (end, _) in zip(starts, starts[1:] + [(len(text), "")]):
        kind = re.search(r"(?m)^\s*(ff|latch)\s*\(", text[start:end])
        if kind:
            kinds[name] = kind[1]
    return kinds


def synthesise(folder):
    """(problems, flip-flops) of pudrix_tune synthesised to sg13g2_stdcell at the typical corner."""
    library = liberty()
    script = folder / "synth.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {library}",
        f"read_slang {DESIGN}",
        f"synth -top {TOP} -flatten",
        "check -assert",
        f"dfflibmap -liberty {library}",
        f"abc -liberty {library}",
        "opt_clean",
        "check -assert",
        f"tee -q -o {folder / 'synth.json'} stat -json -liberty {library}",
    ]) + "\n")
    done = execute([tool("yosys"), "-q", "-l", folder / "synth.log", script], folder, "synth.out")
    if done.returncode != 0:
        return [f"yosys failed: {(done.stdout + done.stderr).strip()[-400:]}"], None
    log = (folder / "synth.log").read_text()
    try:
        modules = json.loads((folder / "synth.json").read_text())["modules"]
        counts = next(iter(modules.values()))["num_cells_by_type"]
    except (OSError, ValueError, KeyError, StopIteration) as error:
        raise BenchError(f"yosys wrote no readable cell count: {error}") from None
    kinds = sequential_cells(library)
    problems = []
    latches = sorted(cell for cell in counts if kinds.get(cell) == "latch" or re.search(r"dlatch|_sr_", cell, re.I))
    if latches or "Latch inferred" in log:
        problems.append(f"synthesis infers latches: {latches or 'see synth.log'}")
    unmapped = sorted(cell for cell in counts if cell.startswith("$") and cell not in latches)
    if unmapped:
        problems.append(f"synthesis left cells unmapped: {unmapped}")
    return problems, sum(count for cell, count in counts.items() if kinds.get(cell) == "ff")


def figures():
    folder = bench.folder()
    folder.mkdir(parents=True, exist_ok=True)
    misses = known_misses()
    cases = []
    for name, sources in BENCHES.items():
        cases += simulate(folder, name, sources)
    names = [name for name, _ in cases]
    if len(set(names)) != len(names):
        raise BenchError("the two benches report a case of the same name")
    failures, seen = judge(cases, misses)
    problems, flip_flops = synthesise(folder)
    for line in failures + problems:
        print(f"FAIL {line}")
    for name in seen:
        print(f"miss {name}")
    yield "failures", len(failures) + len(problems)
    yield "cases", len(cases)
    if flip_flops is not None:
        yield "flip_flops", flip_flops


if __name__ == "__main__":
    bench.main(figures)
