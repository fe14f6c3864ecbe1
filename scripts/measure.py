"""Figure extraction for the channel benches.

Every function raises MeasureError when its input cannot give a trustworthy figure, so a bench
that misbehaves prints nothing instead of a wrong number.
"""

import math
import os
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

CARRIER_PERIOD = 4e-6          # s, 250 kHz, nominal
FILTER_F0 = 3e3                # Hz, Sallen-Key, nominal
FILTER_Q = 0.71
MIN_FIT_PERIODS = 32
FIT_EVALUATIONS = 200
SENSITIVITY_NOMINAL = 3.6e-3   # V/fF
TRACKING_REFERENCE = 0.36      # V, response to 100 fF
FULL_SCALE = 0.72              # V at OUT for 200 fF
BIAS_DESIGN_CURRENT = 10e-6    # A, each output of hacro_bias


class MeasureError(Exception):
    pass


# wrdata files

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(header)})")
        columns[name] = data[:, header.index(name)]
    return columns


def uniform(t, y, step):
    """Resample onto an even grid, so that period averages weigh time and not points."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise through at least two points")
    grid = np.arange(t[0], t[-1] + step / 2, step)
    return grid, np.interp(grid, t, y)


# carrier averages

def checked_record(t, y):
    """t and y as arrays, with t rising and both finite."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError("time and values differ in shape")
    if len(t) < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise through at least two points")
    if not np.all(np.isfinite(y)):
        raise MeasureError("non-finite values in the record")
    return t, y


def integral_at(t, y, points):
    """Integral of y's linear interpolant from t[0] to each point, exact at any point."""
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))])
    points = np.clip(np.asarray(points, dtype=float), t[0], t[-1])
    index = np.clip(np.searchsorted(t, points, side="right") - 1, 0, len(t) - 2)
    return cumulative[index] + 0.5 * (points - t[index]) * (y[index] + np.interp(points, t, y))


def period_means(t, y, ends, period):
    """Mean of y over one period before each of ends."""
    t, y = checked_record(t, y)
    ends = np.asarray(ends, dtype=float)
    if not period > 0:
        raise MeasureError("the period must be positive")
    if np.any(ends - period < t[0] - 1e-12) or np.any(ends > t[-1] + 1e-12):
        raise MeasureError("a window lies outside the record")
    return (integral_at(t, y, ends) - integral_at(t, y, ends - period)) / period


def period_mean(t, y, t_end, periods=4, period=CARRIER_PERIOD):
    """Mean of y over whole carrier periods that end at t_end."""
    t, y = checked_record(t, y)
    t_start = t_end - periods * period
    if t_start < t[0] - 1e-12 or t_end > t[-1] + 1e-12:
        raise MeasureError(f"window {t_start:.3e} to {t_end:.3e} s lies outside the record")
    return float(period_means(t, y, [t_end], periods * period)[0])


def carrier_period(t, dp, dn, threshold):
    """Carrier period from the rising edges of the demodulator's phases DP and DN."""
    found = []
    for name, level in (("DP", dp), ("DN", dn)):
        t, level = checked_record(t, level)
        above = level > threshold
        # The first rise can be the record's own start, where a phase leaves its operating-point level.
        rising = np.nonzero(~above[:-1] & above[1:])[0][1:]
        if len(rising) < 2:
            raise MeasureError(f"{name} rises fewer than three times")
        edges = t[rising] + (threshold - level[rising]) * (t[rising + 1] - t[rising]) / (
            level[rising + 1] - level[rising])
        period = (edges[-1] - edges[0]) / (len(edges) - 1)
        if np.any(np.abs(np.diff(edges) - period) > 0.1 * period):
            raise MeasureError(f"{name}'s edges are not evenly spaced")
        if t[-1] - edges[-1] > 2 * period:
            raise MeasureError(f"{name} stops {1e6 * (t[-1] - edges[-1]):.1f} us before the record's end")
        found.append(period)
    if abs(found[0] - found[1]) > 0.02 * found[0]:
        raise MeasureError(f"DP and DN repeat every {1e6 * found[0]:.4f} and {1e6 * found[1]:.4f} us")
    return 0.5 * (found[0] + found[1])


def moving_mean(t, y, period=CARRIER_PERIOD, step=None):
    """Average over one carrier period, trailing, on an even grid."""
    if step is None:
        step = period / 32
    grid, values = uniform(t, y, step)
    width = int(round(period / step))
    if width < 1 or width >= len(values):
        raise MeasureError("record shorter than one carrier period")
    kernel = np.ones(width) / width
    smooth = np.convolve(values, kernel, mode="valid")
    return grid[width - 1:], smooth


# channel figures

