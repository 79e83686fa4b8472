import math
import os
from collections.abc import Mapping

import numpy as np


class MeasureError(ValueError):
    pass


DB_DROP = 3.0          # cutoff is where the gain is 3.0 dB below the lowest-frequency gain
TRIM_LO, TRIM_HI, TRIM_CODES = 0.85, 1.15, 8



def _arr(x, what, complex_ok=False):
    try:
        a = np.asarray(x)
    except Exception as e:
        raise MeasureError(f"{what}: not an array ({e})") from None
    if a.ndim != 1 or a.size == 0:
        raise MeasureError(f"{what}: need a non-empty 1-D array, got shape {a.shape}")
    if np.iscomplexobj(a):
        if not complex_ok:
            raise MeasureError(f"{what}: complex values not allowed")
        a = a.astype(complex)
    else:
        try:
            a = a.astype(float)
        except (TypeError, ValueError):
            raise MeasureError(f"{what}: not numeric") from None
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{what}: contains NaN or inf")
    return a


def _num(x, what):
    if isinstance(x, (bool, np.bool_)):
        raise MeasureError(f"{what}: boolean is not a number")
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not a number: {x!r}") from None
    if not math.isfinite(v):
        raise MeasureError(f"{what}: not finite: {x!r}")
    return v


def _xy(x, y, xname, yname, complex_ok, min_len=2, positive_x=False):
    x = _arr(x, xname)
    y = _arr(y, yname, complex_ok)
    if x.size != y.size:
        raise MeasureError(f"{xname} has {x.size} points, {yname} has {y.size}")
    if x.size < min_len:
        raise MeasureError(f"need at least {min_len} points, got {x.size}")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{xname} is not strictly increasing")
    if positive_x and x[0] <= 0:
        raise MeasureError(f"{xname} must be positive")
    return x, y



