import itertools
import math
import re

import numpy as np

from pudrix import bench, measure, trim
from pudrix.bench import ROOT

CODE = 4
SWEEP = "ac dec 20 100k 1G"
FIT_FREQUENCY = 20e6
TRANSFER_SPAN = 0.25
SUPPLY_NOMINAL = 3.3
CELLS = 6
CELL_LINE = re.compile(r"^(X\S+) (.*) pudrix_gm\s*$")

# the supply sweeps with the inputs apart either way give the supply's modulation of the gain
SUPPLY_DRIVES = {"supply": 0.0, "supply_plus": 0.01, "supply_minus": -0.01}
SUPPLY_ORDER = 4
SUPPLY_BAND = (100e3, 50e6)
SUPPLY_NORMAL = 1e6
COMMON_BAND = (100e3, 20e6)
COUPLINGS = ("supply", "gain", "commonsupply", "inputcommon", "outputcommon", "linesupply")
FIT_ERRORS = (*[f"{name}_error" for name in COUPLINGS], "common_error", "line_error")
LINE_PORT = 10
DUT = "XDUT INP INN OUTP OUTN VCM RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF VDD 0 pudrix_model"

BLOCKS = """\
XBIAS VREF IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP VD VB VCM BIAS1 BIAS2 RAILGATE RAILGATE IE1GATE IE1GATE VDD 0 pudrix_bias
XPINS RANGE TRIM0 TRIM1 TRIM2 PD RANGEON SWITCHON CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP BIAS2 VDD 0 pudrix_pins
VVREF VREF 0 1.2
IIREF 0 IREF 50u
VRANGE RANGE 0 0
VPD PD 0 0
VDD VDD 0 {vdd} ac 0
ECM CM 0 VCM 0 1
"""

# the inputs sit around INCOMMON, which can move both together
DRIVES = """\
VCOMMON INCOMMON CM dc 0 ac 0
VDRIVE DRIVE INCOMMON 0
"""

# inputs swing around VCM and the outputs are held at it
CELL = """\
XDUT{cell} INP{cell} INN{cell} OUTP{cell} OUTN{cell} OUTP{cell} OUTN{cell} VD VB VCM BIAS1 LINE{cell} VDD 0 pudrix_gm
"""
SOURCES = """\
VINP{cell} INP{cell} DRIVE dc 0 ac 0.5
EINN{cell} INN{cell} INCOMMON INP{cell} INCOMMON -1
VOUTP{cell} OUTP{cell} CM dc 0 ac 0
VOUTN{cell} OUTN{cell} CM dc 0 ac 0
VLINE{cell} BIAS2 LINE{cell} dc 0 ac 0
"""


def control(cells):
    """Forward, reverse, common-mode, BIAS2 line, supply and transfer sweeps of every cell at once."""
    def each(template):
        return [template.format(cell=cell) for cell in cells]

    lines = [".control", SWEEP, " ".join(["wrdata forward.txt", *each("i(voutp{cell}) i(voutn{cell}) i(vinp{cell})")])]
    lines += [*each("alter @vinp{cell}[acmag] = 0"), *each("alter @voutp{cell}[acmag] = 0.5"),
              *each("alter @voutn{cell}[acmag] = -0.5"), SWEEP,
              " ".join(["wrdata reverse.txt", *each("i(voutp{cell}) i(voutn{cell})")])]
    lines += [*each("alter @voutp{cell}[acmag] = 1"), *each("alter @voutn{cell}[acmag] = 1"), SWEEP,
              " ".join(["wrdata common.txt", *each("i(voutp{cell}) i(voutn{cell})")])]
    lines += [*each("alter @voutp{cell}[acmag] = 0"), *each("alter @voutn{cell}[acmag] = 0"),
              "alter @vcommon[acmag] = 1", SWEEP, " ".join(["wrdata incommon.txt", *each("i(voutp{cell}) i(voutn{cell})")])]
    lines += ["alter @vcommon[acmag] = 0", *each("alter @vline{cell}[acmag] = 1"), SWEEP,
              " ".join(["wrdata line.txt", *each("i(vline{cell}) v(line{cell})")])]
    lines += [*each("alter @vline{cell}[acmag] = 0"), "alter @vdd[acmag] = 1"]
    for name, drive in SUPPLY_DRIVES.items():
        lines += [f"alter vdrive dc = {drive}", SWEEP,
                  " ".join([f"wrdata {name}.txt", *each("i(voutp{cell}) i(voutn{cell}) i(vline{cell}) v(line{cell})")])]
    lines += [f"dc vdrive {-TRANSFER_SPAN / 2} {TRANSFER_SPAN / 2} {TRANSFER_SPAN / 100}",
              " ".join(["wrdata transfer.txt", *each("i(voutp{cell}) i(voutn{cell})")])]
    return [*lines, ".endc"]


