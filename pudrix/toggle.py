from pudrix import bench, measure, thd

EDGES = (2e-6, 8e-6)
STOP = 12e-6
TOLERANCE = 20e-3
NODES = ("v1", "v2", "v3")


def toggle_deck(header_text, tail):
    sources = [
        "VSP SP CM sin(0 0.1 1e6)",
        "VSN SN CM sin(0 -0.1 1e6)",
        f"VRANGE RANGEDRIVE 0 pwl(0 0 {EDGES[0]} 0 {EDGES[0] + 5e-9} {{vdd}} {EDGES[1]} {{vdd}} {EDGES[1] + 5e-9} 0)",
    ]
    saved = " ".join(f"v(xdut.{node}p)+v(xdut.{node}n)" for node in NODES)
    control = [".control", f"tran 2n {STOP} 0 2n", f"wrdata toggle.txt {saved}", *tail, ".endc"]
    return bench.top("Pudrix RANGE switched both ways under a tone", header_text, 4, None, sources + control)


def figures():
    corner = bench.header()
    deck = toggle_deck(corner, thd.vce_lines(toggle_deck(corner, [])))
    log = bench.run(deck, "toggle")
    data = measure.read_wrdata(bench.folder() / "toggle.txt", list(NODES))
    time = data["scale"]
    settle = []
    for start, stop in zip(EDGES, (*EDGES[1:], STOP)):
        window = (time >= start) & (time < stop)
        for node in NODES:
            settle.append(measure.settling_time(time[window], data[node][window] / 2, start, TOLERANCE))
    yield "settle_us", max(settle) * 1e6
    largest, lowest, _ = thd.vce_range(log)
    yield "vce_max_v", largest
    yield "vce_min_v", lowest


if __name__ == "__main__":
    bench.main(figures)
