"""Parameters of the channel model from the block runs of benches/model.

Each fit takes plain arrays, so that the tests can feed it signals with a known answer, and raises
MeasureError where its input cannot give a trustworthy value.
"""

import math

import numpy as np

from measure import MeasureError, checked_record, integral_at
import noise_estimate

# every key of the parameter file, in the order written
KEYS = [
    "carrier_period_s", "dn_open_s", "dn_close_s", "dp_open_s", "dp_close_s",
    "csa_c1_v_per_ff", "csa_c2_v_per_ff2", "csa_c3_v_per_ff3", "csa_centre_v", "csa_low_v", "csa_high_v",
    "csa_tau_s", "csa_droop_tau_s",
    "gain_g1", "gain_g2_per_v", "gain_g3_per_v2", "gain_offset_v", "gain_low_v", "gain_high_v", "gain_tau_s",
    "inv_k1", "inv_k2_per_v", "inv_k3_per_v2", "inv_offset_v", "inv_low_v", "inv_high_v", "inv_tau_s",
    "switch_r_ohm",
    "demod_hold_tau_s", "demod_kick_v", "demod_kick_k1", "demod_kick_k2_per_v", "demod_kick_k3_per_v2",
    "lpf_r1_ohm", "lpf_r2_ohm", "lpf_c1_f", "lpf_c2_f", "lpf_gain", "lpf_offset_v", "lpf_low_v", "lpf_high_v",
    "fe_white_v2_hz", "fe_corner_hz", "be_white_v2_hz", "be_corner_hz",
    "offset_sigma_v",
]
POSITIVE = {"carrier_period_s", "dn_close_s", "dp_close_s", "csa_tau_s",
            "csa_droop_tau_s", "gain_tau_s", "inv_tau_s", "switch_r_ohm", "demod_hold_tau_s", "lpf_r1_ohm",
            "lpf_r2_ohm", "lpf_c1_f", "lpf_c2_f", "fe_white_v2_hz", "be_white_v2_hz"}

EDGE_BAND = (0.02, 0.3)   # share of the step in which the edge response is fitted
CSA_MIN_EDGE_FF = 150     # fF, smallest level whose edges are fitted


# crossings and means

def crossings(t, y, level, rising=True):
    """Times at which y crosses level, rising or falling, by linear interpolation."""
    t, y = checked_record(t, y)
    above = y > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[index] + (level - y[index]) * (t[index + 1] - t[index]) / (y[index + 1] - y[index])


def window_mean(t, y, start, end):
    """Mean of y's linear interpolant over [start, end]."""
    t, y = checked_record(t, y)
    if not end > start or start < t[0] - 1e-12 or end > t[-1] + 1e-12:
        raise MeasureError(f"window {start:.4e} to {end:.4e} s lies outside the record or is empty")
    return float((integral_at(t, y, end) - integral_at(t, y, start)) / (end - start))


def window_slope(t, y, start, end):
    """Least-squares slope of y over [start, end], from the record's own points."""
    t, y = checked_record(t, y)
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"fewer than five points between {start:.4e} and {end:.4e} s")
    return float(np.polyfit(t[inside] - start, y[inside], 1)[0])


# clock generator and driver

