#!/usr/bin/env python3
"""Datasheet plots from recorded runs: plots.py KIND INPUT... PNG (make plots gives the inputs)."""

import os
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402

import noise_estimate  # noqa: E402
import post  # noqa: E402
from measure import (CARRIER_PERIOD, FULL_SCALE, SENSITIVITY_NOMINAL, MeasureError,  # noqa: E402
                     carrier_period, fit_step_response, power_up_time, read_wrdata)

WIDTH_IN = 6.4
DPI = 100
MAX_PNG_BYTES = 100_000
MODEL_MIN_POINTS = 41
TRANSISTOR_POINTS = 7
FULL_SCALE_FF = 200.0


# readers

def read_points(path, min_points):
    """dC in fF and OUT - VCM in V, over the full scale, from a file whose header names dcf_ff and out_v."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    header, rows = None, []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue

            # comments, and a header that may stand in one
            if fields[0].startswith("#"):
                named = line.strip()[1:].split()
                if header is None and "dcf_ff" in named and "out_v" in named:
                    header = named
                continue
            if header is None:
                header = fields
                if "dcf_ff" not in header or "out_v" not in header:
                    raise MeasureError(f"{path}:{number}: header '{line.strip()}' lacks dcf_ff or out_v")
                continue

            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if header is None:
        raise MeasureError(f"{path}: empty file")
    data = np.array(rows, dtype=float).reshape(-1, len(header))
    if len(data) < min_points:
        raise MeasureError(f"{path}: {len(data)} points, at least {min_points} are needed")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    dcf = data[:, header.index("dcf_ff")]
    out = data[:, header.index("out_v")]
    order = np.argsort(dcf)
    dcf, out = dcf[order], out[order]
    if np.any(np.diff(dcf) <= 0):
        raise MeasureError(f"{path}: a dC value appears twice")
    if dcf[0] > -FULL_SCALE_FF or dcf[-1] < FULL_SCALE_FF:
        raise MeasureError(f"{path}: dC runs from {dcf[0]:g} to {dcf[-1]:g} fF, not over ±{FULL_SCALE_FF:g} fF")
    return dcf, out


def line_deviation(dcf, out):
    """Slope (V/fF), intercept (V) and each point's deviation from the least-squares line in % FS."""
    slope, intercept = np.polyfit(dcf, out, 1)
    deviation = 100.0 * (out - (slope * dcf + intercept)) / FULL_SCALE
    return float(slope), float(intercept), deviation


def read_step(folder):
    """One run of the channel bench: time, OUT - VCM, the step's time and dC, period, fitted final value."""
    vdd = post.read_echo("vdd_v", folder)
    data = read_wrdata(os.path.join(folder, "channel.txt"), post.SETTLED + ["v(vcm)", "v(dcf)"])
    t = data["time"]
    found = post.plateaus(t, data["v(dcf)"])
    if len(found) != 2 or found[0][0] != 0.0 or found[1][0] == 0.0:
        raise MeasureError(f"{folder}: expected a plateau at 0 fF and a step to another, "
                           f"found {[dc for dc, _ in found]}")
    period = post.record_period(data, vdd)
    output = data["v(out)"] - data["v(vcm)"]
    t_step = found[0][1]
    dc_ff, t_end = found[1]
    fit = fit_step_response(t, output, t_step + post.FIT_FROM, period)
    settling = post.step_settling(t, output, t_step, period, fit.final)
    return {"time": t, "output": output, "t_step": t_step, "dc_ff": dc_ff, "final": fit.final,
            "settling": settling}


