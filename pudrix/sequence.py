from pudrix import bench, measure, tune, tuning

TRIM = 4
ABSENT_STOP = 3e-6
LATE = 3e-6
RAMP = 2e-6
CODE_LINES = [f"v(xcontrol.code{bit})" for bit in range(tuning.BITS)]
NAMES = ["rstn", "auto", "lock", *[f"code{bit}" for bit in range(tuning.BITS)]]

# the pins of code 4 follow VDD, so the pins' code is defined while it ramps
STATIC = ["VVREF VREF 0 1.2", "IIREF 0 IREF 50u", "VRANGE RANGE 0 0", "VPD PD 0 0",
          "VTRIM0 TRIM0 0 0", "VTRIM1 TRIM1 0 0", "VTRIM2 TRIM2 VDD 0",
          "CWVD VD 0 60f", "CWVB VB 0 60f", "CWVCM VCM 0 60f", "CWBIAS1 BIAS1 0 80f", "CWBIAS2 BIAS2 0 100f"]
CONTROL = ("XCONTROL RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF VDDD CLK RSTN AUTO LOCK RANGEON SWITCHON POWERUP "
           "VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_control")

# the controller's pins follow VDDD, as its own outputs do, with RSTN and AUTO tied high
FOLLOWING = ["VCLKRAW CLKRAW 0 pulse(0 1 0 0.5n 0.5n 24.5n 50n)", "BCLK CLK 0 V=v(vddd)*v(clkraw)",
             "VRSTN RSTN VDDD 0", "VAUTO AUTO VDDD 0"]

VDD_UP = f"VDD VDD 0 pwl(0 0 {tune.RAMP} {{vdd}})"
VDDD_UP = f"VVDDD VDDD 0 pwl(0 0 {tune.RAMP} {{vddd}})"
CASES = {
    "normal": [VDD_UP, VDDD_UP, "VCLK CLK 0 pulse(0 {vddd} 0 0.5n 0.5n 24.5n 50n)",
               f"VRSTN RSTN 0 pwl(0 0 {tune.RELEASE} 0 {tune.RELEASE + 1e-9} {{vddd}})",
               f"VAUTO AUTO 0 pwl(0 0 {tune.RELEASE} 0 {tune.RELEASE + 1e-9} {{vddd}})"],
    "vddd_absent": [VDD_UP, "VVDDD VDDD 0 0", "VCLK CLK 0 0", "VRSTN RSTN 0 0", "VAUTO AUTO 0 0"],
    "vddd_late": [VDD_UP, f"VVDDD VDDD 0 pwl(0 0 {LATE} 0 {LATE + 1e-6} {{vddd}})", *FOLLOWING],
    "vdd_late": [f"VDD VDD 0 pwl(0 0 {LATE} 0 {LATE + RAMP} {{vdd}})", VDDD_UP, *FOLLOWING],
}


def deck(header_text, case, control):
    return "\n".join([f"Pudrix control block, supply sequence {case}", header_text,
                      f".include {bench.environment('NETLIST')}", bench.top_level(bench.logic()), CONTROL, *STATIC,
                      *CASES[case], *control, ".end"])


def final_code(header_text, case):
    """The code that the DAC holds at the end of the case, and whether LOCK rose."""
    saved = ["v(rstn)", "v(auto)", "v(lock)", *CODE_LINES]
    if case == "vddd_absent":
        control = [".control", "save " + " ".join(saved), f"tran 1n {ABSENT_STOP} 0 10n uic",
                   f"wrdata {case}.txt " + " ".join(saved), ".endc"]
    else:
        control = tune.until_locked(f"{case}.txt", tune.SETTLE, saved)
    bench.run(deck(header_text, case, control), case)
    data = measure.read_wrdata(bench.folder() / f"{case}.txt", NAMES)
    supply = tune.bench_supply(header_text)
    code = tuning.code([data[f"code{bit}"][-1] for bit in range(tuning.BITS)], supply)
    if case != "vddd_absent":
        tuning.rise(data["scale"], data["lock"], tune.LEVEL)
    return code


def figures():
    corner = bench.header()
    codes = {case: final_code(corner, case) for case in CASES}
    expected = {"vddd_absent": 9 * TRIM, "vddd_late": codes["normal"], "vdd_late": codes["normal"]}
    cutoffs = {}
    for case, code in codes.items():
        if case == "normal":
            continue
        if code not in cutoffs:
            cutoffs[code] = tune.cutoffs(corner, code)["20"]
        yield f"{case}_code_error", code - expected[case]
        yield f"{case}_f3db_20_mhz", cutoffs[code]
    yield "late_code_error_max", max(abs(codes[case] - expected[case]) for case in ("vddd_late", "vdd_late"))
    late = {case: cutoffs[codes[case]] for case in ("vddd_late", "vdd_late")}
    where, worst = measure.worst({case: abs(value - 20) for case, value in late.items()}, lower_is_worse=False)
    print(f"late cutoff farthest from 20 MHz: {where}")
    yield "late_f3db_20_mhz", late[where]


if __name__ == "__main__":
    bench.main(figures)
