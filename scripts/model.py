"""Runner of the channel's real-number model (build/model/hacro_model) and its long records."""

import argparse
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure import FULL_SCALE, MeasureError

ROOT = Path(__file__).resolve().parents[1]
MODEL_BINARY = ROOT / "build" / "model" / "hacro_model"
TICKS_PER_PERIOD = 160

KEYS = (
    "carrier_period_s", "dn_open_s", "dn_close_s", "dp_open_s", "dp_close_s",
    "csa_c1_v_per_ff", "csa_c2_v_per_ff2", "csa_c3_v_per_ff3", "csa_centre_v", "csa_low_v",
    "csa_high_v", "csa_tau_s", "csa_droop_tau_s",
    "gain_g1", "gain_g2_per_v", "gain_g3_per_v2", "gain_offset_v", "gain_low_v", "gain_high_v",
    "gain_tau_s",
    "inv_k1", "inv_k2_per_v", "inv_k3_per_v2", "inv_offset_v", "inv_low_v", "inv_high_v", "inv_tau_s",
    "switch_r_ohm", "demod_hold_tau_s", "demod_kick_v", "demod_kick_k1", "demod_kick_k2_per_v",
    "demod_kick_k3_per_v2", "lpf_r1_ohm", "lpf_r2_ohm", "lpf_c1_f", "lpf_c2_f", "lpf_gain", "lpf_offset_v",
    "lpf_low_v", "lpf_high_v",
    "fe_white_v2_hz", "fe_corner_hz", "be_white_v2_hz", "be_corner_hz",
    "offset_sigma_v",
)
POSITIVE = ("carrier_period_s", "csa_tau_s", "csa_droop_tau_s", "gain_tau_s", "inv_tau_s", "switch_r_ohm",
            "demod_hold_tau_s", "lpf_r1_ohm", "lpf_r2_ohm", "lpf_c1_f", "lpf_c2_f")
NOT_NEGATIVE = ("fe_white_v2_hz", "fe_corner_hz", "be_white_v2_hz", "be_corner_hz", "offset_sigma_v")
LIMITS = (("CSA", "csa"), ("gain stage", "gain"), ("inverter", "inv"), ("filter", "lpf"))

# settled_outputs: ramp, hold and the averaged tail
RAMP_S = 20e-6
HOLD_S = 1e-3
TAIL_S = 0.25e-3


class ModelError(MeasureError):
    pass


# parameter file

def parse_number(text, where):
    # float() also takes nan, inf and underscores, which the model refuses
    stripped = text.strip()
    if not stripped or any(c not in "0123456789+-.eE" for c in stripped):
        raise ModelError(f"{where}: '{stripped}' is not a number")
    try:
        value = float(stripped)
    except ValueError:
        raise ModelError(f"{where}: '{stripped}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: '{stripped}' is not a finite number")
    return value


