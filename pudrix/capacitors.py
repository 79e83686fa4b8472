import argparse
import math
import re
from pathlib import Path

from pudrix import kit, measure

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("pudrix_gm", "pudrix_caps", "pudrix_bias", "pudrix_buffer", "pudrix_pins")
LADDER = (1.4631, 0.8427, 0.2926)
TARGET = 20e6

STATIC = """
.param range=0
VDD VDD 0 {vdd}
VRANGE RANGEDRIVE 0 {vdd*range}
VPD PDDRIVE 0 0
VTRIM0 TRIMDRIVE0 0 0
VTRIM1 TRIMDRIVE1 0 0
VTRIM2 TRIMDRIVE2 0 {vdd}
"""

CELL = """
VDD VDD 0 {vdd}
VD VD 0 {vdd-0.4}
VB VB 0 {vdd-0.7}
VCM VCM 0 {vdd-0.9}
IBIAS1 VDD BIAS1 {current}
XMBIAS1 BIAS1 BIAS1 SOURCE1 0 sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRBIAS1 SOURCE1 0 0 rppd w=2u l=14u
IBIAS2 VDD BIAS2 100u
XMBIAS2 BIAS2 BIAS2 SOURCE2 0 sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRBIAS2 SOURCE2 0 0 rppd w=2u l=14u
VINP INP VCM dc 0 ac 0.5
VINN INN VCM dc 0 ac -0.5
VOUTP OUTP VCM 0
VOUTN OUTN VCM 0
X1 INP INN OUTP OUTN OUTP OUTN VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
.control
ac lin 1 1e6 1e6
let gm = mag(i(voutp))
echo gm $&gm
.endc
"""

NODES = STATIC + """
XGIN CM CM V1P V1N V1P V1N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG21 CM CM V1P V1N V1P V1N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG12 CM CM V2P V2N V2P V2N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG32 CM CM V2P V2N V2P V2N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG23 CM CM V3P V3N V3P V3N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XGT3 CM CM V3P V3N V3P V3N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XCAPS V1P V1N V2P V2N V3P V3N RANGEON SWITCHON BIAS2 VDD 0 pudrix_caps
XBUFFER V3P V3N OUTP OUTN BIAS2 POWERUP VDD 0 pudrix_buffer
XBIAS VREF IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP VD VB VCM BIAS1 BIAS2 RAILGATE RAILGATE IE1GATE IE1GATE VDD 0 pudrix_bias
XPINS RANGE TRIM0 TRIM1 TRIM2 PD RANGEON SWITCHON CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP BIAS2 VDD 0 pudrix_pins
VSP SP CM 0
VSN SN CM 0
I1P 0 V1P dc 0 ac 0.5
I1N 0 V1N dc 0 ac -0.5
I2P 0 V2P dc 0 ac 0.5
I2N 0 V2N dc 0 ac -0.5
I3P 0 V3P dc 0 ac 0.5
I3N 0 V3N dc 0 ac -0.5
.control
foreach range 0 1
  alterparam range = $range
  reset
  ac lin 1 1e6 1e6
  let c1 = imag(1/v(v1p,v1n))/(2*pi*1e6)
  let c2 = imag(1/v(v2p,v2n))/(2*pi*1e6)
  let c3 = imag(1/v(v3p,v3n))/(2*pi*1e6)
  echo nodes $range $&c1 $&c2 $&c3
end
.endc
"""


def deck(title, body, parameters="", harness=True, transconductor=None):
    paths = {block: Path(ROOT, "circuits", f"{block}.spice") for block in BLOCKS}
    if transconductor:
        paths["pudrix_gm"] = Path(transconductor).resolve()
    cells = [f".include {path}" for path in paths.values()]
    fixture = [f".include {ROOT}/benches/harness.spice"] if harness else []
    return "\n".join([title, *kit.model_lines("tt"), ".temp 27", ".param vdd=3.3", parameters,
                      ".options method=gear reltol=1e-4 rshunt=1e10", *cells, *fixture, body, ".end"])


FILTER = STATIC + """
XDUT INP INN OUTP OUTN VCM RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF VDD 0 pudrix
VSP SP CM dc 0 ac 0.5
VSN SN CM dc 0 ac -0.5
.control
set appendwrite
foreach range 0 1
  alterparam range = $range
  reset
  ac dec 50 1 200Meg
  wrdata filter.txt v(outp,outn)
end
.endc
"""


def present_banks():
    text = Path(ROOT, "circuits/pudrix_caps.spice").read_text()
    return {name: float(value) * 1e-12 for name, value in re.findall(r"\b(c\d[ab])=([\d.]+)p", text)}


def main(transconductor=None):
    """Bank values per side from the cell's gm at code 4, each node's capacitance in place and the
    whole filter's cutoffs at code 4.

    The ladder sets the ratios of the nodes. The filter's measured cutoffs against those that the
    ladder predicts from the present nodes scale every node of a range alike, which takes in the
    switch zero, the cells' excess phase and their losses."""
    current = 100e-6 / measure.trim_factor(4)
    log = kit.run(deck("pudrix_gm transconductance at code 4", CELL, f".param current={current}", False, transconductor),
                  "build/capacitors/cell")
    (gm,), = kit.values(log, "gm")
    log = kit.run(deck("node capacitance", NODES, transconductor=transconductor), "build/capacitors/nodes")
    rows = {int(row[0]): row[1:] for row in kit.values(log, "nodes")}
    sweeps = Path("build/capacitors/filter/filter.txt")
    sweeps.unlink(missing_ok=True)
    kit.run(deck("whole filter at code 4", FILTER + f".include {ROOT}/circuits/pudrix.spice", transconductor=transconductor),
            sweeps.parent)
    sweeps = measure.read_wrdata_blocks(sweeps, ["output"], 2)
    cutoffs = [measure.cutoff(sweep["scale"], sweep["output"]) for sweep in sweeps]
    needed = [2 * gm * element / (2 * math.pi * TARGET) for element in LADDER]
    scale = []
    for range_high, (cutoff, present) in enumerate(zip(cutoffs, (rows[0], rows[1]))):
        multiple = 2 if range_high else 1
        predicted = TARGET / multiple * sum(multiple * need / node for need, node in zip(needed, present)) / len(needed)
        scale.append(cutoff / predicted)
    banks = present_banks()
    print(f"gm = {gm * 1e6:.1f} uS at code 4, cutoffs {cutoffs[0] / 1e6:.3f} and {cutoffs[1] / 1e6:.3f} MHz")
    for node in (1, 2, 3):
        low, high = rows[0][node - 1], rows[1][node - 1]
        step_a = needed[node - 1] * scale[0] - low
        step_b = 2 * needed[node - 1] * scale[1] - high - step_a
        print(f"node {node}: {needed[node - 1] * scale[0] * 1e12:.3f} pF a side needed, {low * 1e12:.3f} and {high * 1e12:.3f} pF present, "
              f"c{node}a={(banks[f'c{node}a'] + step_a) * 1e12:.3f}p c{node}b={(banks[f'c{node}b'] + step_b) * 1e12:.3f}p")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--transconductor", help="netlist of pudrix_gm in place of its schematic, such as its extraction")
    main(parser.parse_args().transconductor)
