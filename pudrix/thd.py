import argparse

from pudrix import bench, measure, netlist, trim

FREQUENCY = 4e6
PERIODS = 4


def vce_lines(deck_text):
    """Control lines that echo the largest, the smallest and the first collector-emitter voltage of every
    HBT in the deck, the first being the operating point from which the transient starts."""
    texts = [deck_text, *netlist.read(bench.ROOT / "circuits/pudrix.spice", bench.environment("NETLIST"))]
    lines = []
    for index, (path, expression) in enumerate(netlist.collector_emitter(texts)):
        lines += [f"let vce{index} = {expression}", f"let most{index} = vecmax(vce{index})",
                  f"let least{index} = vecmin(vce{index})", f"let first{index} = vce{index}[0]",
                  f"echo vce {path} $&most{index} $&least{index} $&first{index}"]
    return lines


def vce_range(log):
    """The largest and the smallest collector-emitter voltage over every HBT, and the smallest at the
    operating point, naming the devices that set the two smallest."""
    rows = [line.split() for line in log.splitlines() if line.startswith("vce ")]
    if not rows:
        raise bench.BenchError("the run printed no collector-emitter voltage")
    try:
        if any(len(row) != 5 for row in rows):
            raise ValueError
        largest = max(float(row[2]) for row in rows)
        lowest = min(rows, key=lambda row: float(row[3]))
        start = min(rows, key=lambda row: float(row[4]))
    except ValueError:
        raise bench.BenchError("a collector-emitter line could not be read") from None
    print(f"lowest collector-emitter voltage: {lowest[1]}")
    print(f"lowest collector-emitter voltage at the operating point: {start[1]}")
    return largest, float(lowest[3]), float(start[4])


def tone_deck(header_text, code, amplitude, offset, tail, dut=bench.DUT):
    sources = [f"VSP SP CM sin({offset} {amplitude / 2} {FREQUENCY})", f"VSN SN CM sin({offset} {-amplitude / 2} {FREQUENCY})"]
    stop = (PERIODS + 2) / FREQUENCY
    control = [".control", f"tran 0.5n {stop} 0 0.5n", "wrdata thd.txt v(outp,outn)", *tail, ".endc"]
    return bench.top("Pudrix THD at 4 MHz, 20 MHz range", header_text, code, False, sources + control, dut)


def figures(offset):
    code, _ = trim.search(bench.header(at_trim_point=True))
    yield "code", code
    corner = bench.header()
    deck = tone_deck(corner, code, 0.2, offset, [])
    deck = tone_deck(corner, code, 0.2, offset, vce_lines(deck))
    log = bench.run(deck, "thd")
    data = measure.read_wrdata(bench.folder() / "thd.txt", ["output"])
    yield "thd_dbc", measure.thd_dbc(data["scale"], data["output"], FREQUENCY, 5, PERIODS)
    largest, lowest, start = vce_range(log)
    yield "vce_max_v", largest
    yield "vce_min_v", lowest
    yield "vce_dc_min_v", start


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="THD of a full-scale 4 MHz tone with the trimmed code")
    parser.add_argument("--offset", type=float, default=0.0, help="input common mode above VCM, in volts")
    arguments = parser.parse_args()
    bench.main(lambda: figures(arguments.offset))