def read_params(path):
    """The parameter file as {key: value}, with the model's own checks."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path}: no such file")
    params = {}
    lines = path.read_text().splitlines()
    if not lines:
        raise ModelError(f"parameter file {path}: empty")
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if text.count("=") != 1:
            raise ModelError(f"{path} line {number}: expected 'name = value', found '{text}'")
        name, value = (part.strip() for part in text.split("="))
        if not name or not value:
            raise ModelError(f"{path} line {number}: expected 'name = value', found '{text}'")
        if not all(c.isalnum() or c == "_" for c in name):
            raise ModelError(f"{path} line {number}: '{name}' is not a key name")
        if name in params:
            raise ModelError(f"{path} line {number}: key {name} given twice")
        params[name] = parse_number(value, f"{path} line {number}, key {name}")
    for name in params:
        if name not in KEYS:
            raise ModelError(f"parameter file {path}: unknown key {name}")
    for name in KEYS:
        if name not in params:
            raise ModelError(f"parameter file {path}: key {name} is missing")
    check_params(params)
    return params


def check_params(params):
    for name in POSITIVE:
        if not params[name] > 0:
            raise ModelError(f"parameter file: {name} = {params[name]:g} must be positive")
    for name in NOT_NEGATIVE:
        if params[name] < 0:
            raise ModelError(f"parameter file: {name} = {params[name]:g} must not be negative")
    period = params["carrier_period_s"]
    for window in ("dn", "dp"):
        opening, closing = params[f"{window}_open_s"], params[f"{window}_close_s"]
        label = window.upper()
        if not 0 <= opening < period:
            raise ModelError(f"parameter file: the {label} window opens {opening:g} s after its plate "
                             f"edge, outside one period")
        if not closing > opening:
            raise ModelError(f"parameter file: the {label} window has zero or negative duty "
                             f"({opening:g} to {closing:g} s)")
        if closing - opening > 0.5 * period * (1 + 1e-9):
            raise ModelError(f"parameter file: the {label} window ({opening:g} to {closing:g} s) is "
                             f"longer than half a period")
    for label, prefix in LIMITS:
        if not params[f"{prefix}_high_v"] > params[f"{prefix}_low_v"]:
            raise ModelError(f"parameter file: {label} limits are empty")


def windows(params):
    """(start, end, sign) of DP (+1) and DN (-1) within one period from PLATE1's rising edge,
    a window that runs past the period's end split in two."""
    period = params["carrier_period_s"]
    spans = ((params["dp_open_s"] + period / 2, params["dp_close_s"] + period / 2, 1.0),
             (params["dn_open_s"], params["dn_close_s"], -1.0))
    pieces = []
    for start, end, sign in spans:
        start, end = start % period, start % period + (end - start)
        if end <= period:
            pieces.append((start, end, sign))
        else:
            pieces.append((start, period, sign))
            pieces.append((0.0, end - period, sign))
    return pieces


def duty(params):
    return sum(end - start for start, end, _ in windows(params)) / params["carrier_period_s"]


# runs

def write_stimulus(path, stimulus):
    points = np.asarray(stimulus, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) == 0:
        raise ModelError("the stimulus must be (time_s, dcf_ff) pairs")
    if not np.all(np.isfinite(points)) or np.any(np.diff(points[:, 0]) < 0):
        raise ModelError("stimulus times must be finite and must not run backwards")
    with open(path, "w") as handle:
        for time_s, dcf_ff in points:
            handle.write(f"{time_s:.12e} {dcf_ff:.9g}\n")