def read_power_up(folder):
    """The power_up bench's record, with SETTLE's release and the row's power-up time."""
    vdd = post.read_echo("vdd_v", folder)
    data = read_wrdata(os.path.join(folder, "power_up.txt"),
                       ["time", "v(out)", "v(vcm)", "v(dcf)", "v(xdut.csao)", "v(xdut.vcmq)", "v(xdut.settle)",
                        "v(xdut.dp)", "v(xdut.dn)"])
    t = data["time"]
    output = data["v(out)"] - data["v(vcm)"]
    dc_ff = float(np.median(data["v(dcf)"]))
    released = post.settle_end(t, data["v(xdut.settle)"])

    # as the power_up row: the period from after settle mode, and a plausible final value
    after = t >= released
    period = carrier_period(t[after], data["v(xdut.dp)"][after], data["v(xdut.dn)"][after], vdd / 2)
    low = post.SPEC_SENSITIVITY[0] * dc_ff - 0.02 * FULL_SCALE
    high = post.SPEC_SENSITIVITY[1] * dc_ff + 0.02 * FULL_SCALE
    settled = power_up_time(t, output, low, high, period=period)
    return {"time": t, "output": output, "csa": data["v(xdut.csao)"] - data["v(xdut.vcmq)"],
            "settle": data["v(xdut.settle)"], "released": released, "settled": settled, "dc_ff": dc_ff}


def read_noise(folder):
    """Input-referred densities (F/rtHz) of the noise bench's estimate over its in-band sweep.

    The chopped front end enters the estimate as one white density at baseband, after the
    demodulator's window weighting and the filter's averaging, so it is flat here.
    """
    vdd = post.read_echo("vdd_v", folder)
    plate_amplitude = post.read_echo("plate_amplitude_v", folder)
    plate_capacitance = post.read_echo("plate_capacitance_f", folder)
    clock = read_wrdata(os.path.join(folder, "noise_clock.txt"), ["time", "v(dp)", "v(dn)"])
    windows = noise_estimate.windows_from_levels(clock["time"], clock["v(dp)"], clock["v(dn)"], vdd / 2,
                                                 CARRIER_PERIOD)

    carrier = read_wrdata(os.path.join(folder, "noise_carrier.txt"), ["frequency", "onoise_spectrum"])
    harmonics = np.rint(carrier["frequency"] * CARRIER_PERIOD).astype(int)
    if np.any(np.abs(carrier["frequency"] * CARRIER_PERIOD - harmonics) > 1e-6):
        raise MeasureError("noise_carrier.txt: frequencies are not harmonics of the carrier")
    densities = {int(n): float(v) ** 2 for n, v in zip(harmonics, carrier["onoise_spectrum"])}
    chopped = noise_estimate.chopped_density(densities, windows, CARRIER_PERIOD)

    gain = read_wrdata(os.path.join(folder, "noise_gain.txt"), ["frequency", "gain"])
    at_carrier = np.nonzero(np.abs(gain["frequency"] * CARRIER_PERIOD - 1) < 1e-6)[0]
    if len(at_carrier) != 1:
        raise MeasureError("noise_gain.txt: no point at the carrier")
    sensitivity = plate_amplitude * gain["gain"][at_carrier[0]] / plate_capacitance

    band = read_wrdata(os.path.join(folder, "noise_band.txt"), ["frequency", "onoise_spectrum"])
    back_end = band["onoise_spectrum"] ** 2
    chopped_rms = np.sqrt(chopped * 99.0)
    back_end_rms = noise_estimate.band_rms(band["frequency"], back_end)
    return {"frequency": band["frequency"], "sensitivity": sensitivity,
            "front_end": np.full(len(back_end), np.sqrt(chopped)) / sensitivity,
            "back_end": np.sqrt(back_end) / sensitivity,
            "total": np.sqrt(chopped + back_end) / sensitivity,
            "front_end_af": noise_estimate.input_noise_af(chopped_rms, 0.0, sensitivity),
            "back_end_af": noise_estimate.input_noise_af(0.0, back_end_rms, sensitivity),
            "total_af": noise_estimate.input_noise_af(chopped_rms, back_end_rms, sensitivity)}


