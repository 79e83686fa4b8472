from pudrix import bench, measure
from pudrix.bench import ROOT

NODES = (1, 2, 3)
SWEEP = "ac dec 20 1k 2G"


def control(name):
    """Three sweeps, each driving one node's loop break, on one operating point."""
    lines = [".control", "set appendwrite"]
    for node in NODES:
        for other in NODES:
            lines.append(f"alter @VTEST{other}[acmag] = {int(other == node)}")
        lines += [SWEEP, f"wrdata {name}.txt v(v1p)+v(v1n) v(v2p)+v(v2n) v(v3p)+v(v3n)"]
    return [*lines, ".endc"]


def margins(header_text, code, range_high):
    """Each node's common-mode loop margin in one deck of its own.

    Each code and range gets a fresh ngspice, because a reset between them left the extracted
    filter's operating point at fast_hot without convergence."""
    label = "10" if range_high else "20"
    name = f"cmloop_code{code}_{label}"
    dut = f".include {ROOT}/benches/cmloop.spice"
    bench.run(bench.top(f"Pudrix common-mode loops {name}", header_text, code, range_high, control(name), dut), name)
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