def clock_timing(t, plate1, dp, dn, refp, refn, vdd):
    """Carrier period, DN window from PLATE1's rise and DP window from its fall.

    PLATE1's edges are read at the middle of the references, DP and DN at VDD/2. Each value is the
    mean over every whole period of the record. The model puts PLATE1's fall at exactly half a period,
    while the driver's high half came out 0.5 ns short at tt, and the DP window closes within a
    nanosecond of the next rise. So the DP window is taken from the middle of the period, which keeps
    both windows' widths and keeps each inside the model's own half period.
    """
    t, plate1 = checked_record(t, plate1)
    middle = float(np.mean(0.5 * (np.asarray(refp) + np.asarray(refn))))
    rises = crossings(t, plate1, middle, rising=True)
    falls = crossings(t, plate1, middle, rising=False)
    if len(rises) < 2:
        raise MeasureError("PLATE1 rises fewer than twice")
    periods = np.diff(rises)
    period = float(np.mean(periods))
    if np.ptp(periods) > 0.01 * period:
        raise MeasureError("PLATE1's rising edges are not evenly spaced")
    dn_rises, dn_falls = crossings(t, dn, vdd / 2, True), crossings(t, dn, vdd / 2, False)
    dp_rises, dp_falls = crossings(t, dp, vdd / 2, True), crossings(t, dp, vdd / 2, False)

    def after(edges, time, limit):
        found = edges[(edges > time) & (edges < time + limit)]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} window edges in the half period from {1e6 * time:.3f} us")
        return float(found[0]) - time

    dn_open, dn_close, dp_open, dp_close = [], [], [], []
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > rise) & (falls < next_rise)]
        if len(fall) != 1:
            raise MeasureError("PLATE1 does not fall exactly once in a period")
        fall = float(fall[0])
        dn_open.append(after(dn_rises, rise, fall - rise + 0.01 * period))
        dn_close.append(after(dn_falls, rise, fall - rise + 0.01 * period))
        middle = rise + 0.5 * (next_rise - rise)
        dp_open.append(after(dp_rises, middle, next_rise - middle + 0.01 * period))
        dp_close.append(after(dp_falls, middle, next_rise - middle + 0.01 * period))
    timing = {
        "carrier_period_s": period,
        "dn_open_s": float(np.mean(dn_open)), "dn_close_s": float(np.mean(dn_close)),
        "dp_open_s": float(np.mean(dp_open)), "dp_close_s": float(np.mean(dp_close)),
    }
    for name in ("dn", "dp"):
        if not 0 < timing[f"{name}_open_s"] < timing[f"{name}_close_s"] <= period / 2:
            raise MeasureError(f"the {name.upper()} window does not lie inside its half period")
    return timing


# static transfers

def polynomial(x, y, degree=3, span=None):
    """Coefficients c0..c_degree of the least-squares polynomial of y over |x| <= span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError("x and y differ in shape")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("non-finite values in a transfer curve")
    if span is not None:
        inside = np.abs(x) <= span * (1 + 1e-9)
        x, y = x[inside], y[inside]
    if len(np.unique(np.round(x, 12))) < degree + 2:
        raise MeasureError(f"{len(np.unique(x))} distinct points for a polynomial of degree {degree}")
    if not (np.min(x) < 0 < np.max(x)):
        raise MeasureError("the points do not lie on both sides of zero")
    return np.polynomial.polynomial.polyfit(x, y, degree)


def limits(y):
    """Lowest and highest value of an output swept rail to rail."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or len(y) < 3 or not np.all(np.isfinite(y)):
        raise MeasureError("an output sweep is empty or not finite")
    low, high = float(np.min(y)), float(np.max(y))
    if not low < 0 < high:
        raise MeasureError(f"output limits {low:.4f} and {high:.4f} V do not bracket VCM")
    return low, high


