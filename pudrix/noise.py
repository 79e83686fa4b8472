import math
import re

from pudrix import bench

LINES = ["VSP SP CM dc 0 ac 1", "VSN SN CM dc 0", ".control", "noise v(outp,outn) VSP dec 50 10k 40Meg 1",
         "setplot noise2", "print all", ".endc"]
CELL_GROUPS = [
    ("input_pair", r"xq[12][a-z]*"),
    ("r1", r"xr1[ab]"),
    ("quad", r"xq[3-6][a-z]*"),
    ("cascode", r"xq[78]"),
    ("loads", r"x(ml|rl)[pn]\d"),
    ("tails", r"x(mt|rt)[12][a-d]"),
    ("sense", r"xrs[pn]"),
    ("common_mode_amplifier", r"x(m9|m10|m11|m12|rc9|rc10|mtc|rtc|rd11|rd12)"),
    ("cell_capacitors", r"x(ce|cc|cs[pn])"),
]


def contributions(log):
    """Each device's integrated output noise, the root sum of squares of its own sources where it lists them."""
    totals, whole = {}, None
    for line in log.splitlines():
        if found := re.fullmatch(r"onoise_total(?:_(.+?))? = (\S+)", line.strip()):
            if found[1] is None:
                whole = float(found[2])
            else:
                totals.setdefault(found[1], float(found[2]))
    if whole is None or not totals:
        raise bench.BenchError("the noise run printed no totals")
    devices = {}
    for name, total in totals.items():
        if any(name != other and name.startswith(other + "_") for other in totals):
            continue
        # the kit's compiled models report a device total that is not the sum of its sources
        sources = [value for key, value in totals.items() if key.startswith(name + "_")]
        devices[name] = math.sqrt(sum(value ** 2 for value in sources)) if sources else total
    return whole, devices


def group(name):
    parts = name.split(".")
    if len(parts) > 3 and parts[1] == "xdut" and re.fullmatch(r"xg\w+", parts[2]):
        for label, pattern in CELL_GROUPS:
            if re.fullmatch(pattern, parts[3]):
                return label
        raise bench.BenchError(f"no group for the transconductor device {name}")
    if len(parts) > 2 and parts[1] == "xdut":
        return parts[2].removeprefix("x")
    return "bench"


def figures():
    log = bench.run(bench.top("Pudrix output noise by device", bench.header(), 4, False, LINES), "noise_breakdown")
    whole, devices = contributions(log)
    groups = {}
    for name, value in devices.items():
        groups[group(name)] = groups.get(group(name), 0) + value ** 2
    yield "total_uvrms", whole * 1e6
    yield "sum_uvrms", math.sqrt(sum(groups.values())) * 1e6
    for label, power in sorted(groups.items(), key=lambda item: -item[1]):
        yield f"{label}_uvrms", math.sqrt(power) * 1e6


if __name__ == "__main__":
    bench.main(figures)
