import re

from pudrix import bench, measure
from pudrix.bench import ROOT

RIPPLE = 50e-3


def supplied_blocks(text):
    blocks = sorted(set(re.findall(r"(?im)^X\S+ .* VDD VSS (\S+)$", text)))
    if not blocks:
        raise bench.BenchError("pudrix.spice has no block on VDD")
    return blocks


def split_top(text, block):
    """The top level with the VDD of every instance of one block moved to a RIPPLE port."""
    text, renamed = re.subn(r"(?m)^\.subckt pudrix (.*) VDD VSS$", r".subckt pudrix_split \1 VDD RIPPLE VSS", text)
    text, ends = re.subn(r"(?m)^\.ends pudrix$", ".ends pudrix_split", text)
    if (renamed, ends) != (1, 1):
        raise bench.BenchError("pudrix.spice has no single pudrix subcircuit ending in VDD VSS")
    text, moved = re.subn(rf"(?im)^(X\S+ .*) VDD (VSS {block})$", r"\1 RIPPLE \2", text)
    if moved == 0:
        raise bench.BenchError(f"pudrix.spice has no instance of {block} on VDD")
    return text


def rejection(top_text, block, header_text, range_high):
    name = f"supply_{block}_{'10' if range_high else '20'}"
    lines = [split_top(top_text, block), "VRIPPLE RIPPLE 0 dc {vdd} ac 50m", "VSP SP CM 0", "VSN SN CM 0", ".control",
             "ac lin 1 2e6 2e6", f"wrdata {name}.txt v(outp,outn)", ".endc"]
    dut = bench.DUT.replace("VDD 0 pudrix", "VDD RIPPLE 0 pudrix_split")
    bench.run(bench.top(f"Pudrix ripple on the supply of {block} alone", header_text, 4, range_high, lines, dut), name)
    data = measure.read_wrdata(bench.folder() / f"{name}.txt", ["output"])
    return measure.rejection_db(RIPPLE, float(abs(data["output"][0])))


def figures():
    corner = bench.header()
    top_text = (ROOT / "circuits" / "pudrix.spice").read_text()
    for block in supplied_blocks(top_text):
        worst = min(rejection(top_text, block, corner, high) for high in (False, True))
        yield f"rejection_{block.removeprefix('pudrix_')}_db", worst


if __name__ == "__main__":
    bench.main(figures)