def corner_tau(frequency, magnitude):
    """Time constant 1/(2 pi f_3dB) from the first -3 dB point of a response, against its lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise through at least three points")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise MeasureError("a response magnitude is zero, negative or not finite")
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the response never falls 3 dB below its lowest frequency")
    k = below[0]
    lf = np.log(frequency[k - 1:k + 1])
    lm = np.log(magnitude[k - 1:k + 1])
    f3db = math.exp(lf[0] + (math.log(target) - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0]))
    return 1 / (2 * math.pi * f3db)


# charge amplifier

def csa_levels(t, out, dcf, plate1, plate_middle, timing):
    """Window means and slopes of the CSA output in the last whole period of a run at one dC level.

    Returns [(x_ff, level_v, slope_v_per_s)] for the PLATE1-high half (x = -dC, DN window) and the
    PLATE1-low half (x = +dC, DP window), and the edges of that period for the edge-response fit.
    """
    t, out = checked_record(t, out)
    dc_ff = float(dcf[-1])
    period = timing["carrier_period_s"]
    rises = crossings(t, plate1, plate_middle, True)
    falls = crossings(t, plate1, plate_middle, False)
    rises = rises[rises + period / 2 + timing["dp_close_s"] <= t[-1] + 1e-12]
    if len(rises) == 0:
        raise MeasureError("no whole carrier period in the record")
    rise = float(rises[-1])
    if np.ptp(np.asarray(dcf)[t >= rise - 0.25 * period]) > 1e-6 * max(1.0, abs(dc_ff)):
        raise MeasureError("dC still moves in the last whole period")
    fall = falls[(falls > rise) & (falls < rise + 0.75 * period)]
    if len(fall) != 1:
        raise MeasureError("PLATE1 does not fall exactly once in the last period")
    fall = float(fall[0])
    points = []
    for x, edge, opens, closes in ((-dc_ff, rise, "dn_open_s", "dn_close_s"),
                                   (dc_ff, rise + period / 2, "dp_open_s", "dp_close_s")):
        start, end = edge + timing[opens], edge + timing[closes]
        points.append((x, window_mean(t, out, start, end), window_slope(t, out, start, end)))
    return points, (rise, fall)


def edge_tau(t, out, edge, before, after, window_open):
    """Time constant of the settling after one edge, from the part of the response between EDGE_BAND
    of the step, fitted as a straight line to log |out - after|."""
    t, out = checked_record(t, out)
    step = before - after
    if step == 0:
        raise MeasureError("an edge with no step")
    share = (out - after) / step
    inside = (t > edge) & (t < edge + window_open)
    # from the last time the response was outside the band's upper end
    outside = inside & (np.abs(share) > EDGE_BAND[1])
    if not np.any(outside):
        raise MeasureError("the edge response never leaves the fitted band")
    first = np.nonzero(outside)[0][-1] + 1
    chosen = inside & (np.arange(len(t)) >= first) & (share >= EDGE_BAND[0])
    index = np.nonzero(chosen)[0]
    # one unbroken stretch, so that a ring back does not enter the fit
    if len(index) > 1:
        gaps = np.nonzero(np.diff(index) > 1)[0]
        if len(gaps):
            index = index[:gaps[0] + 1]
    if len(index) < 4:
        raise MeasureError("fewer than four points of the edge response inside the fitted band")
    slope = np.polyfit(t[index], np.log(share[index]), 1)[0]
    if not slope < 0:
        raise MeasureError("the edge response does not decay")
    return -1 / slope


def csa_fit(runs, timing, fit_span_ff=300.0):
    """CSA parameters from the runs of csa.sp.

    runs is a list of dicts with the arrays time, out (against VCM), dcf, plate1 and the scalar
    plate_middle. Levels with |dC| up to fit_span_ff give the cubic, the larger one the limits.
    """
    if not runs:
        raise MeasureError("no CSA runs")
    points, halves, overload, taus = [], [], [], []
    for run in runs:
        found, (rise, fall) = csa_levels(run["time"], run["out"], run["dcf"], run["plate1"],
                                         run["plate_middle"], timing)
        dc_ff = abs(found[0][0])
        if dc_ff > fit_span_ff:
            overload.extend(level for _, level, _ in found)
            continue
        if dc_ff >= CSA_MIN_EDGE_FF:
            (_, high_half, _), (_, low_half, _) = found
            taus.append(edge_tau(run["time"], run["out"], rise, low_half, high_half, timing["dn_open_s"]))
            taus.append(edge_tau(run["time"], run["out"], fall, high_half, low_half, timing["dp_open_s"]))
        for pair in (found, zero_levels(run, timing)):
            points.extend(pair)
            halves.extend([0, 1])
    if not overload:
        raise MeasureError("no overload run beyond the fitted span")
    if not taus:
        raise MeasureError(f"no run at {CSA_MIN_EDGE_FF} fF or more for the edge response")
    x = np.array([p[0] for p in points])
    level = np.array([p[1] for p in points])
    slope = np.array([p[2] for p in points])
    c = polynomial(x, level, 3)
    if not c[1] < 0 and not c[1] > 0:
        raise MeasureError("the CSA gain is zero")

    # Droop: the output moves back toward its centre at a rate proportional to its distance. Each
    # half period gets its own intercept, because the PLATE1-low half showed a slope of several
    # hundred V/s at every level after a start in settle mode.
    halves = np.array(halves)
    basis = np.column_stack([level - c[0], halves == 0, halves == 1]).astype(float)
    droop = np.linalg.lstsq(basis, slope, rcond=None)[0][0]
    if not droop < 0:
        raise MeasureError(f"the CSA output moves away from its centre inside a half period ({droop:.3g} /s)")
    low, high = min(overload), max(overload)
    if not low < c[0] < high:
        raise MeasureError("the overload levels do not bracket the CSA's centre")
    return {
        "csa_c1_v_per_ff": float(c[1]), "csa_c2_v_per_ff2": float(c[2]), "csa_c3_v_per_ff3": float(c[3]),
        "csa_centre_v": float(c[0]), "csa_low_v": float(low), "csa_high_v": float(high),
        "csa_tau_s": float(np.mean(taus)), "csa_droop_tau_s": float(-1 / droop),
    }


def zero_levels(run, timing):
    """Window means of the CSA output in the whole period before dC moves away from zero."""
    t, dcf = run["time"], np.asarray(run["dcf"])
    moving = np.nonzero(np.abs(dcf) > 1e-6)[0]
    if len(moving) == 0:
        raise MeasureError("dC never leaves zero")
    t_move = t[moving[0] - 1] if moving[0] > 0 else t[0]
    rises = crossings(t, run["plate1"], run["plate_middle"], True)
    rises = rises[rises + timing["carrier_period_s"] / 2 + timing["dp_close_s"] <= t_move + 1e-12]
    if len(rises) == 0:
        raise MeasureError("no whole period at dC = 0 before the ramp")
    kept = t <= t_move
    found, _ = csa_levels(t[kept], run["out"][kept], dcf[kept], run["plate1"][kept], run["plate_middle"], timing)
    return found


# demodulator switches

def switch_resistance(v_source, v_out, v_load, load_ohm, span, centre):
    """Mean on-resistance of a passing switch from its drop and the current in a bench load,
    over the points with |v_source - centre| <= span."""
    v_source, v_out, v_load = (np.asarray(v, dtype=float) for v in (v_source, v_out, v_load))
    if not load_ohm > 0:
        raise MeasureError("the load resistance must be positive")
    current = (v_load - v_out) / load_ohm
    chosen = (np.abs(v_source - centre) <= span) & (np.abs(current) > 1e-9)
    if np.count_nonzero(chosen) < 3:
        raise MeasureError("fewer than three points with current in the switch")
    resistance = (v_out[chosen] - v_source[chosen]) / current[chosen]
    if not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
        raise MeasureError("a switch shows zero or negative resistance")
    return float(np.mean(resistance))


# demodulator output in the blanking

HOLD_FIT = (20e-9, 120e-9)   # s after a close over which the output's decay is fitted
HOLD_MIN_V = 1e-3            # smallest distance from x at which a decay point is used
BEFORE_CLOSE = (60e-9, 5e-9)  # s before a close over which the passed level is read


def window_closes(t, demo, x, dp, dn, vdd, skip):
    """(passed level, integral of demo - x from the close to the next opening, mean x, decay time
    constant or None) of every DP and DN close after skip seconds that another window follows."""
    t, demo = checked_record(t, demo)
    _, x = checked_record(t, x)
    found = []
    for gate, other in ((dp, dn), (dn, dp)):
        opens = crossings(t, other, vdd / 2, rising=True)
        for close in crossings(t, gate, vdd / 2, rising=False):
            later = opens[opens > close]
            if close < skip or not len(later):
                continue
            opening = float(later[0])
            level = window_mean(t, demo, close - BEFORE_CLOSE[0], close - BEFORE_CLOSE[1])
            held = window_mean(t, demo - x, close, opening) * (opening - close)
            x_mean = window_mean(t, x, close, opening)
            chosen = (t > close + HOLD_FIT[0]) & (t < close + HOLD_FIT[1])
            distance = (demo - x)[chosen]
            tau = None
            if np.count_nonzero(chosen) >= 5 and np.all(np.abs(distance) > HOLD_MIN_V) and \
                    np.all(np.sign(distance) == np.sign(distance[0])):
                slope = np.polyfit(t[chosen], np.log(np.abs(distance)), 1)[0]
                if slope < 0:
                    tau = -1 / slope
            found.append((level, held, x_mean, tau))
    return found


def demod_hold(closes, span=None):
    """Time constant of the floating demodulator output and the cubic of its step at a close.

    closes holds (passed level, integral of demo - x over the blanking, mean x, time constant or
    None) about VCM. The node's charge leaves through R1 with tau = R1 C, so the integral is
    tau (level + kick - x) once the decay has run out, and the kick is what remains of it.
    """
    if len(closes) < 5:
        raise MeasureError(f"{len(closes)} window closes, too few for the demodulator's kick")
    taus = [tau for *_, tau in closes if tau is not None]
    if len(taus) < 2:
        raise MeasureError("fewer than two closes with a clean decay of the demodulator output")
    tau = float(np.mean(taus))
    if np.ptp(taus) > 0.2 * tau:
        raise MeasureError(f"the decay after a close varies from {min(taus):.3g} to {max(taus):.3g} s")
    level = np.array([c[0] for c in closes])
    kick = np.array([held / tau - (passed - x_mean) for passed, held, x_mean, _ in closes])
    c = polynomial(level, kick, 3, span)
    return {"demod_hold_tau_s": tau, "demod_kick_v": float(c[0]), "demod_kick_k1": float(c[1]),
            "demod_kick_k2_per_v": float(c[2]), "demod_kick_k3_per_v2": float(c[3])}


# Sallen-Key

def denominator(frequency, response, gain, top):
    """a and b of gain / H = 1 + j w a - w^2 b, least squares over frequencies up to top."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    chosen = frequency <= top
    if np.count_nonzero(chosen) < 4:
        raise MeasureError("fewer than four frequencies for the filter fit")
    if not np.all(np.isfinite(response[chosen])) or np.any(response[chosen] == 0):
        raise MeasureError("a filter response is zero or not finite")
    omega = 2 * math.pi * frequency[chosen]
    d = gain / response[chosen]
    a = float(np.sum(d.imag * omega) / np.sum(omega ** 2))
    b = float(np.sum((1 - d.real) * omega ** 2) / np.sum(omega ** 4))
    return a, b


