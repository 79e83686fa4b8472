import argparse

from pudrix import bench, measure, netlist, trim

FREQUENCY = 4e6
PERIODS = 4


def vce_lines(deck_text):
    """Control lines that echo the largest collector-emitter voltage of every HBT in the deck."""
    texts = [deck_text, *netlist.read(bench.ROOT / "circuits/pudrix.spice", bench.environment("NETLIST"))]
    lines = []
    for index, (path, expression) in enumerate(netlist.collector_emitter(texts)):
        lines += [f"let vce{index} = vecmax({expression})", f"echo vce {path} $&vce{index}"]
    return lines


def largest_vce(log):
    values = [float(line.split()[2]) for line in log.splitlines() if line.startswith("vce ")]
    if not values:
        raise bench.BenchError("the run printed no collector-emitter voltage")
    return max(values)


def tone_deck(header_text, code, amplitude, offset, tail):
    sources = [f"VSP SP CM sin({offset} {amplitude / 2} {FREQUENCY})", f"VSN SN CM sin({offset} {-amplitude / 2} {FREQUENCY})"]
    stop = (PERIODS + 2) / FREQUENCY
    control = [".control", f"tran 0.5n {stop} 0 0.5n", "wrdata thd.txt v(outp,outn)", *tail, ".endc"]
    return bench.top("Pudrix THD at 4 MHz, 20 MHz range", header_text, code, False, sources + control)


def figures(offset):
    code, _ = trim.search(bench.header(at_trim_point=True))
    yield "code", code
    corner = bench.header()
    deck = tone_deck(corner, code, 0.2, offset, [])
    deck = tone_deck(corner, code, 0.2, offset, vce_lines(deck))
    log = bench.run(deck, "thd")
    data = measure.read_wrdata(bench.folder() / "thd.txt", ["output"])
    yield "thd_dbc", measure.thd_dbc(data["scale"], data["output"], FREQUENCY, 5, PERIODS)
    yield "vce_max_v", largest_vce(log)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="THD of a full-scale 4 MHz tone with the trimmed code")
    parser.add_argument("--offset", type=float, default=0.0, help="input common mode above VCM, in volts")
    arguments = parser.parse_args()
    bench.main(lambda: figures(arguments.offset))