def read_loop(path):
    """Loop gain curve and its crossover: frequency, dB, phase, unity-gain frequency, phase margin."""
    data = read_wrdata(path, ["frequency", "loop_db", "loop_ph"])
    frequency, gain_db, phase = data["frequency"], data["loop_db"], data["loop_ph"]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies must rise")
    below = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if len(below) != 1:
        raise MeasureError(f"{path}: the loop gain crosses 0 dB {len(below)} times going down, not once")
    index = below[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return {"frequency": frequency, "gain_db": gain_db, "phase": phase, "unity_hz": float(10 ** log_f),
            "phase_margin": float(180.0 + phase_at)}


# plots

def figure(rows=1, height=3.6, share=True):
    return plt.subplots(rows, 1, figsize=(WIDTH_IN, height), dpi=DPI, sharex=share, squeeze=False)


def save(fig, png):
    """Write through a temporary file, so that a failed or oversized plot leaves the old PNG alone."""
    fig.tight_layout()
    temporary = png + ".tmp.png"
    fig.savefig(temporary, dpi=DPI)
    plt.close(fig)
    size = os.path.getsize(temporary)
    if size > MAX_PNG_BYTES:
        os.remove(temporary)
        raise MeasureError(f"{png}: {size} bytes, over {MAX_PNG_BYTES}")
    os.replace(temporary, png)
    print(f"{png}: {size} bytes")


def plot_step(folders, png):
    fig, axes = figure()
    axis = axes[0, 0]
    for folder in folders:
        run = read_step(folder)
        band = post.SETTLING_BAND * abs(run["final"])
        line, = axis.plot(1e3 * run["time"], 1e3 * run["output"], lw=0.8, label=f"{run['dc_ff']:+.0f} fF")
        axis.axhspan(1e3 * (run["final"] - band), 1e3 * (run["final"] + band), color=line.get_color(), alpha=0.15)
        axis.axvline(1e3 * (run["t_step"] + run["settling"]), color=line.get_color(), ls=":", lw=0.8)
        print(f"step {run['dc_ff']:+.0f} fF: final {1e3 * run['final']:.3f} mV, "
              f"settled {1e3 * run['settling']:.4f} ms after the step")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("OUT - VCM (mV)")
    axis.grid(alpha=0.3)
    axis.legend(loc="center right", fontsize=8)
    save(fig, png)


def plot_power_up(folder, png):
    run = read_power_up(folder)
    fig, axes = figure(2, 4.2)
    t = 1e3 * run["time"]
    axes[0, 0].plot(t, 1e3 * run["csa"], lw=0.4, color="0.6", label="CSA output - VCMQ")
    axes[0, 0].plot(t, 1e3 * run["output"], lw=1.0, label="OUT - VCM")
    axes[0, 0].axhline(1e3 * SENSITIVITY_NOMINAL * run["dc_ff"], color="k", ls="--", lw=0.6,
                       label=f"3.6 mV/fF x {run['dc_ff']:.0f} fF")
    axes[0, 0].axvline(1e3 * run["settled"], color="tab:blue", ls=":", lw=0.8)
    axes[0, 0].set_ylabel("mV")
    axes[0, 0].legend(loc="lower right", fontsize=8)
    axes[1, 0].plot(t, run["settle"], lw=0.8, color="tab:green")
    axes[1, 0].set_ylabel("SETTLE (V)")
    axes[1, 0].set_xlabel("time from the start of the supply ramp (ms)")
    for axis in axes[:, 0]:
        axis.axvline(1e3 * run["released"], color="k", ls=":", lw=0.6)
        axis.grid(alpha=0.3)
    print(f"power-up: SETTLE falls at {1e6 * run['released']:.2f} us, OUT settled at {1e3 * run['settled']:.5f} ms")
    save(fig, png)


def plot_noise(folder, png):
    run = read_noise(folder)
    fig, axes = figure()
    axis = axes[0, 0]
    frequency = run["frequency"]
    axis.loglog(frequency, 1e18 * run["front_end"], label=f"chopped CSA and gain stage, {run['front_end_af']:.3f} aF")
    axis.loglog(frequency, 1e18 * run["back_end"], label=f"demodulator and filter, {run['back_end_af']:.3f} aF")
    axis.loglog(frequency, 1e18 * run["total"], "k", lw=1.4, label=f"sum, {run['total_af']:.3f} aF rms")
    axis.set_xlim(1, 100)
    axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred density (aF/√Hz)")
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8, title="rms over 1 to 100 Hz", title_fontsize=8)
    print(f"noise: {run['front_end_af']:.4f} aF chopped, {run['back_end_af']:.4f} aF in band, "
          f"{run['total_af']:.4f} aF rms")
    save(fig, png)