WRAPPER = """\
.subckt pudrix_gm_behavioural{cell} INP INN OUTP OUTN SENSEP SENSEN VD VB VCM BIAS1 BIAS2 VDD VSS
NCELL INP INN OUTP OUTN VCM BIAS2 VDD VSS transconductor{cell}
.ends pudrix_gm_behavioural{cell}
"""


def characterisation_deck(header_text, code, cells=("",)):
    bits = [(code >> bit) & 1 for bit in range(3)]
    return "\n".join([
        "Pudrix transconductor characterised for its behavioural model",
        header_text,
        f".include {bench.environment('NETLIST')}",
        BLOCKS + DRIVES,
        *[(CELL + SOURCES).format(cell=cell) for cell in cells],
        *[f"VTRIM{bit} TRIM{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(bits)],
        *control(cells),
        ".end",
    ])


def characterise(header_text, code):
    """The model's parameters, fitted to one transistor cell on the real bias block."""
    return characterise_cells(header_text, code, [""])[0]


def characterise_cells(header_text, code, cells):
    """The model's parameters of each of several transistor cells, all in one deck on one bias block."""
    return read_cells(characterisation_deck(header_text, code, cells), cells)[0]


def read_cells(deck, cells):
    """The model's parameters of each cell of a characterisation deck, and the deck's log."""
    log = bench.run(deck, "characterisation")
    folder = bench.folder()
    outputs = [name for cell in cells for name in (f"outp{cell}", f"outn{cell}")]
    lines = [name for cell in cells for name in (f"line{cell}", f"linevoltage{cell}")]
    inputs = [name for cell in cells for name in (f"outp{cell}", f"outn{cell}", f"input{cell}")]
    supplies = [name for cell in cells for name in (f"outp{cell}", f"outn{cell}", f"line{cell}", f"linevoltage{cell}")]
    forward = measure.read_wrdata(folder / "forward.txt", inputs)
    sweeps = {name: measure.read_wrdata(folder / f"{name}.txt", outputs)
              for name in ("reverse", "common", "incommon", "transfer")}
    sweeps["line"] = measure.read_wrdata(folder / "line.txt", lines)
    sweeps |= {name: measure.read_wrdata(folder / f"{name}.txt", supplies) for name in SUPPLY_DRIVES}
    return [fit(forward, sweeps, cell) for cell in cells], log


def fit(forward, sweeps, cell):
    def differential(data):
        return data[f"outp{cell}"] - data[f"outn{cell}"]

    # the sources' currents flow from their positive node, so the cell's own currents take a minus sign
    transadmittance = differential(forward) / 2
    gm = measure.transconductance(forward["scale"], transadmittance)
    gin, cin = measure.admittance(forward["scale"], -2 * forward[f"input{cell}"], FIT_FREQUENCY)
    reverse, transfer = sweeps["reverse"], sweeps["transfer"]
    go, cout = measure.admittance(reverse["scale"], -differential(reverse), FIT_FREQUENCY)
    _, a3 = measure.cubic_term(2 * transfer["scale"], differential(transfer) / 2)
    parameters = {"gm": gm, "go": go, "gin": gin, "cin": cin, "cout": cout,
                  "fp": measure.excess_phase_pole(forward["scale"], transadmittance, FIT_FREQUENCY), "a3": a3,
                  "ioffset": measure.offset(2 * transfer["scale"], differential(transfer) / 2)}

    # supply coupling at zero input, the gain's modulation from the sweeps on either side of it, and the common modes
    supply = {name: differential(sweeps[name]) / 2 for name in SUPPLY_DRIVES}
    frequency = sweeps["supply"]["scale"]
    apart = 2 * (SUPPLY_DRIVES["supply_plus"] - SUPPLY_DRIVES["supply_minus"])
    modulation = (supply["supply_plus"] - supply["supply_minus"]) / (gm * apart)
    pushed = (sweeps["supply"][f"outp{cell}"] + sweeps["supply"][f"outn{cell}"]) / 2
    line = sweeps["line"][f"line{cell}"] / sweeps["line"][f"linevoltage{cell}"]
    drawn = sweeps["supply"][f"line{cell}"] - line * sweeps["supply"][f"linevoltage{cell}"]
    responses = {"supply": supply["supply"], "gain": modulation, "commonsupply": pushed,
                 "inputcommon": differential(sweeps["incommon"]) / 2, "outputcommon": differential(sweeps["common"]) / 2,
                 "linesupply": drawn}
    for name, response in responses.items():
        numerator, denominator = measure.rational_fit(frequency, response, SUPPLY_ORDER, *SUPPLY_BAND, SUPPLY_NORMAL)
        parameters |= {f"{name}numerator{power}": value for power, value in enumerate(numerator)}
        parameters |= {f"{name}denominator{power}": value for power, value in enumerate(denominator) if power}
        parameters[f"{name}_error"] = measure.rational_error(frequency, response, numerator, denominator, *SUPPLY_BAND,
                                                             SUPPLY_NORMAL)

    # the cell's own common-mode admittance, without the output capacitance that the model adds to it
    common = sweeps["common"]
    loop = -(common[f"outp{cell}"] + common[f"outn{cell}"]) / 2 - 2j * math.pi * common["scale"] * cout
    (gcm, ccm), (_, tcm) = measure.rational_fit(common["scale"], loop, 1, *COMMON_BAND, SUPPLY_NORMAL)
    if min(gcm, ccm) < 0:
        raise measure.MeasureError(f"the common-mode admittance ({gcm:.3g} + s {ccm:.3g}) / (1 + s {tcm:.3g}) "
                                   "is not passive")
    omega = 2 * math.pi * SUPPLY_NORMAL
    parameters |= {"gcm": gcm, "ccm": ccm / omega, "tcm": tcm / omega,
                   "common_error": measure.rational_error(common["scale"], loop, [gcm, ccm], [1, tcm], *COMMON_BAND,
                                                          SUPPLY_NORMAL)}

    # the BIAS2 line sees gates only, so the fit's constant term is dropped to keep its DC current at zero
    (_, cline), (_, tline) = measure.rational_fit(frequency, line, 1, *SUPPLY_BAND, SUPPLY_NORMAL)
    if cline < 0:
        raise measure.MeasureError(f"the BIAS2 line's admittance s {cline:.3g} / (1 + s {tline:.3g}) is not passive")
    parameters |= {"cline": cline / omega, "tline": tline / omega,
                   "line_error": measure.rational_error(frequency, line, [0, cline], [1, tline], *SUPPLY_BAND,
                                                        SUPPLY_NORMAL)}
    return parameters


def supply_response(parameters, name, frequency):
    """A cell's supply coupling (name supply, in siemens) or gain modulation (name gain, per volt) at a frequency."""
    numerator = [parameters[f"{name}numerator{power}"] for power in range(SUPPLY_ORDER + 1)]
    denominator = [1.0, *[parameters[f"{name}denominator{power}"] for power in range(1, SUPPLY_ORDER + 1)]]
    return measure.rational_response([frequency], numerator, denominator, SUPPLY_NORMAL)[0]


def without_supply(parameters, terms=("supply", "gain", "commonsupply", "linesupply")):
    """A cell's parameters with some or all of its supply terms at zero."""
    return parameters | {f"{name}numerator{power}": 0.0 for name in terms for power in range(SUPPLY_ORDER + 1)}


def transconductors_last(text):
    """The filter's top level with its transconductors after its other blocks.

    The kit draws mismatch in the order of the expanded netlist. With the transconductors last, a filter
    whose transconductors are models draws for its other blocks what the transistor filter draws for them."""
    lines = text.splitlines()
    cells = [line for line in lines if CELL_LINE.match(line)]
    others = [line for line in lines if not CELL_LINE.match(line)]
    instances = [index for index, line in enumerate(others) if line.startswith("X")]
    if len(cells) != CELLS or not instances:
        raise bench.BenchError(f"the filter's top level has {len(cells)} transconductors and {len(instances)} other "
                               "blocks")
    end = instances[-1] + 1
    return "\n".join([*others[:end], *cells, *others[end:]]) + "\n"


def opened_top(text):
    """The top level, transconductors last, as pudrix_open with each transconductor's inputs, outputs and BIAS2 on
    ports of its own, and the ladder's nodes and the BIAS2 line on ports. Returns it with the ladder's nodes and the
    other ports that it adds."""
    head = re.search(r"(?m)^\.subckt pudrix (.*)$", text)
    if not head:
        raise bench.BenchError("the filter's top level has no subcircuit pudrix")
    ports = head[1].split()
    ladder, added, lines = [], [], []
    for line in transconductors_last(text).splitlines():
        if found := CELL_LINE.match(line):
            nodes = found[2].split()
            ladder += [node for node in nodes[:4] if node not in ports + ladder]
            shared = nodes[LINE_PORT]
            cell = len(added) // 5 + 1
            added += [f"INP{cell}", f"INN{cell}", f"OUTP{cell}", f"OUTN{cell}", f"LINE{cell}"]
            nodes[:6] = [*added[-5:-1], *added[-3:-1]]
            nodes[LINE_PORT] = added[-1]
            line = " ".join([found[1], *nodes, "pudrix_gm"])
        lines.append(line)
    text, heads = re.subn(r"(?m)^\.subckt pudrix (.*)$",
                          lambda head: " ".join([".subckt pudrix_open", head[1], *ladder, shared, *added]),
                          "\n".join(lines) + "\n")
    text, ends = re.subn(r"(?m)^\.ends pudrix\s*$", ".ends pudrix_open", text)
    if (heads, ends) != (1, 1):
        raise bench.BenchError(f"the filter's top level has {heads} subcircuit lines and {ends} ends")
    return text, ladder, [shared, *added]


def model_card(parameters, supply=SUPPLY_NOMINAL, cell=""):
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items() if name not in FIT_ERRORS)
    return f".model transconductor{cell} pudrix_gm_model {values} fnormal={SUPPLY_NORMAL:.6g} vddnominal={supply:.6g}"