def sallen_key(frequency, response_a, response_b, source_a, source_b, gain, top=10e3, iterations=20):
    """R1, R2, C1, C2 of a Sallen-Key low pass with buffer gain k from its responses with two source
    resistances in series with R1.

    With R = R1 + Rs, the denominator is 1 + s (C2 (R + R2) + C1 R (1 - k)) + s^2 R R2 C1 C2, so b gives
    R2 C1 C2 and R1 from the two runs, and a then gives C2 and R2. The C1 (1 - k) term is small for
    a follower and is solved by iteration.
    """
    if not source_b != source_a:
        raise MeasureError("the two source resistances must differ")
    a_a, b_a = denominator(frequency, response_a, gain, top)
    a_b, b_b = denominator(frequency, response_b, gain, top)
    product = (b_b - b_a) / (source_b - source_a)    # R2 C1 C2
    if not product > 0:
        raise MeasureError("the larger source resistance does not slow the filter")
    r1 = b_a / product - source_a
    c1 = 0.0
    for _ in range(iterations):
        c2 = ((a_b - a_a) - c1 * (1 - gain) * (source_b - source_a)) / (source_b - source_a)
        if not c2 > 0:
            raise MeasureError("C2 from the two denominators is not positive")
        r2 = (a_a - c1 * (r1 + source_a) * (1 - gain)) / c2 - r1 - source_a
        if not r2 > 0:
            raise MeasureError("R2 from the two denominators is not positive")
        c1 = product / (r2 * c2)
    values = {"lpf_r1_ohm": r1, "lpf_r2_ohm": r2, "lpf_c1_f": c1, "lpf_c2_f": c2}
    for name, value in values.items():
        if not value > 0 or not math.isfinite(value):
            raise MeasureError(f"{name} from the filter fit is {value}")
    return {name: float(value) for name, value in values.items()}