def read_wrdata(path, names):
    """Read ngspice `wrdata` output in its default layout: for each vector its scale, then its value
    (real) or its real and imaginary parts (complex). Any other layout is refused, because a file of
    fewer vectors in another layout can have the same column count."""
    if isinstance(names, str):
        names = [names]
    names = list(names)
    count = len(names)
    if count == 0:
        raise MeasureError("no vector names given")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    columns = len(lines[0])
    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse {' '.join(words)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: contains NaN or inf")
    if columns not in (2 * count, 3 * count):
        raise MeasureError(f"{path}: {columns} columns fit neither {count} real nor {count} complex vectors")
    width = columns // count
    scale = data[:, 0]
    out = {"scale": scale}
    for index, name in enumerate(names):
        column = width * index
        if not np.array_equal(data[:, column], scale):
            raise MeasureError(f"{path}: scale column of {name!r} differs from the first")
        out[name] = data[:, column + 1] + 1j * data[:, column + 2] if width == 3 else data[:, column + 1]
    return out


def read_wrdata_blocks(path, names, count):
    """The sweeps that several analyses appended to one wrdata file, split where the scale starts again."""
    whole = read_wrdata(path, names)
    starts = [0, *(np.nonzero(np.diff(whole["scale"]) <= 0)[0] + 1)]
    if len(starts) != count:
        raise MeasureError(f"{path} holds {len(starts)} sweeps, not {count}")
    ends = [*starts[1:], whole["scale"].size]
    return [{key: values[start:end] for key, values in whole.items()} for start, end in zip(starts, ends)]


def cutoff(freq, response):
    """First frequency where |H| falls DB_DROP dB below |H| at the lowest frequency (dB vs log f)."""
    f, h = _xy(freq, response, "freq", "response", True, positive_x=True)
    mag = np.abs(h)
    if mag[0] == 0:
        raise MeasureError("zero gain at the lowest frequency")
    db = 20 * np.log10(np.maximum(mag, 1e-300))
    target = db[0] - DB_DROP
    below = np.nonzero(db < target)[0]
    if below.size == 0:
        raise MeasureError(f"response never falls {DB_DROP} dB below its low-frequency gain")
    i = below[0]
    lf0, lf1 = np.log10(f[i - 1]), np.log10(f[i])
    return float(10 ** (lf0 + (target - db[i - 1]) * (lf1 - lf0) / (db[i] - db[i - 1])))


def group_delay(freq, response):
    """-d(unwrapped phase)/d(omega) in seconds, central differences, same grid as freq."""
    f, h = _xy(freq, response, "freq", "response", True, min_len=3)
    if not np.iscomplexobj(h):
        raise MeasureError("group delay needs a complex response")
    if np.any(h == 0):
        raise MeasureError("response has zeros; phase undefined")
    return -np.gradient(np.unwrap(np.angle(h)), 2 * np.pi * f)


def group_delay_deviation_pct(freq, response, f_cut):
    """100*max|tau - tau0|/tau0 from the sweep's lowest point, whose delay is tau0, up to f_cut/2 (interpolated in log f)."""
    tau = group_delay(freq, response)
    f = np.asarray(freq, dtype=float)
    f_hi = _num(f_cut, "f_cut") / 2
    if f[0] <= 0:
        raise MeasureError("freq must be positive")
    if not f[0] < f_hi <= f[-1]:
        raise MeasureError(f"f_cut/2={f_hi:g} is not inside the grid {f[0]:g}..{f[-1]:g}")
    tau_ref = tau[0]
    if tau_ref <= 0:
        raise MeasureError(f"group delay {tau_ref:g} s at the lowest point is not positive")
    inside = tau[f < f_hi]
    t = np.concatenate([inside, [np.interp(np.log10(f_hi), np.log10(f), tau)]])
    return float(100 * np.max(np.abs(t - tau_ref)) / tau_ref)



def _fit(time, signal, frequency, harmonics, periods):
    """Peak amplitudes of harmonics 1..harmonics, least-squares fit over the last whole periods."""
    t, y = _xy(time, signal, "time", "signal", False)
    f0 = _num(frequency, "frequency")
    if f0 <= 0:
        raise MeasureError("frequency must be positive")
    nwhole = int(math.floor((t[-1] - t[0]) * f0 + 1e-6))
    if nwhole < 2:
        raise MeasureError(f"only {nwhole} whole period(s) of {f0:g} Hz in the record, need 2")
    if periods is None:
        periods = nwhole
    elif isinstance(periods, (bool, np.bool_)) or not isinstance(periods, (int, np.integer)):
        raise MeasureError(f"periods must be an integer, got {periods!r}")
    if not 2 <= periods <= nwhole:
        raise MeasureError(f"periods={periods} outside 2..{nwhole}")
    t0 = max(t[0], t[-1] - periods / f0)
    n_in = int(np.count_nonzero(t >= t0))
    n = max(2 * n_in, 64 * periods * harmonics)
    tu = t[-1] - (periods / f0) * (1 - np.arange(n) / n)   # uniform, whole periods, end excluded
    yu = np.interp(tu, t, y)
    w = 2 * np.pi * f0 * (tu - t0)
    k = np.arange(1, harmonics + 1)
    a = np.hstack([np.ones((n, 1)), np.cos(np.outer(w, k)), np.sin(np.outer(w, k))])
    c = np.linalg.lstsq(a, yu, rcond=None)[0]
    return np.hypot(c[1:harmonics + 1], c[harmonics + 1:]), float(np.max(np.abs(yu)))


def tone(time, signal, frequency, periods=None):
    """Peak amplitude of the `frequency` component (sin+cos+offset fit over the last whole periods)."""
    return float(_fit(time, signal, frequency, 1, periods)[0][0])


def thd_dbc(time, signal, fundamental, harmonics=5, periods=None):
    """20*log10(rss(amplitudes of harmonics 2..harmonics) / fundamental amplitude)."""
    if isinstance(harmonics, (bool, np.bool_)) or not isinstance(harmonics, (int, np.integer)) \
            or harmonics < 2:
        raise MeasureError(f"harmonics must be an integer >= 2, got {harmonics!r}")
    amp, peak = _fit(time, signal, fundamental, int(harmonics), periods)
    if amp[0] <= 1e-9 * peak or amp[0] == 0:
        raise MeasureError("fundamental is absent")
    h = math.sqrt(float(np.sum(amp[1:] ** 2)))
    return -math.inf if h == 0 else 20 * math.log10(h / amp[0])


def settling_time(time, signal, start, tolerance):
    """Time after start until the signal last leaves final value +/- tolerance; the final value is the last sample."""
    t, y = _xy(time, signal, "time", "signal", False)
    start, tolerance = _num(start, "start"), _num(tolerance, "tolerance")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} is outside the record {t[0]:g}..{t[-1]:g}")
    after = t >= start
    outside = np.nonzero(np.abs(y[after] - y[-1]) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    return float(t[after][outside[-1] + 1] - start)


def phase_margin(freq, loop):
    """180 degrees plus the phase of the loop gain where its magnitude first falls through 1."""
    f, l = _xy(freq, loop, "freq", "loop", True, positive_x=True)
    if not np.iscomplexobj(l):
        raise MeasureError("phase margin needs a complex loop gain")
    magnitude = np.abs(l)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above 1")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1 inside the sweep")
    i = below[0]
    phase = np.degrees(np.unwrap(np.angle(l)))
    x0, x1 = np.log10(magnitude[i - 1]), np.log10(magnitude[i])
    crossing = phase[i - 1] + (0 - x0) * (phase[i] - phase[i - 1]) / (x1 - x0)
    return float(180 + crossing)