def plot_loop(path, png):
    run = read_loop(path)
    fig, axes = figure(2, 4.6)
    unity_mhz = run["unity_hz"] / 1e6
    axes[0, 0].semilogx(run["frequency"], run["gain_db"], lw=1.0)
    axes[0, 0].axhline(0, color="k", lw=0.6)
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].semilogx(run["frequency"], run["phase"], lw=1.0)
    axes[1, 0].axhline(-180, color="k", lw=0.6)
    axes[1, 0].annotate(f"phase margin {run['phase_margin']:.1f}°\nat {unity_mhz:.2f} MHz",
                        xy=(run["unity_hz"], run["phase_margin"] - 180), xytext=(0.25, 0.35),
                        textcoords="axes fraction", fontsize=8, arrowprops={"arrowstyle": "->", "lw": 0.6})
    axes[1, 0].set_ylabel("loop phase (°)")
    axes[1, 0].set_xlabel("frequency (Hz)")
    for axis in axes[:, 0]:
        axis.axvline(run["unity_hz"], color="k", ls=":", lw=0.6)
        axis.grid(which="both", alpha=0.3)
    print(f"loop: unity gain at {unity_mhz:.4f} MHz, phase margin {run['phase_margin']:.3f} deg")
    save(fig, png)


def plot_transfer(model_path, transistor_path, png):
    model = read_points(model_path, MODEL_MIN_POINTS)
    transistors = read_points(transistor_path, TRANSISTOR_POINTS)
    fig, axes = figure(2, 4.6)
    for (dcf, out), style, name in ((model, ".-", "model"), (transistors, "o", "transistors, tt")):
        slope, _, deviation = line_deviation(dcf, out)
        axes[0, 0].plot(dcf, 1e3 * out, style, ms=4, label=f"{name}, {1e3 * slope:.4f} mV/fF")
        axes[1, 0].plot(dcf, deviation, style, ms=4, label=f"{name}, largest {np.max(np.abs(deviation)):.4f} %")
        print(f"{name}: {1e3 * slope:.5f} mV/fF, largest deviation {np.max(np.abs(deviation)):.5f} % FS")
    axes[0, 0].set_ylabel("OUT - VCM (mV)")
    axes[1, 0].set_ylabel("from best-fit line (% FS)")
    axes[1, 0].set_xlabel("dC (fF)")
    for axis in axes[:, 0]:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    save(fig, png)


KINDS = {"step": (plot_step, None), "power_up": (plot_power_up, 1), "noise": (plot_noise, 1),
         "loop": (plot_loop, 1), "transfer": (plot_transfer, 2)}


def main(argv):
    if len(argv) < 4 or argv[1] not in KINDS:
        print(f"usage: plots.py {'|'.join(KINDS)} INPUT... PNG", file=sys.stderr)
        return 2
    function, count = KINDS[argv[1]]
    inputs, png = argv[2:-1], argv[-1]
    if count is not None and len(inputs) != count:
        print(f"plots.py {argv[1]}: {count} inputs expected, {len(inputs)} given", file=sys.stderr)
        return 2
    try:
        function(inputs, png) if count is None else function(*inputs, png)
    except MeasureError as error:
        print(f"plots.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
