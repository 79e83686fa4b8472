from pudrix import bench, measure, trim, tuning

RAMP = 1e-6
RELEASE = 2e-6
LIMIT = 30e-6
SETTLE = 0.6e-6
LEVEL = 0.6
CODE_LINES = [f"v(xdut.xcontrol.code{bit})" for bit in range(tuning.BITS)]
SAVED = ["v(rstn)", "v(auto)", "v(lock)", *CODE_LINES]

# The whole IP starts from rest with both supplies ramped, since the co-simulated logic voids an
# operating point. The controller then starts its 20 MHz clock and releases RSTN and AUTO together.
CLOCK = "VCLK CLKDRIVE 0 pulse(0 {vddd} 0 0.5n 0.5n 24.5n 50n)"
SUPPLY = f"VDD VDD 0 pwl(0 0 {RAMP} {{vdd}})"


def released(at=RELEASE, clock=CLOCK):
    return [f"VVDDD VDDD 0 pwl(0 0 {RAMP} {{vddd}})", clock,
            f"VRSTN RSTNDRIVE 0 pwl(0 0 {at} 0 {at + 1e-9} {{vddd}})",
            f"VAUTO AUTODRIVE 0 pwl(0 0 {at} 0 {at + 1e-9} {{vddd}})"]


def until_locked(file, after=SETTLE, saved=SAVED, step="10n", limit=LIMIT):
    """Control lines that run the transient from rest until LOCK rises, then on for `after`, and write
    `saved`. A LOCK that never rises ends the run at `limit`, and the record then shows it."""
    return [".control", "save " + " ".join(saved), f"stop when v(lock) > {LEVEL}", f"tran 1n {limit} 0 {step} uic",
            "delete all", "let finish = time[length(time) - 1] + " + f"{after}",
            "stop when time > $&finish", "resume", f"wrdata {file} " + " ".join(saved), ".endc"]


def frozen(code):
    """The logic's subcircuit with its outputs held: the code given, the selector on it, the master parked."""
    bits = [(code >> bit) & 1 for bit in range(tuning.BITS)]
    return "\n".join([
        ".subckt pudrix_tune CLK RSTN AUTO PDL TRIML0 TRIML1 TRIML2 VDDLOWL DECISIONL FLAGL LOSTL",
        "+ CODEL0 CODEL1 CODEL2 CODEL3 CODEL4 CODEL5 PRESETL WINDOWPL WINDOWNL STROBEL SWAPL LEVELL SELECTL LOCK VDDD VSS",
        *[f"VCODE{bit} CODEL{bit} VSS {{{level}*vddd}}" for bit, level in enumerate(bits)],
        "VPRESET PRESETL VSS {vddd}", "VWINDOWP WINDOWPL VSS 0", "VWINDOWN WINDOWNL VSS 0", "VSTROBE STROBEL VSS 0",
        "VSWAP SWAPL VSS 0", "VLEVEL LEVELL VSS 0", "VSELECT SELECTL VSS {vddd}", "VLOCK LOCK VSS {vddd}",
        ".ends pudrix_tune", ""])


def locked(header_text, name="tune", logic=None, lines=()):
    """Lock time, code and the record of a run of the whole IP from the release of RSTN and AUTO."""
    control = until_locked(f"{name}.txt")
    deck = bench.top("Pudrix tuning from RSTN and AUTO", header_text, 4, False,
                     ["VSP SP CM 0", "VSN SN CM 0", *lines, *control], logic=logic or released(),
                     tune=bench.logic(), supply=SUPPLY)
    bench.run(deck, name)
    data = measure.read_wrdata(bench.folder() / f"{name}.txt", ["rstn", "auto", "lock", *[f"code{bit}" for bit in range(6)]])
    lock = tuning.lock_time(data["scale"], data["rstn"], data["auto"], data["lock"], LEVEL)
    supply = bench_supply(header_text)
    code = tuning.code([data[f"code{bit}"][-1] for bit in range(tuning.BITS)], supply)
    return lock, code, data


def bench_supply(header_text):
    """The corner's VDD from its header."""
    for line in header_text.splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise bench.BenchError("the header gives no .param vdd")


def cutoffs(header_text, code):
    """Both ranges' cutoff in MHz with the logic's outputs frozen at code."""
    found = {}
    for range_high, label in ((False, "20"), (True, "10")):
        name = f"frozen_code{code}_{label}"
        lines = [line.format(file=f"{name}.txt") for line in trim.AC]
        deck = bench.top(f"Pudrix AC at the tuned code {code}", header_text, 4, range_high, lines,
                         logic=bench.TRIM_MODE, tune=frozen(code))
        bench.run(deck, name)
        data = measure.read_wrdata(bench.folder() / f"{name}.txt", ["v"])
        found[label] = measure.cutoff(data["scale"], data["v"]) / 1e6
    return found


def figures():
    corner = bench.header()
    lock, code, _ = locked(corner)
    yield "lock_us", lock * 1e6
    yield "code", code
    found = cutoffs(corner, code)
    yield "tuned_f3db_20_mhz", found["20"]
    yield "tuned_f3db_10_mhz", found["10"]


if __name__ == "__main__":
    bench.main(figures)
