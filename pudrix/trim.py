from pudrix import bench, measure

TARGETS = {False: 20e6, True: 10e6}
AC = ["VSP SP CM dc 0 ac 0.5", "VSN SN CM dc 0 ac -0.5", ".control", "ac dec 50 1 200Meg",
      "wrdata {file} v(outp,outn)", ".endc"]
NOISE = ["VSP SP CM dc 0 ac 1", "VSN SN CM dc 0", ".control", "noise v(outp,outn) VSP dec 50 10k 40Meg",
         "setplot noise1", "wrdata noise_density.txt onoise_spectrum",
         "setplot noise2", "echo noise_total $&onoise_total", ".endc"]


def response(header_text, code, range_high, tag, runs=None):
    """The differential response at a code and range, read back from runs where the same deck has
    run already."""
    runs = {} if runs is None else runs
    key = (header_text, code, range_high)
    if key not in runs:
        name = f"ac_{tag}_code{code}_{'10' if range_high else '20'}"
        lines = [line.format(file=f"{name}.txt") for line in AC]
        bench.run(bench.top(f"Pudrix AC {name}", header_text, code, range_high, lines), name)
        data = measure.read_wrdata(bench.folder() / f"{name}.txt", ["v"])
        runs[key] = data["scale"], data["v"]
    return runs[key]


def cutoff(header_text, code, range_high, tag, runs=None):
    return measure.cutoff(*response(header_text, code, range_high, tag, runs))


def search(header_text, runs=None):
    """The code for this part, chosen at the trim point, with the cutoffs that chose it."""
    measured = {(4, False): cutoff(header_text, 4, False, "trim", runs)}
    guess = measure.predict_code(measured[4, False], TARGETS[False])
    candidates = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 7]
    errors = {}
    for code in candidates:
        for range_high in (False, True):
            if (code, range_high) not in measured:
                measured[code, range_high] = cutoff(header_text, code, range_high, "trim", runs)
        errors[code] = [measured[code, high] / TARGETS[high] - 1 for high in (False, True)]
    return measure.choose_code(errors), measured


def noise(header_text, code):
    log = bench.run(bench.top("Pudrix output noise", header_text, code, False, NOISE), f"noise_code{code}")
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "noise_total":
            return float(words[1])
    raise bench.BenchError("the noise run printed no total")


def figures():
    # at typical the trim point is the corner, so the search's decks serve the corner's figures
    runs = {}
    code, _ = search(bench.header(at_trim_point=True), runs)
    corner = bench.header()
    yield "code", code
    for range_high, label in ((True, "10"), (False, "20")):
        frequency, gain = response(corner, code, range_high, "corner", runs)
        f3db = measure.cutoff(frequency, gain)
        yield f"f3db_{label}_mhz", f3db / 1e6
        yield f"gd_dev_{label}_pct", measure.group_delay_deviation_pct(frequency, gain, f3db)
        yield f"f3db_{label}_untrimmed_mhz", cutoff(corner, 4, range_high, "corner", runs) / 1e6
    yield "noise_uvrms", noise(corner, code) * 1e6


if __name__ == "__main__":
    bench.main(figures)
