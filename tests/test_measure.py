import math
from pathlib import Path

import numpy as np
import pytest

from pudrix.measure import (MeasureError, read_wrdata, cutoff, group_delay,
                            group_delay_deviation_pct, tone, thd_dbc, rejection_db, harmonic_rejection, worst,
                            trim_factor, predict_code, choose_code, settling_time, phase_margin,
                            dac_steps_pct, step_error_pct, backward_steps)

CASES = Path(__file__).parent / "cases"
F = np.logspace(3, 9, 1201)            # 1 kHz .. 1 GHz, 200 points/decade
S = 2j * np.pi * F


def bessel_w3db():
    """-3.0 dB frequency (rad/s) of 15/(s^3+6s^2+15s+15): |D(jw)|^2 = w^6+6w^4+45w^2+225."""
    r = np.roots([1, 6, 45, 225 - 225 * 10 ** 0.3])
    w = math.sqrt(r[np.abs(r.imag) < 1e-9].real.max())
    d = lambda w: (1j * w) ** 3 + 6 * (1j * w) ** 2 + 15j * w + 15
    assert 20 * math.log10(abs(15 / d(w))) == pytest.approx(-3.0, abs=1e-9)
    half_power = np.roots([1, 6, 45, -225])                        # |H|^2 = 1/2, i.e. -3.0103 dB
    assert math.sqrt(half_power[np.abs(half_power.imag) < 1e-9].real.max()) == pytest.approx(
        1.7557, abs=1e-4)                                          # the tabulated value
    assert w == pytest.approx(1.7529, abs=1e-4)                    # -3.0 dB, used by cutoff()
    return w


def bessel(s, fc):
    p = np.roots([1, 6, 15, 15]) * 2 * np.pi * fc / bessel_w3db()
    return np.prod(-p) / np.prod([s - pk for pk in p], axis=0), p


def rc(s, fc):
    return 1 / (1 + s / (2 * np.pi * fc))