def model_filter(parameters, supply=SUPPLY_NOMINAL):
    """The filter's own top level with each transconductor replaced by the model.

    A list of parameters gives each transconductor its own card, in the order of the top level."""
    text = transconductors_last((ROOT / "circuits/pudrix.spice").read_text())
    text, cells = re.subn(r"(?m)^(X\S+ .*) pudrix_gm\s*$", r"\1 pudrix_gm_behavioural", text)
    text, ends = re.subn(r"(?m)^(\.subckt|\.ends) pudrix\b", r"\1 pudrix_model", text)
    if cells != CELLS or ends != 2:
        raise bench.BenchError(f"the filter's top level has {cells} transconductors and {ends} subcircuit lines")
    if isinstance(parameters, dict):
        return "\n".join([text, WRAPPER.format(cell=""), model_card(parameters, supply)])
    if len(parameters) != CELLS:
        raise bench.BenchError(f"{len(parameters)} cards for the filter's {CELLS} transconductors")
    number = itertools.count(1)
    text = re.sub(r"(?m) pudrix_gm_behavioural$", lambda _: f" pudrix_gm_behavioural{next(number)}", text)
    cards = [model_card(cell, supply, index) for index, cell in enumerate(parameters, 1)]
    return "\n".join([text, *[WRAPPER.format(cell=index) for index in range(1, CELLS + 1)], *cards])


