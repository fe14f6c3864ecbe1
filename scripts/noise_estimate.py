"""Input-referred noise of the channel, estimated from .noise runs.

ngspice has no periodic noise analysis, so we combine stationary runs. The charge amplifier and
gain stage are chopped: the demodulator multiplies their output noise by the window function w(t)
(+1 while DP passes, -1 while DN passes, 0 while blanked) and the filter, whose first resistor only
conducts inside the windows, averages over the conducting fraction d. At baseband this gives

    S_out = (1/d^2) * sum over n != 0 of |c_n|^2 * S_chain(|n| fc)

where c_n are the Fourier coefficients of w(t). The demodulator's inverter and the filter are not
chopped and are taken from an in-band .noise run, with weight 1.
"""

import numpy as np

from measure import MeasureError


def window_coefficients(harmonics, windows, period):
    """|c_n|^2 for each n of harmonics, for windows given as (start, end, sign) within one period."""
    harmonics = np.asarray(harmonics, dtype=float)
    coefficients = np.zeros(len(harmonics), dtype=complex)
    for start, end, sign in windows:
        if not 0 <= start < end <= period:
            raise MeasureError(f"window {start:.3e} to {end:.3e} s does not lie inside one period")
        omega = 2 * np.pi * harmonics / period
        coefficients += sign * (np.exp(-1j * omega * start) - np.exp(-1j * omega * end)) / (1j * omega)
    return np.abs(coefficients / period) ** 2


def conducting_fraction(windows, period):
    return sum(end - start for start, end, _ in windows) / period


def chopped_density(densities, windows, period):
    """Baseband density after the blanked demodulator and the filter's averaging.

    densities maps harmonic number n (1, 2, ...) to the one-sided density at n*fc. Harmonics beyond
    the highest one given take its density, which is pessimistic where the chain rolls off.
    """
    if not densities:
        raise MeasureError("no noise density at the carrier")
    harmonics = np.array(sorted(densities))
    if harmonics[0] < 1 or np.any(harmonics != np.arange(1, len(harmonics) + 1)):
        raise MeasureError("densities must cover harmonics 1, 2, ... without a gap")
    values = np.array([densities[n] for n in harmonics], dtype=float)
    if np.any(~np.isfinite(values)) or np.any(values < 0):
        raise MeasureError("a density is negative or not finite")
    duty = conducting_fraction(windows, period)
    if not 0 < duty <= 1:
        raise MeasureError(f"conducting fraction {duty} is not in (0, 1]")
    weights = 2 * window_coefficients(harmonics, windows, period)
    mean_square = sum((end - start) for start, end, _ in windows) / period
    tail = mean_square - np.sum(weights)
    if tail < -1e-9:
        raise MeasureError("window coefficients exceed the mean square of the window")
    return float((np.sum(weights * values) + max(tail, 0.0) * values[-1]) / duty ** 2)


def band_rms(frequency, density, low=1.0, high=100.0):
    """rms over [low, high] of a one-sided density in V^2/Hz, trapezoidal on the given points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise through at least two points")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("a density is negative or not finite")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    return float(np.sqrt(np.trapezoid(density[inside], frequency[inside])))


def windows_from_levels(t, dp, dn, threshold, period):
    """DP and DN windows of the last whole period of a clock record, relative to its start."""
    t = np.asarray(t, dtype=float)
    start = t[-1] - period
    if start < t[0]:
        raise MeasureError("the clock record is shorter than one period")
    grid = np.linspace(start, t[-1], 4001)
    windows = []
    for trace, sign in ((dp, 1.0), (dn, -1.0)):
        high = np.interp(grid, t, np.asarray(trace, dtype=float)) > threshold
        edges = np.nonzero(np.diff(high.astype(int)))[0]
        if high[0] or high[-1]:
            # rotate so that no window straddles the record's ends
            raise MeasureError("a window straddles the period's start; choose another record end")
        if len(edges) != 2:
            raise MeasureError(f"expected one window per period, found {len(edges) / 2:g}")
        windows.append((grid[edges[0] + 1] - start, grid[edges[1] + 1] - start, sign))
    return windows


def input_noise_af(chopped_rms_v, unchopped_rms_v, sensitivity_v_per_f):
    if not sensitivity_v_per_f > 0:
        raise MeasureError("the chain's sensitivity must be positive")
    total = np.hypot(chopped_rms_v, unchopped_rms_v)
    return float(total / sensitivity_v_per_f * 1e18)


# ngspice messages that mean an analysis did not start from a solved operating point
OPERATING_POINT_TROUBLE = ("Transient op", "stepping failed", "Too many iterations", "simulation(s) aborted",
                           "Timestep too small", "timestep too small")


def operating_point_method(log, marker):
    """How the analyses after marker in an ngspice log reached their operating point.

    A transient fallback leaves the blocks wherever the short transient ended, so any trace of it,
    or of a failed analysis, rejects the run.
    """
    if marker not in log:
        raise MeasureError(f"the log never reaches '{marker}'")
    tail = log[log.index(marker):]
    for phrase in OPERATING_POINT_TROUBLE:
        if phrase in tail:
            raise MeasureError(f"'{phrase}' after '{marker}', so the operating point is not a solution")
    if "Starting dynamic gmin stepping" in tail or "Starting true gmin stepping" in tail:
        return "gmin stepping"
    return "Newton from the guess"


def device_terms(listing, prefix="onoise_total_"):
    """{device: V rms} from an ngspice 'print all' noise listing, each the root sum of its own terms.

    The integrated listing names its terms onoise_total_DEVICE_PART, and a one-point spectrum
    onoise_DEVICE_PART, which gives V/sqrt(Hz) instead.

    ngspice also lists a total per device, but for the kit's OSDI devices that line can carry another
    vector's value (an rppd's total was seen equal to its input-referred thermal term), so only
    the terms are used.
    """
    parts = {}
    for line in listing.splitlines():
        key, equals, value = line.partition("=")
        key = key.strip()
        if equals and key.startswith(prefix):
            parts.setdefault(key[len(prefix):], []).append(value)
    terms = {}
    for name, values in parts.items():
        # the owner is the longest listed name that this one extends by an underscore
        cuts = [index for index, character in enumerate(name) if character == "_"]
        owner = next((name[:index] for index in reversed(cuts) if name[:index] in parts), None)
        if owner is None:
            continue
        for value in values:
            try:
                number = float(value)
            except ValueError:
                raise MeasureError(f"{prefix}{name} is not a number") from None
            terms[owner] = terms.get(owner, 0.0) + number ** 2
    if not terms:
        raise MeasureError("no device terms in the noise listing")
    return {device: float(np.sqrt(value)) for device, value in terms.items()}


def device_label(name):
    """A device of the noise listing without ngspice's instance prefix."""
    return name[2:] if name.startswith("n.") else name


def negative_terms(listing):
    """Integrated noise terms of an ngspice 'print all' listing that are negative or not numbers."""
    found = []
    for line in listing.splitlines():
        key, equals, value = line.partition("=")
        key = key.strip()
        if not equals or not key.startswith("onoise_total"):
            continue
        try:
            number = float(value)
        except ValueError:
            found.append((key, value.strip()))
            continue
        if not np.isfinite(number) or number < 0:
            found.append((key, number))
    return found
