import itertools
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
VDRIVE DRIVE CM 0
"""

# inputs swing around VCM and the outputs are held at it
CELL = """\
XDUT{cell} INP{cell} INN{cell} OUTP{cell} OUTN{cell} OUTP{cell} OUTN{cell} VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
VINP{cell} INP{cell} DRIVE dc 0 ac 0.5
EINN{cell} INN{cell} CM INP{cell} CM -1
VOUTP{cell} OUTP{cell} CM dc 0 ac 0
VOUTN{cell} OUTN{cell} CM dc 0 ac 0
"""


def control(cells):
    """Forward, reverse, supply and transfer sweeps of every cell at once."""
    def each(template):
        return [template.format(cell=cell) for cell in cells]

    lines = [".control", SWEEP, " ".join(["wrdata forward.txt", *each("i(voutp{cell}) i(voutn{cell}) i(vinp{cell})")])]
    lines += [*each("alter @vinp{cell}[acmag] = 0"), *each("alter @voutp{cell}[acmag] = 0.5"),
              *each("alter @voutn{cell}[acmag] = -0.5"), SWEEP,
              " ".join(["wrdata reverse.txt", *each("i(voutp{cell}) i(voutn{cell})")])]
    lines += [*each("alter @voutp{cell}[acmag] = 0"), *each("alter @voutn{cell}[acmag] = 0"), "alter @vdd[acmag] = 1",
              SWEEP, " ".join(["wrdata supply.txt", *each("i(voutp{cell}) i(voutn{cell})")])]
    lines += [f"dc vdrive {-TRANSFER_SPAN / 2} {TRANSFER_SPAN / 2} {TRANSFER_SPAN / 100}",
              " ".join(["wrdata transfer.txt", *each("i(voutp{cell}) i(voutn{cell})")])]
    return [*lines, ".endc"]


WRAPPER = """\
.subckt pudrix_gm_behavioural{cell} INP INN OUTP OUTN SENSEP SENSEN VD VB VCM BIAS1 BIAS2 VDD VSS
NCELL INP INN OUTP OUTN VCM VDD VSS transconductor{cell}
.ends pudrix_gm_behavioural{cell}
"""


def characterisation_deck(header_text, code, cells=("",)):
    bits = [(code >> bit) & 1 for bit in range(3)]
    return "\n".join([
        "Pudrix transconductor characterised for its behavioural model",
        header_text,
        f".include {bench.environment('NETLIST')}",
        BLOCKS,
        *[CELL.format(cell=cell) for cell in cells],
        *[f"VTRIM{bit} TRIM{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(bits)],
        *control(cells),
        ".end",
    ])


def characterise(header_text, code):
    """The model's parameters, fitted to one transistor cell on the real bias block."""
    return characterise_cells(header_text, code, [""])[0]


def characterise_cells(header_text, code, cells):
    """The model's parameters of each of several transistor cells, all in one deck on one bias block."""
    bench.run(characterisation_deck(header_text, code, cells), "characterisation")
    folder = bench.folder()
    outputs = [name for cell in cells for name in (f"outp{cell}", f"outn{cell}")]
    inputs = [name for cell in cells for name in (f"outp{cell}", f"outn{cell}", f"input{cell}")]
    forward = measure.read_wrdata(folder / "forward.txt", inputs)
    reverse, supply, transfer = [measure.read_wrdata(folder / f"{name}.txt", outputs)
                                 for name in ("reverse", "supply", "transfer")]
    return [fit(forward, reverse, supply, transfer, cell) for cell in cells]


def fit(forward, reverse, supply, transfer, cell):
    def differential(data):
        return data[f"outp{cell}"] - data[f"outn{cell}"]

    # the sources' currents flow from their positive node, so the cell's own currents take a minus sign
    transadmittance = differential(forward) / 2
    gin, cin = measure.admittance(forward["scale"], -2 * forward[f"input{cell}"], FIT_FREQUENCY)
    go, cout = measure.admittance(reverse["scale"], -differential(reverse), FIT_FREQUENCY)
    _, a3 = measure.cubic_term(2 * transfer["scale"], differential(transfer) / 2)
    return {
        "gm": measure.transconductance(forward["scale"], transadmittance),
        "go": go,
        "gin": gin,
        "cin": cin,
        "cout": cout,
        "fp": measure.excess_phase_pole(forward["scale"], transadmittance, FIT_FREQUENCY),
        "a3": a3,
        "gsupply": measure.transconductance(supply["scale"], differential(supply) / 2, signed=True),
    }


def model_card(parameters, supply=SUPPLY_NOMINAL, cell=""):
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model transconductor{cell} pudrix_gm_model {values} vddnominal={supply:.6g}"


def model_filter(parameters, supply=SUPPLY_NOMINAL):
    """The filter's own top level with each transconductor replaced by the model.

    A list of parameters gives each transconductor its own card, in the order of the top level."""
    text = (ROOT / "circuits/pudrix.spice").read_text()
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
              "cout": ("cout_ff", 1e15), "fp": ("fp_mhz", 1e-6), "a3": ("a3_per_v2", 1), "gsupply": ("gsupply_ns", 1e9)}
    for key, (name, scale) in scales.items():
        yield f"model_{name}", parameters[key] * scale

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