# noise

def band_power(frequency, density, low=1.0, high=100.0):
    """Integral of a density over [low, high], trapezoidal in log f on f S(f), which is exact for 1/f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rise through at least two points")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("a noise density is zero, negative or not finite")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    f, d = frequency[inside], density[inside]
    return float(np.trapezoid(f * d, np.log(f)))


def band_white_and_corner(frequency, density, low=1.0, high=100.0):
    """white and corner of S(f) = white (1 + corner / f) with the band's power and the density at its top.

    The demodulator and filter's density falls faster than 1/f in the band, so no such S(f) passes
    through both ends. We keep the power over the band, which sets the noise figure, and the density
    at the top, where the white floor shows most.
    """
    power = band_power(frequency, density, low, high)
    frequency = np.asarray(frequency, dtype=float)
    top = np.nonzero(np.abs(frequency / high - 1) < 1e-6)[0]
    if len(top) != 1:
        raise MeasureError(f"no density at {high:g} Hz")
    s_top = float(np.asarray(density, dtype=float)[top[0]])
    # power = white (high - low) + flicker ln(high / low), s_top = white + flicker / high
    flicker = (power - (high - low) * s_top) / (math.log(high / low) - (high - low) / high)
    white = s_top - flicker / high
    if not white > 0:
        raise MeasureError("the band's power and its top density leave no white floor")
    if not flicker >= 0:
        raise MeasureError("the band holds less power than its top density gives")
    return white, flicker / white


def chopped_white(densities, windows, period):
    """White density at the gain stage output that gives the same chopped baseband noise as the
    densities at the carrier's harmonics, through the same windows."""
    chopped = noise_estimate.chopped_density(densities, windows, period)
    duty = noise_estimate.conducting_fraction(windows, period)
    mean = sum(sign * (end - start) for start, end, sign in windows) / period
    folded = (duty - mean ** 2) / duty ** 2
    if not folded > 0:
        raise MeasureError("the windows fold no noise")
    return chopped / folded