def test_read_wrdata_ngspice_files():
    # tests/cases/*.txt were written by ngspice 45 `wrdata` from tests/cases/rc_wrdata.sp
    ac = read_wrdata(CASES / "ac_rc.txt", ["v(a)", "v(b)"])
    assert np.allclose(ac["scale"], [1e3, 1e4, 1e5, 1e6])
    assert ac["v(b)"][3] == complex(2.16657612e-04, -3.33658021e-01)
    assert ac["v(a)"][0] == complex(9.99995010e-01, -1.99803997e-03)
    for name in ("ac_rc_singlescale.txt", "ac_rc_vecnames.txt"):
        with pytest.raises(MeasureError):
            read_wrdata(CASES / name, ["v(a)", "v(b)"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "tran_rc.txt", ["v(a)", "v(b)", "v(c)"])
    tr = read_wrdata(CASES / "tran_rc.txt", ["v(a)", "v(b)"])
    assert tr["v(a)"].dtype == float and tr["scale"][-1] == 8e-9 and len(tr["v(b)"]) == 59


@pytest.mark.parametrize("name", ["ac_rc_garbled.txt", "empty.txt", "no_such_file.txt"])
def test_read_wrdata_bad_files(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, ["v(a)", "v(b)"])


def test_read_wrdata_bad_content(tmp_path):
    good = (CASES / "ac_rc.txt").read_text().splitlines()
    tok = good[0].split()
    tok[3] = "5.00000000e+03"                           # second scale column differs
    bad = {"nan": good[:2] + [good[2].replace("9.53267275e-01", "nan")],
           "short_row": good[:2] + [" ".join(good[2].split()[:-1])],
           "scale_mismatch": [" ".join(tok)] + good[1:],
           "garbled_first": [good[0].replace("1.00000000e+03", "x", 1)] + good[1:]}
    for k, lines in bad.items():
        p = tmp_path / k
        p.write_text("\n".join(lines) + "\n")
        with pytest.raises(MeasureError):
            read_wrdata(p, ["v(a)", "v(b)"])
    with pytest.raises(MeasureError):          # 6 columns fit no layout of 4 vectors
        read_wrdata(CASES / "ac_rc.txt", ["v(a)", "v(b)", "v(c)", "v(d)"])
    with pytest.raises(MeasureError):          # as 3 real vectors, "scale" columns disagree
        read_wrdata(CASES / "ac_rc.txt", ["v(a)", "v(b)", "v(c)"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "ac_rc.txt", [])



def test_cutoff_rc_and_bessel():
    assert cutoff(F, rc(S, 1e6)) == pytest.approx(1e6, rel=5e-3)
    assert cutoff(F, np.abs(rc(S, 1e6))) == pytest.approx(1e6, rel=5e-3)
    h, _ = bessel(S, 10e6)
    assert cutoff(F, 3.7 * h) == pytest.approx(10e6, rel=5e-3)
    h2, _ = bessel(S, 20e6)
    assert cutoff(F, h2) == pytest.approx(20e6, rel=5e-3)   # factor of 2 is seen


def test_cutoff_errors():
    with pytest.raises(MeasureError):
        cutoff(F[:400], rc(S[:400], 1e6))                  # never crosses (grid ends at 100 kHz)
    with pytest.raises(MeasureError):
        cutoff(F[::-1], rc(S[::-1], 1e6))                  # decreasing grid
    with pytest.raises(MeasureError):
        cutoff(np.r_[F[:5], F[4:]], rc(S[np.r_[0:5, 4:len(F)]], 1e6))  # repeated point



def test_group_delay():
    T = 10e-9
    assert np.allclose(group_delay(F, np.exp(-S * T)), T, rtol=1e-9)
    h, p = bessel(S, 10e6)
    w = 2 * np.pi * F
    tau = sum(-pk.real / np.abs(1j * w - pk) ** 2 for pk in p)      # analytic, from the poles
    assert np.allclose(group_delay(F, h), tau, rtol=1e-3)
    band = F <= 5e6
    exact = 100 * np.max(np.abs(tau[band] - tau[0])) / tau[0]
    dev = group_delay_deviation_pct(F, h, 10e6)
    assert dev == pytest.approx(exact, abs=0.02) and 0.1 < dev < 0.4
    x0 = F[0] / 1e6                                                  # RC, fc = 1 MHz, at fc/2
    assert group_delay_deviation_pct(F, rc(S, 1e6), 1e6) == pytest.approx(
        100 * (1 - (1 + x0 ** 2) / 1.25), abs=0.01)


def doublet_delay(f, wz, wp):
    w = 2 * np.pi * f
    return 1 / wp / (1 + (w / wp) ** 2) - 1 / wz / (1 + (w / wz) ** 2)


def analytic_deviation(f, tau, f_cut):
    band = f <= f_cut / 2
    return 100 * np.max(np.abs(tau[band] - tau[0])) / tau[0]


def test_group_delay_low_frequency_corner():
    h, p = bessel(S, 10e6)
    tau0 = group_delay(F, h)[0]
    wp = 2 * np.pi * 20e3
    wz = 1 / (1 / wp - tau0)                         # lag doublet adds tau0 below ~20 kHz
    hd = h * (1 + S / wz) / (1 + S / wp)
    assert group_delay(F, hd)[0] == pytest.approx(2 * tau0, rel=0.01)
    tau = group_delay(F, h) + doublet_delay(F, wz, wp)
    assert group_delay_deviation_pct(F, hd, 10e6) == pytest.approx(analytic_deviation(F, tau, 10e6), abs=0.5)
    assert group_delay_deviation_pct(F, hd, 10e6) > 45
    assert group_delay_deviation_pct(F[F >= 1e6], hd[F >= 1e6], 10e6) < 1   # hidden by a 1 MHz start
    with pytest.raises(MeasureError):
        group_delay_deviation_pct(F, hd, 10e9)                       # f_cut/2 above the grid
    with pytest.raises(MeasureError):
        group_delay_deviation_pct(F, hd, 1e3)                        # f_cut/2 below the grid
    with pytest.raises(MeasureError):
        group_delay(F, np.abs(h))                                    # no phase


def test_group_delay_doublet_below_one_kilohertz():
    f = np.logspace(0, 9, 451)                       # 1 Hz .. 1 GHz, 50 points/decade as the trim bench
    s = 2j * np.pi * f
    h, _ = bessel(s, 20e6)
    tau0 = group_delay(f, h)[0]
    wp = 2 * np.pi * 300
    wz = 1 / (1 / wp - tau0)                         # a bank that comes back below 300 Hz doubles tau at DC
    hd = h * (1 + s / wz) / (1 + s / wp)
    assert group_delay(f, hd)[0] == pytest.approx(2 * tau0, rel=0.01)
    tau = group_delay(f, h) + doublet_delay(f, wz, wp)
    assert group_delay_deviation_pct(f, hd, 20e6) == pytest.approx(analytic_deviation(f, tau, 20e6), abs=0.5)
    assert group_delay_deviation_pct(f, hd, 20e6) > 45
    assert group_delay_deviation_pct(f, h, 20e6) < 0.4
    above = f >= 10e3
    assert group_delay_deviation_pct(f[above], hd[above], 20e6) < 0.4   # a 10 kHz start misses it
    lead = h * (1 + s / wp) / (1 + s / wz)           # the same doublet with its sign swapped
    assert group_delay_deviation_pct(f, lead, 20e6) > 100



def nonuniform_time(f0, periods, n, seed=1):
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.2, 1.8, n)
    return np.r_[0, np.cumsum(dt)] * (periods / f0) / dt.sum()


def test_tone_and_thd():
    f0 = 1e6
    t = nonuniform_time(f0, 10.4, 6000)
    a = 0.37
    w = 2 * np.pi * f0 * t
    for sign in (1, -1):
        y = 0.9 + a * np.sin(w + 0.3) + sign * a * (1e-2 * np.sin(3 * w + 1.1)
                                                    + 10 ** -2.5 * np.cos(2 * w))
        assert thd_dbc(t, y, f0) == pytest.approx(10 * math.log10(1e-4 + 1e-5), abs=0.2)
        assert tone(t, y, f0) == pytest.approx(a, rel=1e-3)
        # a harmonic alone: the window must also hold whole periods of the fundamental
        assert tone(t, y, 3 * f0, periods=30) == pytest.approx(a * 1e-2, rel=1e-2)
        assert tone(t, y, f0, periods=3) == pytest.approx(a, rel=1e-3)
    assert thd_dbc(t, y, f0, harmonics=2) == pytest.approx(-50, abs=0.2)
    with pytest.raises(MeasureError):
        tone(t, y, f0 / 6)                           # fewer than 2 whole periods
    with pytest.raises(MeasureError):
        tone(t, y, f0, periods=11)
    with pytest.raises(MeasureError):
        thd_dbc(t, np.full_like(t, 0.9), f0)         # no fundamental
    with pytest.raises(MeasureError):
        tone(t[::-1], y, f0)



def test_rejection():
    assert rejection_db(1.0, 0.01) == pytest.approx(40)
    assert rejection_db(0.01, 1.0) == pytest.approx(-40)
    for bad in [(0, 1), (1, 0), (-1, 1), (1, math.nan), (math.nan, 1)]:
        with pytest.raises(MeasureError):
            rejection_db(*bad)


def test_harmonic_rejection_of_a_known_ripple():
    f0 = 1.37e6
    t = nonuniform_time(f0, 3.3, 20000)
    w = 2 * np.pi * f0 * t
    rejections = [40.0, 55.0, 31.0, 68.0]
    supply = 3.3 + sum(0.05 / k * np.sin(k * w + k) for k in range(1, 5))
    output = 0.02 + sum(0.05 / k * 10 ** (-r / 20) * np.cos(k * w + 0.4) for k, r in enumerate(rejections, 1))
    found = harmonic_rejection(t, supply, output, f0, 4, 2)
    assert list(found) == pytest.approx([k * f0 for k in range(1, 5)])
    assert list(found.values()) == pytest.approx(rejections, abs=0.05)


def test_harmonic_rejection_refuses_bad_input():
    f0 = 1e6
    t = nonuniform_time(f0, 3.3, 4000)
    supply = 3.3 + 0.05 * np.sin(2 * np.pi * f0 * t)
    output = 1e-3 * supply
    for bad in [(t, supply, output, f0, 3, None), (t, supply, output, f0, 0, 2), (t, supply, output[:-1], f0, 3, 2),
                (t, supply, output, f0, 3, 4), (t, supply, np.where(t > 1e-6, np.nan, output), f0, 3, 2),
                (t, supply, output, -f0, 3, 2), (t, supply, np.zeros_like(t), f0, 1, 2)]:
        with pytest.raises(MeasureError):
            harmonic_rejection(*bad)


def test_worst():
    assert worst({"a": 1.0, "b": -2.0}) == ("b", -2.0)
    assert worst({"b": -2.0, "a": 1.0}) == ("b", -2.0)
    assert worst({"a": 1.0, "b": -2.0}, lower_is_worse=False) == ("a", 1.0)
    assert worst({"b": -2.0, "a": 1.0}, lower_is_worse=False) == ("a", 1.0)
    for bad in [{}, {"a": math.nan, "b": 1.0}, {"a": 1.0, "b": math.nan}]:
        with pytest.raises(MeasureError):
            worst(bad)



def test_trim():
    f = [trim_factor(c) for c in range(8)]
    assert f[0] == pytest.approx(0.85) and f[7] == pytest.approx(1.15)
    r = np.diff(np.log(f))
    assert np.all(r > 0) and np.allclose(r, r[0]) and math.exp(r[0]) == pytest.approx(1.0441, abs=1e-4)
    for bad in (-1, 8, 3.0, 2.5, True, None, "3"):
        with pytest.raises(MeasureError):
            trim_factor(bad)
    code = predict_code(1.147 * 10e6, 10e6)          # part 14.7 % fast at code 4
    assert code == 1
    assert abs(1.147 * trim_factor(code) / trim_factor(4) - 1) <= 0.022
    assert predict_code(10e6, 10e6, code_measured=6) == 6
    assert predict_code(1.5 * 10e6, 10e6) == 0 and predict_code(0.5 * 10e6, 10e6) == 7
    assert choose_code({3: [0.01, -0.03], 4: [0.02, -0.01]}) == 4
    assert choose_code({4: [0.02, -0.01], 3: [0.01, -0.03]}) == 4
    assert choose_code({5: [0.02, -0.01], 2: [-0.02, 0.0]}) == 2   # tie -> lower code
    for bad in ({}, {9: [0.0]}, {3: []}, {3: [math.nan]}):
        with pytest.raises(MeasureError):
            choose_code(bad)
    for bad in [(math.nan, 1e7), (1e7, 0), (1e7, 1e7, 8)]:
        with pytest.raises(MeasureError):
            predict_code(*bad)



T_ = nonuniform_time(1e6, 5, 2000)
Y_ = np.sin(2 * np.pi * 1e6 * T_)
H_ = rc(S, 1e6)
CALLS = {
    "cutoff": lambda x, y: cutoff(x, y),
    "group_delay": lambda x, y: group_delay(x, y),
    "deviation": lambda x, y: group_delay_deviation_pct(x, y, 1e6),
    "tone": lambda x, y: tone(x, y, 1e6),
    "thd": lambda x, y: thd_dbc(x, y, 1e6),
}
GOOD = {"cutoff": (F, H_), "group_delay": (F, H_), "deviation": (F, H_),
        "tone": (T_, Y_), "thd": (T_, Y_)}


def _nan(a, i):
    a = a.copy()
    a[i] = np.nan
    return a


@pytest.mark.parametrize("fn", CALLS)
def test_bad_arrays_raise(fn):
    x, y = GOOD[fn]
    CALLS[fn](x, y)                                   # the good input works
    for bx, by in [(_nan(x, 7), y), (x, _nan(y, 7)), (x[:0], y[:0]), (x, y[:-1]), (x[:-1], y),
                   (x[::-1], y), (x.reshape(1, -1), y)]:
        with pytest.raises(MeasureError):
            CALLS[fn](bx, by)


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 20e-6, 4001)
    signal = 1 + np.where(time > 2e-6, -np.exp(-(time - 2e-6) / 1e-6), -1)
    assert settling_time(time, signal, 2e-6, 0.01) == pytest.approx(1e-6 * math.log(100), rel=0.01)
    assert settling_time(time, signal, 2e-6, 0.1) == pytest.approx(1e-6 * math.log(10), rel=0.01)
    assert settling_time(time, np.ones_like(time), 0, 0.01) == 0