def rejection_db(supply_amplitude, output_amplitude):
    """20*log10(supply/output): positive when the output is smaller than the supply ripple."""
    s, o = _num(supply_amplitude, "supply_amplitude"), _num(output_amplitude, "output_amplitude")
    if s <= 0 or o <= 0:
        raise MeasureError(f"amplitudes must be positive, got {s:g}, {o:g}")
    return 20 * math.log10(s / o)


def harmonic_rejection(time, supply, output, fundamental, harmonics, periods):
    """{frequency: rejection_db} of harmonics 1..harmonics of a supply ripple, each harmonic's supply and output
    amplitude fitted over the same last whole periods of the fundamental, where the harmonics are orthogonal."""
    f0 = _num(fundamental, "fundamental")
    for value, what in ((harmonics, "harmonics"), (periods, "periods")):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value < 1:
            raise MeasureError(f"{what} must be a positive integer, got {value!r}")
    if f0 <= 0:
        raise MeasureError("fundamental must be positive")
    found = {}
    for k in range(1, harmonics + 1):
        ripple = tone(time, supply, k * f0, k * periods)
        found[k * f0] = rejection_db(ripple, tone(time, output, k * f0, k * periods))
    return found


def worst(values, lower_is_worse=True):
    """(name, value) with the lowest value (or highest if lower_is_worse=False); first wins ties."""
    if not isinstance(values, Mapping) or not values:
        raise MeasureError("need a non-empty dict name -> value")
    items = [(k, _num(v, str(k))) for k, v in values.items()]
    pick = min if lower_is_worse else max
    return pick(items, key=lambda kv: kv[1])



def _code(code, what="code"):
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)):
        raise MeasureError(f"{what} must be an integer, got {code!r}")
    if not 0 <= code < TRIM_CODES:
        raise MeasureError(f"{what} {code} outside 0..{TRIM_CODES - 1}")
    return int(code)


def trim_factor(code):
    return TRIM_LO * (TRIM_HI / TRIM_LO) ** (_code(code) / (TRIM_CODES - 1))


def predict_code(f_measured, f_target, code_measured=4):
    """Code whose factor moves f_measured (taken at code_measured) nearest f_target in log; clipped."""
    fm, ft = _num(f_measured, "f_measured"), _num(f_target, "f_target")
    if fm <= 0 or ft <= 0:
        raise MeasureError("frequencies must be positive")
    ref = trim_factor(_code(code_measured, "code_measured"))
    err = [abs(math.log(fm * trim_factor(c) / ref / ft)) for c in range(TRIM_CODES)]
    return int(np.argmin(err))