def read_output(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise ModelError(f"{path}: the model wrote nothing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: expected three finite columns")
    return data[:, 0], data[:, 1], data[:, 2]


def run(params_path, stimulus, workdir, seed=1, noise=False, average_periods=1, stop_s=None,
        ticks_per_period=TICKS_PER_PERIOD, name="run"):
    """Runs the model on a dC stimulus; returns (time_s, dcf_ff, out_v), OUT against VCM averaged
    over blocks of average_periods carrier periods, each stamped with the block's end."""
    read_params(params_path)
    if not MODEL_BINARY.is_file():
        raise ModelError(f"{MODEL_BINARY}: no such file; run make model")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    stimulus_path = workdir / f"{name}_stimulus.txt"
    out_path = workdir / f"{name}_out.txt"
    write_stimulus(stimulus_path, stimulus)
    if out_path.exists():
        out_path.unlink()
    command = [str(MODEL_BINARY), f"+params={Path(params_path).resolve()}", f"+stimulus={stimulus_path}",
               f"+out={out_path}", f"+seed={int(seed)}", f"+noise={1 if noise else 0}",
               f"+average={int(average_periods)}", f"+ticks={int(ticks_per_period)}"]
    if stop_s is not None:
        command.append(f"+stop={stop_s:.12e}")
    result = subprocess.run(command, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        message = [line for line in (result.stdout + result.stderr).splitlines() if "Fatal" in line
                   or "Error" in line]
        raise ModelError(f"the model exited with {result.returncode}: "
                         f"{message[0] if message else result.stderr.strip()[-300:]}")
    return read_output(out_path)


def settled_outputs(params_path, points_ff, workdir, seed=1, ticks_per_period=TICKS_PER_PERIOD):
    """OUT against VCM at each dC, each from dC = 0 by a 20 us ramp and a 1 ms hold, the mean of
    the hold's last 0.25 ms in whole periods. Noise off."""
    params = read_params(params_path)
    period = params["carrier_period_s"]
    periods = int(TAIL_S / period + 1e-9)
    if periods < 1:
        raise ModelError("the carrier period is longer than the averaged tail")
    outputs = []
    for index, point in enumerate(points_ff):
        stimulus = [(0.0, 0.0), (RAMP_S, point), (RAMP_S + HOLD_S, point)]
        _, dcf, out = run(params_path, stimulus, workdir, seed=seed, noise=False, average_periods=1,
                          ticks_per_period=ticks_per_period, name=f"settled_{index:03d}")
        if len(out) < periods or abs(dcf[-1] - point) > 1e-6 * max(1.0, abs(point)):
            raise ModelError(f"settled run at {point:g} fF ended early or off its point")
        outputs.append(float(np.mean(out[-periods:])))
    return np.array(outputs)


# figures

def sensitivity_mv_per_ff(points, outputs, low=-200.0, high=200.0):
    """Slope between dC = low and dC = high, in mV/fF."""
    points = np.asarray(points, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if points.shape != outputs.shape:
        raise ModelError("points and outputs differ in length")
    if not np.all(np.isfinite(outputs)):
        raise ModelError("an output is not finite")
    at_low = np.nonzero(np.isclose(points, low, atol=1e-9))[0]
    at_high = np.nonzero(np.isclose(points, high, atol=1e-9))[0]
    if len(at_low) != 1 or len(at_high) != 1:
        raise ModelError(f"the points must hold {low:g} and {high:g} fF once each")
    return float((outputs[at_high[0]] - outputs[at_low[0]]) / (high - low) * 1e3)


def best_fit(points, outputs):
    points = np.asarray(points, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(points) < 3 or points.shape != outputs.shape:
        raise ModelError("a line fit needs at least three points and as many outputs")
    if not np.all(np.isfinite(outputs)):
        raise ModelError("an output is not finite")
    slope, intercept = np.polyfit(points, outputs, 1)
    return slope, intercept, outputs - (slope * points + intercept)


def nonlinearity_pct(points, outputs):
    """Largest deviation from the least-squares line, in % of FULL_SCALE."""
    _, _, deviation = best_fit(points, outputs)
    return float(np.max(np.abs(deviation)) / FULL_SCALE * 100)


def stated_error(params):
    """The model's error against c1 * g1 * lpf_gain times the windows' mean demodulator gain.

    'dp' and 'dn' are the signed relative errors of each window from the droop of the charge on
    Cf and from the lags' settling after each edge, to first order. 'filter' bounds the relative
    error of settled_outputs from the filter's ringing left at the start of the averaged tail.
    """
    period = params["carrier_period_s"]
    half = period / 2
    droop = params["csa_droop_tau_s"]
    taus_dp = [params["csa_tau_s"], params["gain_tau_s"]]
    taus_dn = taus_dp + [params["inv_tau_s"]]
    parts = {}
    for label, opening, closing, taus in (("dp", params["dp_open_s"], params["dp_close_s"], taus_dp),
                                          ("dn", params["dn_open_s"], params["dn_close_s"], taus_dn)):
        # times from the edge that starts the window's half-period
        opening, closing = opening % half, opening % half + closing - opening
        # x decays from its value just after the edge, which exceeds dC by T / (4 tau)
        droop_error = (half - opening - closing) / (2 * droop)
        # the lags' residue after a step of twice the level, averaged over the window
        settle_error = -2 * cascade_residue_mean(taus, opening, closing)
        parts[label] = droop_error + settle_error

    # Sallen-Key with R1 / duty: s^2 R1 R2 C1 C2 + s C2 (R1 + R2) + 1
    r1 = (params["lpf_r1_ohm"] + params["switch_r_ohm"]) / duty(params)
    r2, c1, c2 = params["lpf_r2_ohm"], params["lpf_c1_f"], params["lpf_c2_f"]
    omega = 1 / math.sqrt(r1 * r2 * c1 * c2)
    damping = c2 * (r1 + r2) * omega / 2
    if damping < 1:
        decay, envelope = damping * omega, 1 / math.sqrt(1 - damping ** 2)
    else:
        decay, envelope = omega * (damping - math.sqrt(damping ** 2 - 1)), 2.0
    parts["filter"] = envelope * math.exp(-decay * (HOLD_S - TAIL_S))
    return parts


def cascade_residue_mean(taus, opening, closing):
    """Mean over [opening, closing] of the unit-step residue of a chain of first-order lags."""
    # equal lags are spread by 0.1% each, since the formula needs distinct time constants
    taus = [tau * (1 + 1e-3 * index) for index, tau in enumerate(sorted(taus))]
    total = 0.0
    for i, tau in enumerate(taus):
        weight = 1.0
        for j, other in enumerate(taus):
            if j != i:
                weight *= tau / (tau - other)
        total += weight * tau * (math.exp(-opening / tau) - math.exp(-closing / tau))
    return total / (closing - opening)


def expected_sensitivity_mv_per_ff(params):
    """Small-signal sensitivity that the equations give, with the stated error included.

    R1 carries the window's level for the window's length through R1 + switch, and after each close
    the charge tau_hold / R1 (1 + k1) level of the floating demodulator output. The filter settles
    where the two sums of charge balance.
    """
    parts = stated_error(params)
    period = params["carrier_period_s"]
    half = period / 2
    dp_time = params["dp_close_s"] - params["dp_open_s"]
    dn_time = params["dn_close_s"] - params["dn_open_s"]
    sign = window_sign(params)
    dp_gain = sign["dp"] * (1 + parts["dp"])
    dn_gain = sign["dn"] * -params["inv_k1"] * (1 + parts["dn"])

    # blanking after each close, until the other window opens
    tau = params["demod_hold_tau_s"]
    after_dp = (params["dn_open_s"] - (half + params["dp_close_s"])) % period
    after_dn = (half + params["dp_open_s"] - params["dn_close_s"]) % period
    hold_dp = tau * -math.expm1(-after_dp / tau)
    hold_dn = tau * -math.expm1(-after_dn / tau)
    r1 = params["lpf_r1_ohm"]
    r1_switch = r1 + params["switch_r_ohm"]
    kick = 1 + params["demod_kick_k1"]
    window_charge = (dp_time * dp_gain + dn_time * dn_gain) / r1_switch
    hold_charge = kick * (hold_dp * dp_gain + hold_dn * dn_gain) / r1
    mean_gain = (window_charge + hold_charge) / ((dp_time + dn_time) / r1_switch + (hold_dp + hold_dn) / r1)
    return params["csa_c1_v_per_ff"] * params["gain_g1"] * params["lpf_gain"] * mean_gain * 1e3


def window_sign(params):
    """+1 for a window in its own half-period, -1 for one that lies in the other half."""
    period = params["carrier_period_s"]
    signs = {}
    for window in ("dp", "dn"):
        middle = 0.5 * (params[f"{window}_open_s"] + params[f"{window}_close_s"]) % period
        signs[window] = 1.0 if middle < period / 2 else -1.0
    return signs


# records

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def recovery_time(t, out, t_from, final, band):
    """Time from t_from until OUT stays within band of final; raises if it never settles."""
    after = t > t_from
    if not np.any(after):
        raise ModelError("no output after the overload")
    outside = np.nonzero(after & (np.abs(out - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise ModelError("OUT has not settled by the end of the record")
    return float(t[last] - t_from)


def linearity_record(params_path, workdir, seed=1):
    params = read_params(params_path)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()

    points = np.linspace(-200.0, 200.0, 41)
    outputs = settled_outputs(params_path, points, workdir / "sweep", seed=seed)
    slope, intercept, deviation = best_fit(points, outputs)
    with open(workdir / "linearity_points.txt", "w") as handle:
        handle.write("# dcf_ff out_v\n")
        for point, output in zip(points, outputs):
            handle.write(f"{point:.3f} {output:.9e}\n")
    with open(workdir / "linearity_deviation.txt", "w") as handle:
        handle.write("# dcf_ff deviation_v deviation_pct_fs\n")
        for point, value in zip(points, deviation):
            handle.write(f"{point:.3f} {value:.6e} {100 * value / FULL_SCALE:.6f}\n")
    figures = {
        "sensitivity_mv_per_ff": sensitivity_mv_per_ff(points, outputs),
        "fit_slope_mv_per_ff": slope * 1e3,
        "fit_intercept_mv": intercept * 1e3,
        "nonlinearity_pct": nonlinearity_pct(points, outputs),
        "expected_sensitivity_mv_per_ff": expected_sensitivity_mv_per_ff(params),
    }
    for point, value in zip(points, deviation):
        name = f"{'m' if point < 0 else 'p'}{abs(point):.0f}"
        figures[f"deviation_{name}ff_pct_fs"] = 100 * value / FULL_SCALE

    # overload to +-1000 fF with the carrier running, held, then +100 fF
    final = settled_outputs(params_path, [100.0], workdir / "final", seed=seed)[0]
    band = 0.02 * abs(final)
    figures["final_100ff_mv"] = final * 1e3
    for label, level in (("plus", 1000.0), ("minus", -1000.0)):
        end_of_hold = RAMP_S + 100e-6
        back = end_of_hold + RAMP_S
        stimulus = [(0.0, 0.0), (RAMP_S, level), (end_of_hold, level), (back, 100.0),
                    (back + 2e-3, 100.0)]
        t, _, out = run(params_path, stimulus, workdir / "overload", seed=seed, name=f"overload_{label}")
        figures[f"overload_{label}_1000ff_peak_mv"] = float(np.max(np.abs(out[t <= back]))) * 1e3
        figures[f"recovery_after_{label}_1000ff_us"] = recovery_time(t, out, back, final, band) * 1e6
        figures[f"overload_{label}_1000ff_tail_error_mv"] = float(np.mean(out[-62:]) - final) * 1e3
    figures["cpu_s"] = cpu_seconds() - start
    return figures


def noise_prediction(params, sensitivity_v_per_ff):
    """Input noise from the parameter file's densities through the chopping formula of the
    noise estimate, in aF, with the chopped and unchopped parts."""
    import noise_estimate

    period = params["carrier_period_s"]
    pieces = windows(params)
    harmonics = range(1, TICKS_PER_PERIOD // 2 + 1)
    densities = {n: params["fe_white_v2_hz"] * (1 + params["fe_corner_hz"] * period / n) for n in harmonics}
    chopped_density = noise_estimate.chopped_density(densities, pieces, period) * params["lpf_gain"] ** 2
    chopped = math.sqrt(chopped_density * 99.0)
    unchopped = math.sqrt(params["be_white_v2_hz"] * (99.0 + params["be_corner_hz"] * math.log(100.0)))
    sensitivity = sensitivity_v_per_ff * 1e15
    return {
        "predicted_chopped_af": noise_estimate.input_noise_af(chopped, 0.0, sensitivity),
        "predicted_unchopped_af": noise_estimate.input_noise_af(0.0, unchopped, sensitivity),
        "predicted_input_noise_af": noise_estimate.input_noise_af(chopped, unchopped, sensitivity),
    }


def record_spectrum(values, rate, low=1.0, high=100.0):
    """Welch density (V^2/Hz, one-sided) of a record sampled at rate, with segments of about 10 s
    or a quarter of the record, and its rms from low to high."""
    from scipy.signal import welch

    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError("the noise record holds a value that is not finite")
    segment = 1 << int(math.floor(math.log2(min(len(values) / 4, 10 * rate))))
    if rate / segment > low / 2:
        raise ModelError(f"the record gives {rate / segment:g} Hz of resolution, too coarse for {low:g} Hz")
    frequency, density = welch(values, fs=rate, nperseg=segment, detrend="constant")
    return frequency, density, band_rms(frequency, density, low, high)


def band_rms(frequency, density, low, high):
    """rms of a one-sided density from low to high, trapezoidal, with the density interpolated at
    both ends, because at 1 Hz the part of a bin left out is a percent of a 1/f band."""
    if frequency[0] > low or frequency[-1] < high:
        raise ModelError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate((np.interp([low], frequency, density), density[inside],
                             np.interp([high], frequency, density)))
    return math.sqrt(np.trapezoid(values, grid))


def write_params(path, params, header):
    with open(path, "w") as handle:
        handle.write(f"# {header}\n")
        for key in KEYS:
            handle.write(f"{key} = {params[key]:.12g}\n")


def noise_record(params_path, workdir, seconds=100.0, seed=1, average_periods=25, ticks_per_period=40,
                 parts=False):
    params = read_params(params_path)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if seconds < 15.0:
        raise ModelError("a noise record needs at least 15 s for 0.5 Hz of resolution at the band's 1 Hz end")
    figures = {}

    # sensitivity at the record's tick and at the fine tick
    start = cpu_seconds()
    points = [-200.0, 200.0]
    fine = sensitivity_mv_per_ff(points, settled_outputs(params_path, points, workdir / "sensitivity"))
    coarse = sensitivity_mv_per_ff(points, settled_outputs(params_path, points, workdir / "sensitivity_coarse",
                                                           ticks_per_period=ticks_per_period))
    figures["sensitivity_mv_per_ff"] = fine
    figures["sensitivity_coarse_tick_mv_per_ff"] = coarse
    figures["coarse_tick_change_pct"] = 100 * (coarse / fine - 1)
    figures["sensitivity_cpu_s"] = cpu_seconds() - start
    if abs(coarse / fine - 1) > 1e-4:
        raise ModelError(f"the tick of 1/{ticks_per_period} period moves the sensitivity by "
                         f"{100 * (coarse / fine - 1):.4f}%, more than 0.01%")

    # the record, with its first 0.1 s dropped while the filter settles
    start = cpu_seconds()
    t, _, out = run(params_path, [(0.0, 0.0)], workdir, seed=seed, noise=True, average_periods=average_periods,
                    stop_s=seconds, ticks_per_period=ticks_per_period, name="noise")
    figures["record_cpu_s"] = cpu_seconds() - start
    block = average_periods * params["carrier_period_s"]
    kept = out[t > 0.1]
    if len(kept) < 1024:
        raise ModelError("the noise record is too short")
    frequency, density, rms = record_spectrum(kept, 1.0 / block)
    with open(workdir / "noise_spectrum.txt", "w") as handle:
        handle.write("# f_hz density_v2_hz\n")
        for f, d in zip(frequency[1:], density[1:]):
            handle.write(f"{f:.6g} {d:.6e}\n")
    figures["record_s"] = float(t[-1])
    figures["resolution_hz"] = float(frequency[1])
    figures["out_rms_uv"] = rms * 1e6
    figures["input_noise_af"] = rms / (fine * 1e-3) * 1e3
    figures["mean_out_mv"] = float(np.mean(kept)) * 1e3
    figures.update(noise_prediction(params, fine * 1e-3))

    # each source alone, from copies of the file with the other density at zero
    if parts:
        for label, silent in (("chopped", ("be_white_v2_hz", "be_corner_hz")),
                              ("unchopped", ("fe_white_v2_hz", "fe_corner_hz"))):
            alone = dict(params, **{key: 0.0 for key in silent})
            alone_path = workdir / f"params_{label}.txt"
            write_params(alone_path, alone, f"{params_path} with {' and '.join(silent)} at zero")
            t, _, out = run(alone_path, [(0.0, 0.0)], workdir, seed=seed, noise=True,
                            average_periods=average_periods, stop_s=seconds, ticks_per_period=ticks_per_period,
                            name=f"noise_{label}")
            _, _, part_rms = record_spectrum(out[t > 0.1], 1.0 / block)
            figures[f"{label}_af"] = part_rms / (fine * 1e-3) * 1e3

    # the model's front-end flicker stops far below the carrier, so its share there is left out
    white_front = dict(params, fe_corner_hz=0.0)
    figures["predicted_input_noise_no_front_flicker_af"] = \
        noise_prediction(white_front, fine * 1e-3)["predicted_input_noise_af"]
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    linearity = commands.add_parser("linearity", help="41-point sweep over +-200 fF and the 5x overload")
    linearity.add_argument("params")
    linearity.add_argument("workdir")
    noise = commands.add_parser("noise", help="noise record at dC = 0 and its spectrum")
    noise.add_argument("params")
    noise.add_argument("workdir")
    noise.add_argument("--seconds", type=float, default=100.0)
    noise.add_argument("--seed", type=int, default=1)
    noise.add_argument("--ticks", type=int, default=40)
    noise.add_argument("--parts", action="store_true", help="also a record of each noise source alone")
    arguments = parser.parse_args(argv)

    wall = time.time()
    print(f"parameter file: {arguments.params}")
    try:
        if arguments.command == "linearity":
            figures = linearity_record(arguments.params, arguments.workdir)
        else:
            figures = noise_record(arguments.params, arguments.workdir, seconds=arguments.seconds,
                                   seed=arguments.seed, ticks_per_period=arguments.ticks,
                                   parts=arguments.parts)
    except MeasureError as error:
        print(f"model record failed: {error}", file=sys.stderr)
        return 1
    figures["wall_s"] = time.time() - wall
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