def tracking_error_pct(plateaus, sensitivity=SENSITIVITY_NOMINAL, reference=TRACKING_REFERENCE):
    """Worst plateau error against sensitivity * dC, in % of the 100 fF response."""
    if not plateaus:
        raise MeasureError("no plateau")
    errors = [abs(measured - sensitivity * dc_ff) for dc_ff, measured in plateaus]
    return 100.0 * max(errors) / reference


def sensitivity_mv_per_ff(v_low, v_high, dc_low_ff=-200.0, dc_high_ff=200.0):
    if dc_high_ff <= dc_low_ff:
        raise MeasureError("the high plateau must lie above the low one")
    return 1e3 * (v_high - v_low) / (dc_high_ff - dc_low_ff)


def settling_time(t, y, t_start, final, band):
    """Time after t_start from which y stays within band of final to the end of the record."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if band <= 0:
        raise MeasureError("the band must be positive")
    after = t >= t_start
    if not np.any(after):
        raise MeasureError("the record ends before the event")
    t = t[after]
    outside = np.abs(y[after] - final) > band
    if outside[-1]:
        raise MeasureError("still outside the band at the end of the record")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(t[last + 1] - t_start)


def startup_time(t, current, t_ramp_end, design=BIAS_DESIGN_CURRENT, tolerance=0.05):
    """Bias start-up after the ramp's end; no figure if the current never reaches half its design value."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    tail = t >= t[-1] - 0.02 * (t[-1] - t[0])
    final = float(np.mean(current[tail]))
    if not final >= 0.5 * design:
        raise MeasureError(f"final current {final:.3e} A is under half of {design:.1e} A: not started")
    return settling_time(t, current, t_ramp_end, final, tolerance * final)


def power_up_time(t, out_minus_vcm, expected_low, expected_high, band=0.02 * FULL_SCALE,
                  period=CARRIER_PERIOD):
    """Time from zero until OUT - VCM stays within band of its final value, which must be plausible."""
    grid, smooth = moving_mean(t, out_minus_vcm, period)
    final = period_mean(grid, smooth, grid[-1], periods=4, period=period)
    if not expected_low <= final <= expected_high:
        raise MeasureError(f"final OUT - VCM of {final:.4f} V lies outside {expected_low:.4f} to "
                           f"{expected_high:.4f} V: the channel did not come up")
    return settling_time(grid, smooth, grid[0], final, band) + grid[0]


class StepFit(NamedTuple):
    final: float       # V
    residual: float    # V rms over the fitted means
    sigma: float       # 1/s
    omega: float       # rad/s
    points: int


def fit_step_response(t, y, t_from, period, f0=FILTER_F0, q=FILTER_Q, evaluations=FIT_EVALUATIONS):
    """Final value of a second-order step response, y_inf + exp(-sigma t) (A cos(w t) + B sin(w t)),
    fitted to the carrier-period means of y from t_from to the end of the record.

    A sliding mean of that form has the same form with the same sigma and w, so the means are fitted
    directly. The fit searches sigma and w alone, from the filter's nominal f0 and Q, and solves
    y_inf, A and B by linear least squares at every step.
    """
    t, y = checked_record(t, y)
    if not period > 0:
        raise MeasureError("the period must be positive")
    count = int(np.floor((t[-1] - t_from) / period + 1e-9))
    if count < MIN_FIT_PERIODS:
        raise MeasureError(f"{max(count, 0)} whole periods after {1e3 * t_from:.3f} ms, "
                           f"the fit needs {MIN_FIT_PERIODS}")
    ends = t[-1] - period * np.arange(count)[::-1]
    means = period_means(t, y, ends, period)

    # time in units of 1/omega0, so that both searched values are near one
    omega0 = 2 * math.pi * f0
    scaled = (ends - ends[0]) * omega0

    def basis(shape):
        decay = np.exp(-shape[0] * scaled)
        return np.column_stack([np.ones_like(scaled), decay * np.cos(shape[1] * scaled),
                                decay * np.sin(shape[1] * scaled)])

    def coefficients(shape):
        return np.linalg.lstsq(basis(shape), means, rcond=None)[0]

    def residual(shape):
        return basis(shape) @ coefficients(shape) - means

    start = [1 / (2 * q), math.sqrt(max(1 - 1 / (4 * q * q), 0.0))]
    result = least_squares(residual, start, bounds=([0.05, 0.0], [5.0, 5.0]), max_nfev=evaluations)
    if result.status <= 0:
        raise MeasureError(f"the step response fit did not converge in {evaluations} evaluations")
    final = float(coefficients(result.x)[0])
    rms = float(np.sqrt(np.mean(residual(result.x) ** 2)))
    return StepFit(final, rms, float(result.x[0] * omega0), float(result.x[1] * omega0), count)