def front_end_corner(white, f_low, s_low):
    """corner of white (1 + corner / f) that gives s_low at f_low.

    At 1 Hz the gain stage output carries mostly the pseudo-resistor's noise through the CSA, some
    tens of uV/rtHz, so the corner comes out near 100 kHz. The demodulator's two windows cancel that
    part to within their difference in width, which is what the model reproduces with it.
    """
    if not white > 0 or not f_low > 0 or not s_low > 0:
        raise MeasureError("noise densities and frequency must be positive")
    if s_low <= white:
        raise MeasureError(f"the density at {f_low:g} Hz lies under the white floor")
    return f_low * (s_low / white - 1)


# parameter file

def check_params(params):
    """Every key present, known, finite, and positive where it must be."""
    missing = [key for key in KEYS if key not in params]
    unknown = [key for key in params if key not in KEYS]
    if missing:
        raise MeasureError(f"missing parameters: {', '.join(missing)}")
    if unknown:
        raise MeasureError(f"unknown parameters: {', '.join(unknown)}")
    for key in KEYS:
        value = params[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{key} is not a finite number")
        if key in POSITIVE and not value > 0:
            raise MeasureError(f"{key} must be positive, is {value}")


def format_params(params, header=()):
    check_params(params)
    lines = [f"# {line}" for line in header]
    lines += [f"{key} = {params[key]:.10g}" for key in KEYS]
    return "\n".join(lines) + "\n"


def read_offsets(text, corner):
    """offset_sigma_v of one corner from a table of 'corner sigma' rows."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"offset table line {number}: expected corner and sigma")
        try:
            sigma = float(fields[1])
        except ValueError:
            raise MeasureError(f"offset table line {number}: not a number") from None
        if not math.isfinite(sigma) or sigma < 0:
            raise MeasureError(f"offset table line {number}: sigma out of range")
        if fields[0] in found:
            raise MeasureError(f"offset table: corner {fields[0]} twice")
        found[fields[0]] = sigma
    if corner not in found:
        raise MeasureError(f"offset table has no corner {corner} (has {', '.join(sorted(found)) or 'none'})")
    return {"offset_sigma_v": found[corner]}
