from pudrix import bench, measure
from pudrix.bench import ROOT

NODES = (1, 2, 3)
SWEEP = "ac dec 20 1k 2G"

# Newton converges on the extracted filter's operating point at fast_hot or not as small changes
# of the solver's settings fall, so a deck that fails is tried again with the next setting. Each
# deck stops at a failed operating point, since ngspice's transient fallback ran past 30 minutes.
SETTINGS = ("", ".options reltol=1e-3", ".options rshunt=1e9")
FAILED_POINT = "operating point could not be simulated"


def control(name):
    """Three sweeps, each driving one node's loop break."""
    lines = [".control", "set strict_errorhandling", "optran 1 1 1 0 10u 0", "set appendwrite"]
    for node in NODES:
        for other in NODES:
            lines.append(f"alter @VTEST{other}[acmag] = {int(other == node)}")
        lines += [SWEEP, f"wrdata {name}.txt v(v1p)+v(v1n) v(v2p)+v(v2n) v(v3p)+v(v3n)"]
    return [*lines, ".endc"]


def solved(header_text, code, range_high, name):
    """Runs the deck with each setting in turn until its operating point converges."""
    dut = f".include {ROOT}/benches/cmloop.spice"
    for setting in SETTINGS:
        (bench.folder() / f"{name}.txt").unlink(missing_ok=True)
        lines = [*([setting] if setting else []), *control(name)]
        try:
            bench.run(bench.top(f"Pudrix common-mode loops {name}", header_text, code, range_high, lines, dut), name)
        except bench.BenchError:
            log = bench.folder() / f"{name}.log"
            if not log.is_file() or FAILED_POINT not in log.read_text():
                raise
            print(f"{name}: no operating point with {setting or 'the configuration options'}")
            continue
        if setting:
            print(f"{name}: operating point with {setting}")
        return
    raise bench.BenchError(f"{name}: no operating point with any of {len(SETTINGS)} settings")


def margins(header_text, code, range_high):
    """Each node's common-mode loop margin in one deck of its own.

    Each code and range gets a fresh ngspice, because a reset between them left the extracted
    filter's operating point at fast_hot without convergence."""
    label = "10" if range_high else "20"
    name = f"cmloop_code{code}_{label}"
    solved(header_text, code, range_high, name)
    sweeps = measure.read_wrdata_blocks(bench.folder() / f"{name}.txt", [f"node{node}" for node in NODES], len(NODES))
    for node, sweep in zip(NODES, sweeps):
        loop = -sweep[f"node{node}"] / 2
        yield f"node {node}, range {label} MHz, code {code}", measure.phase_margin(sweep["scale"], loop)


def figures():
    corner = bench.header()
    found = {}
    for code in (0, 7):
        for range_high in (False, True):
            found.update(margins(corner, code, range_high))
    where, margin = measure.worst(found)
    print(f"worst loop: {where}")
    yield "pm_deg", margin


if __name__ == "__main__":
    bench.main(figures)