def test_settling_time_rejects_bad_input():
    time = np.linspace(0, 1, 11)
    for args in ((time, time, 2, 0.1), (time, time, 0.5, 0), (time, time[:5], 0.5, 0.1), (time, time * np.nan, 0.5, 0.1)):
        with pytest.raises(MeasureError):
            settling_time(*args)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 10, 2001)
    s = 2j * np.pi * frequency
    loop = 1000 / (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e7))
    unity = 1e7 * math.sqrt((math.sqrt(1 + 4e6 * 1e-6) - 1) / 2)
    expected = 180 - math.degrees(math.atan(unity / 1e4)) - math.degrees(math.atan(unity / 1e7))
    assert expected == pytest.approx(51.9, abs=0.1)
    assert phase_margin(frequency, loop) == pytest.approx(expected, abs=0.2)
    with pytest.raises(MeasureError):
        phase_margin(frequency, -loop / 1e4)
    with pytest.raises(MeasureError):
        phase_margin(frequency, np.abs(loop))
    with pytest.raises(MeasureError):
        phase_margin(frequency[:100], loop[:100])


def test_dac_steps_of_an_ideal_string():
    ie1 = 100e-6 / 1.00481 ** np.arange(64)
    steps = dac_steps_pct(ie1)
    assert steps.size == 63
    assert steps == pytest.approx(0.481, abs=1e-9)
    assert step_error_pct(steps, 0.481) == pytest.approx(0, abs=1e-9)
    assert backward_steps(steps) == 0


def test_dac_step_error_finds_the_worst_step_either_way():
    for wrong, size in ((5, 0.531), (40, 0.401)):
        gains = np.ones(64)
        gains[1:] = 1.00481
        gains[wrong + 1] = 1 + size / 100
        ie1 = 100e-6 / np.cumprod(gains)
        steps = dac_steps_pct(ie1)
        assert step_error_pct(steps, 0.481) == pytest.approx(abs(size - 0.481), rel=1e-6)
        assert backward_steps(steps) == 0


def test_dac_counts_backward_steps():
    ie1 = list(100e-6 / 1.00481 ** np.arange(64))
    ie1[10], ie1[11] = ie1[11], ie1[10]
    steps = dac_steps_pct(ie1)
    assert backward_steps(steps) == 1
    assert step_error_pct(steps, 0.481) == pytest.approx(0.481 * 2, rel=0.01)

    # a DAC that runs the wrong way is all backward steps
    assert backward_steps(dac_steps_pct(ie1[::-1])) == 62


def test_dac_refuses_bad_currents():
    for bad in ([], [1e-4], [1e-4, float("nan")], [1e-4, -1e-4], "ie1"):
        with pytest.raises(MeasureError):
            step_error_pct(dac_steps_pct(bad), 0.481)
