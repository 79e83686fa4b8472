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
DUT = "XDUT INP INN OUTP OUTN VCM RANGE TRIM0 TRIM1 TRIM2 VREF IREF VDD 0 pudrix_model"

BLOCKS = """\
XDUT INP INN OUTP OUTN OUTP OUTN VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XBIAS VREF IREF TRIMQ0 TRIMQ1 TRIMQ2 TRIMB0 TRIMB1 TRIMB2 VD VB VCM BIAS1 BIAS2 RAILGATE RAILGATE IE1GATE IE1GATE VDD 0 pudrix_bias
XPINS RANGE TRIM0 TRIM1 TRIM2 RANGEON SWITCHON TRIMQ0 TRIMQ1 TRIMQ2 TRIMB0 TRIMB1 TRIMB2 BIAS2 VDD 0 pudrix_pins
VVREF VREF 0 1.2
IIREF 0 IREF 50u
VRANGE RANGE 0 0
VDD VDD 0 {vdd} ac 0

* inputs swing around VCM and the outputs are held at it
ECM CM 0 VCM 0 1
VINP INP CM dc 0 ac 0.5
EINN INN CM INP CM -1
VOUTP OUTP CM dc 0 ac 0
VOUTN OUTN CM dc 0 ac 0
"""

CONTROL = f"""\
.control
{SWEEP}
wrdata forward.txt i(voutp) i(voutn) i(vinp)
alter @vinp[acmag] = 0
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = -0.5
{SWEEP}
wrdata reverse.txt i(voutp) i(voutn)
alter @voutp[acmag] = 0
alter @voutn[acmag] = 0
alter @vdd[acmag] = 1
{SWEEP}
wrdata supply.txt i(voutp) i(voutn)
dc vinp {-TRANSFER_SPAN / 2} {TRANSFER_SPAN / 2} {TRANSFER_SPAN / 100}
wrdata transfer.txt i(voutp) i(voutn)
.endc
"""

WRAPPER = """\
.subckt pudrix_gm_behavioural INP INN OUTP OUTN SENSEP SENSEN VD VB VCM BIAS1 BIAS2 VDD VSS
NCELL INP INN OUTP OUTN VCM VDD VSS transconductor
.ends pudrix_gm_behavioural
"""


def characterisation_deck(header_text, code):
    bits = [(code >> bit) & 1 for bit in range(3)]
    return "\n".join([
        "Pudrix transconductor characterised for its behavioural model",
        header_text,
        f".include {bench.environment('NETLIST')}",
        BLOCKS,
        *[f"VTRIM{bit} TRIM{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(bits)],
        CONTROL,
        ".end",
    ])


def characterise(header_text, code):
    """The model's parameters, fitted to one transistor cell on the real bias block."""
    bench.run(characterisation_deck(header_text, code), "characterisation")
    folder = bench.folder()
    forward = measure.read_wrdata(folder / "forward.txt", ["outp", "outn", "input"])
    reverse = measure.read_wrdata(folder / "reverse.txt", ["outp", "outn"])
    supply = measure.read_wrdata(folder / "supply.txt", ["outp", "outn"])
    transfer = measure.read_wrdata(folder / "transfer.txt", ["outp", "outn"])

    # the sources' currents flow from their positive node, so the cell's own currents take a minus sign
    transadmittance = (forward["outp"] - forward["outn"]) / 2
    gin, cin = measure.admittance(forward["scale"], -2 * forward["input"], FIT_FREQUENCY)
    go, cout = measure.admittance(reverse["scale"], -(reverse["outp"] - reverse["outn"]), FIT_FREQUENCY)
    _, a3 = measure.cubic_term(2 * transfer["scale"], (transfer["outp"] - transfer["outn"]) / 2)
    return {
        "gm": measure.transconductance(forward["scale"], transadmittance),
        "go": go,
        "gin": gin,
        "cin": cin,
        "cout": cout,
        "fp": measure.excess_phase_pole(forward["scale"], transadmittance, FIT_FREQUENCY),
        "a3": a3,
        "gsupply": measure.transconductance(supply["scale"], (supply["outp"] - supply["outn"]) / 2, signed=True),
    }


def model_card(parameters, supply=SUPPLY_NOMINAL):
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model transconductor pudrix_gm_model {values} vddnominal={supply:.6g}"


def model_filter(parameters, supply=SUPPLY_NOMINAL):
    """The filter's own top level with each transconductor replaced by the model."""
    text = (ROOT / "circuits/pudrix.spice").read_text()
    text, cells = re.subn(r"(?m)^(X\S+ .*) pudrix_gm\s*$", r"\1 pudrix_gm_behavioural", text)
    text, ends = re.subn(r"(?m)^(\.subckt|\.ends) pudrix\b", r"\1 pudrix_model", text)
    if cells != CELLS or ends != 2:
        raise bench.BenchError(f"the filter's top level has {cells} transconductors and {ends} subcircuit lines")
    return "\n".join([text, WRAPPER, model_card(parameters, supply)])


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
