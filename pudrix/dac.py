import numpy as np

from pudrix import bench, kit, measure

CODES = 64
BITS = 6
STEP_PCT = 0.481
TOLERANCE = 1e-3
MIDDLE = 31
EDGES = (1e-6, 4e-6)
STOP = 7e-6

# The DAC's own block on its lines. BIAS1 carries the tail units of six cells, one of them
# measured into a source at the tail's level, and BIAS2 the sink units that the other blocks hang on it.
LOAD = """\
XBIAS VREF IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP VD VB VCM BIAS1 BIAS2 RAILGATE RAILGATE IE1GATE IE1GATE VDD 0 pudrix_bias
VVREF VREF 0 1.2
IIREF 0 IREF 50u
VDD VDD 0 {vdd}
VPOWERDOWN POWERDOWN 0 0
VPOWERUP POWERUP 0 {vdd}
VTAIL TAIL 0 {vdd-2}
VOTHERS OTHERS 0 {vdd-2}
"""
UNIT = "XM{name} {drain} {gate} S{name} 0 sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u\nXR{name} S{name} 0 0 rppd w=2u l=14u\n"


def load():
    units = [UNIT.format(name=f"TAIL{index}", drain="TAIL" if index < 4 else "OTHERS", gate="BIAS1") for index in range(24)]
    units += [UNIT.format(name=f"SINK{index}", drain="OTHERS", gate="BIAS2") for index in range(38)]
    return LOAD + "".join(units)


def code_sources(source):
    """Each code line and its complement through 1 kohm, from the source of a bit or its complement."""
    lines = []
    for bit in range(BITS):
        for line, inverted in ((f"CODE{bit}", False), (f"CODEB{bit}", True)):
            lines += [f"V{line} DRIVE{line} 0 {source(bit, inverted)}", f"R{line} DRIVE{line} {line} 1k"]
    return lines


def static_source(bit, inverted):
    level = f"(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))"
    return f"{{vdd*(1-{level})}}" if inverted else f"{{vdd*{level}}}"


def step_source(bit, inverted):
    """A pwl from code 31 to 32 at the first edge and back at the second, with 1 ns edges."""
    before, after = ((MIDDLE >> bit) & 1) ^ inverted, (((MIDDLE + 1) >> bit) & 1) ^ inverted
    points = [(0, before), (EDGES[0], before), (EDGES[0] + 1e-9, after), (EDGES[1], after), (EDGES[1] + 1e-9, before)]
    return "pwl(" + " ".join(f"{time:.6g} {{{level}*vdd}}" for time, level in points) + ")"


def deck(title, header_text, sources, control):
    return "\n".join([title, header_text, f".include {bench.environment('NETLIST')}", load(), *sources,
                      ".control", *control, ".endc", ".end"])


def currents(header_text):
    """IE1 of one cell's tail at every code, from one operating point each."""
    control = []
    for code in range(CODES):
        control += [f"alterparam code = {code}", "reset", "op", "let sink = -i(vtail)", f"echo ie1 {code} $&sink"]
    sources = [".param code=0", *code_sources(static_source)]
    log = bench.run(deck("Pudrix tuning DAC, every code", header_text, sources, control), "codes")
    rows = kit.values(log, "ie1")
    if [int(row[0]) for row in rows] != list(range(CODES)):
        raise bench.BenchError("the run did not print IE1 once for each code in order")
    return np.array([row[1] for row in rows])


def settling(header_text):
    """Time for IE1 to come within TOLERANCE of its final value after each one-code step."""
    sources = code_sources(step_source)
    control = ["save i(vtail)", f"tran 2n {STOP} 0 2n", "wrdata step.txt -i(vtail)"]
    bench.run(deck("Pudrix tuning DAC, one-code steps", header_text, sources, control), "step")
    data = measure.read_wrdata(bench.folder() / "step.txt", ["current"])
    time, current = data["scale"], data["current"]
    times = []
    for start, stop in zip(EDGES, (*EDGES[1:], STOP)):
        window = (time >= start) & (time <= stop)
        final = current[window][-1]
        times.append(measure.settling_time(time[window], current[window], start, TOLERANCE * final))
    return times


def figures():
    corner = bench.header()
    ie1 = currents(corner)
    steps = measure.dac_steps_pct(ie1)
    yield "step_error_pct", measure.step_error_pct(steps, STEP_PCT)
    yield "nonmonotonic", measure.backward_steps(steps)
    yield "span", ie1[0] / ie1[-1]
    yield "ie1_code0_ua", ie1[0] * 1e6
    yield "ie1_code63_ua", ie1[-1] * 1e6
    up, down = settling(corner)
    yield "settle_up_us", up * 1e6
    yield "settle_down_us", down * 1e6


if __name__ == "__main__":
    bench.main(figures)