def model_response(header_text, parameters, code, range_high, supply=SUPPLY_NOMINAL):
    label = "10" if range_high else "20"
    name = f"model_code{code}_{label}"
    path = bench.folder() / "pudrix_model.spice"
    path.write_text(model_filter(parameters, supply))
    lines = [f".include {path}", *[line.format(file=f"{name}.txt") for line in trim.AC]]
    bench.run(bench.top(f"Pudrix behavioural model AC {name}", header_text, code, range_high, lines, DUT), name)
    data = measure.read_wrdata(bench.folder() / f"{name}.txt", ["v"])
    return data["scale"], data["v"]


def figures():
    corner = bench.header()
    parameters = characterise(corner, CODE)
    scales = {"gm": ("gm_us", 1e6), "go": ("go_us", 1e6), "gin": ("gin_us", 1e6), "cin": ("cin_ff", 1e15),
              "cout": ("cout_ff", 1e15), "fp": ("fp_mhz", 1e-6), "a3": ("a3_per_v2", 1),
              "ioffset": ("ioffset_na", 1e9), "supplynumerator0": ("gsupply_ns", 1e9)}
    for key, (name, scale) in scales.items():
        yield f"model_{name}", parameters[key] * scale
    yield "model_fit_pct", 100 * max(parameters[name] for name in FIT_ERRORS)

    errors = {}
    for range_high, label in ((True, "10"), (False, "20")):
        transistors = trim.cutoff(corner, CODE, range_high, "transistor")
        model = measure.cutoff(*model_response(corner, parameters, CODE, range_high))
        yield f"transistor_f3db_{label}_mhz", transistors / 1e6
        yield f"model_f3db_{label}_mhz", model / 1e6
        errors[label] = abs(model / transistors - 1) * 100
    yield "f3db_error_pct", measure.worst(errors, lower_is_worse=False)[1]


if __name__ == "__main__":
    bench.main(figures)
