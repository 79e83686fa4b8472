import os
import re
import sys
from pathlib import Path

from pudrix import kit

ROOT = Path(__file__).resolve().parent.parent
TRIM_POINT = {"vdd": 3.3, "temp": 27}


class BenchError(RuntimeError):
    pass


def environment(name):
    try:
        return os.environ[f"SIGNOFF_{name}"]
    except KeyError:
        raise BenchError(f"SIGNOFF_{name} is not set; run this bench through signoff") from None


def header(at_trim_point=False):
    """The corner's header, or the same models at the trim point's supply and temperature."""
    text = Path(environment("HEADER")).read_text()
    return moved(text, **TRIM_POINT) if at_trim_point else text


def moved(text, vdd, temp):
    """A header with the same models at another supply and temperature."""
    text, temps = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
    if (temps, supplies) != (1, 1):
        raise BenchError(f"the header has no single .temp and .param vdd line to move to {vdd} V and {temp} C")
    return text


DUT = "XDUT INP INN OUTP OUTN VCM RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF VDD 0 pudrix"


def top(title, header_text, code, range_high, lines, dut=DUT, powered=True):
    """A deck of the whole IP in its harness, with static pins and the bench's own sources and control lines.

    With range_high None the bench drives RANGEDRIVE itself, and with powered False PDDRIVE."""
    if code not in range(8):
        raise BenchError(f"trim code {code} is not 0 to 7")
    bits = [(code >> bit) & 1 for bit in range(3)]
    return "\n".join([
        title,
        header_text,
        f".include {environment('NETLIST')}",
        f".include {ROOT}/circuits/pudrix.spice",
        f".include {ROOT}/benches/harness.spice",
        dut,
        "VDD VDD 0 {vdd}",
        *([] if range_high is None else [f"VRANGE RANGEDRIVE 0 {{{int(range_high)}*vdd}}"]),
        *(["VPD PDDRIVE 0 0"] if powered else []),
        *[f"VTRIM{bit} TRIMDRIVE{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(bits)],
        *lines,
        ".end",
    ])


def folder():
    return Path(environment("DIR"))


def run(deck, name):
    try:
        return kit.run(deck, folder(), name)
    except kit.SimulationError as error:
        raise BenchError(str(error)) from None


def main(work):
    try:
        for name, value in work():
            print(f"{name} = {value:.6g}")
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