def choose_code(errors):
    """Code with the smallest worst |relative error|; ties go to the lower code."""
    if not isinstance(errors, Mapping) or not errors:
        raise MeasureError("need a non-empty dict code -> list of errors")
    best = None
    for code in sorted(errors, key=lambda c: _code(c)):
        e = errors[code]
        e = _arr([e] if np.isscalar(e) else e, f"errors[{code}]")
        w = float(np.max(np.abs(e)))
        if best is None or w < best[1]:
            best = (int(code), w)
    return best[0]


def transconductance(freq, transadmittance, signed=False):
    """Real part of a transadmittance at the sweep's lowest point, positive unless signed."""
    f, y = _xy(freq, transadmittance, "freq", "transadmittance", True, positive_x=True)
    value = float(np.real(y[0]))
    if not signed and value <= 0:
        raise MeasureError(f"transconductance {value:g} S at {f[0]:g} Hz is not positive")
    return value


def admittance(freq, admittance, frequency):
    """(conductance at the lowest point, capacitance from the susceptance at frequency)."""
    f, y = _xy(freq, admittance, "freq", "admittance", True, positive_x=True)
    at = _num(frequency, "frequency")
    if not f[0] < at <= f[-1]:
        raise MeasureError(f"{at:g} Hz is not inside the sweep {f[0]:g}..{f[-1]:g}")
    susceptance = np.interp(np.log10(at), np.log10(f), np.imag(y))
    return float(np.real(y[0])), float(susceptance / (2 * np.pi * at))


def excess_phase_pole(freq, transadmittance, frequency):
    """The single pole that lags as much as the transadmittance does at frequency."""
    f, y = _xy(freq, transadmittance, "freq", "transadmittance", True, min_len=3, positive_x=True)
    if not np.iscomplexobj(y):
        raise MeasureError("excess phase needs a complex transadmittance")
    at = _num(frequency, "frequency")
    if not f[0] < at <= f[-1]:
        raise MeasureError(f"{at:g} Hz is not inside the sweep {f[0]:g}..{f[-1]:g}")
    if np.real(y[0]) <= 0:
        raise MeasureError("the transadmittance is not positive at the lowest point")
    phase = np.interp(np.log10(at), np.log10(f), np.unwrap(np.angle(y)))
    if not -np.pi / 2 < phase < 0:
        raise MeasureError(f"a phase of {np.degrees(phase):.3g} degrees at {at:g} Hz is no single lagging pole")
    return float(at / np.tan(-phase))


def cubic_term(x, y):
    """(g1, a3) of y = g1 (x + a3 x^3 + a5 x^5) fitted to the odd part of a transfer curve symmetric about zero."""
    x, y = _xy(x, y, "x", "y", False, min_len=7)
    if not np.allclose(x, -x[::-1], atol=1e-9 * np.max(np.abs(x))):
        raise MeasureError("the sweep is not symmetric about zero")
    odd = (y - y[::-1]) / 2
    basis = np.column_stack([x, x ** 3, x ** 5])
    g1, g3, _ = np.linalg.lstsq(basis, odd, rcond=None)[0]
    if g1 == 0:
        raise MeasureError("the transfer curve has no linear term")
    return float(g1), float(g3 / g1)


def dac_steps_pct(currents):
    """Each code's transconductance step in percent, from IE1 at successive codes, since gm follows 1/IE1."""
    current = _arr(currents, "currents")
    if current.size < 2:
        raise MeasureError("need IE1 at two codes or more")
    if np.any(current <= 0):
        raise MeasureError("IE1 must be positive at every code")
    return 100 * (current[:-1] / current[1:] - 1)


def step_error_pct(steps, nominal):
    """The largest departure of a step from the nominal step, both in percent."""
    return float(np.max(np.abs(_arr(steps, "steps") - _num(nominal, "nominal"))))


def backward_steps(steps):
    """How many steps move the transconductance down or not at all."""
    return int(np.count_nonzero(_arr(steps, "steps") <= 0))



def offset(x, y):
    """y at x = 0 of a transfer curve swept through zero, interpolated between its neighbouring points."""
    x, y = _xy(x, y, "x", "y", False)
    if not x[0] <= 0 <= x[-1]:
        raise MeasureError(f"the sweep {x[0]:g}..{x[-1]:g} does not pass through zero")
    return float(np.interp(0.0, x, y))

RATIONAL_ITERATIONS = 30
RATIONAL_FLOOR = 0.01


def _polynomial(coefficients, s):
    return sum(coefficient * s ** power for power, coefficient in enumerate(coefficients))


def rational_response(freq, numerator, denominator, reference):
    """A rational function of s / (2 pi reference), its coefficients from the constant up, at each frequency."""
    f = _arr(freq, "freq")
    s = 1j * f / _num(reference, "reference")
    return _polynomial(_arr(numerator, "numerator"), s) / _polynomial(_arr(denominator, "denominator"), s)


def _stable(denominator):
    """The denominator with its right half-plane roots reflected into the left half-plane, constant term 1."""
    roots = np.roots(denominator[::-1])
    if np.any(roots == 0):
        raise MeasureError("the fitted denominator has a root at zero")
    roots = np.where(roots.real > 0, -roots.conj(), roots)
    stable = np.real(np.poly(roots))[::-1]
    return stable / stable[0]


def rational_fit(freq, response, order, low, high, reference):
    """(numerator, denominator) of a real rational function of s / (2 pi reference), both of the given order and the
    denominator's constant 1, fitted to a complex response from low to high by Sanathanan-Koerner iterations.

    Every point is weighed by its own magnitude, floored at 1 % of the largest, so the fit is relative. Roots of the
    denominator in the right half-plane are reflected into the left, and the numerator is fitted again to the stable
    denominator."""
    f, h = _xy(freq, response, "freq", "response", True, positive_x=True)
    if not np.iscomplexobj(h):
        raise MeasureError("a rational fit needs a complex response")
    if isinstance(order, (bool, np.bool_)) or not isinstance(order, (int, np.integer)) or order < 1:
        raise MeasureError(f"order must be a positive integer, got {order!r}")
    low, high, reference = _num(low, "low"), _num(high, "high"), _num(reference, "reference")
    if not f[0] <= low < high <= f[-1] or reference <= 0:
        raise MeasureError(f"{low:g} to {high:g} Hz is not a band inside the sweep {f[0]:g}..{f[-1]:g}")
    band = (f >= low) & (f <= high)
    if np.count_nonzero(band) < 2 * order + 2:
        raise MeasureError(f"{np.count_nonzero(band)} points from {low:g} to {high:g} Hz are too few for order {order}")
    h = h[band]
    if not np.any(h):
        raise MeasureError("the response is zero over the band")
    s = 1j * f[band] / reference
    weight = 1 / (np.abs(h) + RATIONAL_FLOOR * np.max(np.abs(h)))
    powers = np.column_stack([s ** power for power in range(order + 1)])

    def solve(matrix, target):
        stacked = np.vstack([matrix.real, matrix.imag])
        return np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)[0]

    denominator = np.concatenate([[1.0], np.zeros(order)])
    for _ in range(RATIONAL_ITERATIONS):
        scale = weight / np.abs(_polynomial(denominator, s))
        found = solve(np.column_stack([powers, -h[:, None] * powers[:, 1:]]) * scale[:, None], h * scale)
        denominator = _stable(np.concatenate([[1.0], found[order + 1:]]))
    numerator = solve(powers * (weight / _polynomial(denominator, s))[:, None], h * weight)
    if not np.all(np.isfinite(numerator)) or not np.all(np.isfinite(denominator)):
        raise MeasureError("the rational fit did not converge")
    return numerator, denominator


def rational_error(freq, response, numerator, denominator, low, high, reference):
    """The largest error of a rational fit from low to high, relative to the response floored as the fit weighs it."""
    f, h = _xy(freq, response, "freq", "response", True, positive_x=True)
    band = (f >= _num(low, "low")) & (f <= _num(high, "high"))
    if not np.any(band):
        raise MeasureError(f"no point of the sweep lies from {low:g} to {high:g} Hz")
    fitted = rational_response(f[band], numerator, denominator, reference)
    floor = RATIONAL_FLOOR * np.max(np.abs(h[band]))
    return float(np.max(np.abs(fitted - h[band]) / (np.abs(h[band]) + floor)))



