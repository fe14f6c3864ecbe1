#!/usr/bin/env python3
"""Figures of the channel benches from the records that their decks write in $SIGNOFF_DIR.

Usage: post.py BENCH, where BENCH is channel, transfer, offset, startup, power_up, noise or old_start.
"""

import os
import sys

import numpy as np

from measure import (CARRIER_PERIOD, FULL_SCALE, TRACKING_REFERENCE, MeasureError, carrier_period,
                     fit_step_response, period_mean, period_means, power_up_time, read_wrdata,
                     sensitivity_mv_per_ff, settling_time, startup_time, tracking_error_pct)
import noise_estimate

SPEC_SENSITIVITY = (3.24e-3, 3.96e-3)   # V/fF, the window of the sensitivity row
MIN_PLATEAU = 20e-6                     # s


def record(name, columns):
    return read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name), columns)


def plateaus(t, dcf):
    """(dC in fF, end time) of every constant stretch of dC that lasts at least MIN_PLATEAU."""
    steady = np.abs(np.diff(dcf)) < 1e-3     # fF, above the solver's own noise on the source
    found = []
    start = None
    for index, flat in enumerate(steady):
        if flat and start is None:
            start = index
        if (not flat or index == len(steady) - 1) and start is not None:
            end = index + 1 if flat else index
            if t[end] - t[start] >= MIN_PLATEAU:
                found.append((round(float(dcf[end]), 3), float(t[end])))
            start = None
    return found


def settled_output(data, vdd, t_end=None, periods=4, period=None):
    """OUT once the filter has settled, from a record that ends before it has.

    The front end settles within each carrier period, but the filter takes about 0.3 ms. At the
    settled point the mean current in the filter's input resistor R1 is zero, so the mean of
    demo - x over a period is zero, where demo is the filter input and x the node behind R1. Over a
    period that mean is linear in x while the front end is steady: the switches' resistance, the
    charge that demo's own capacitance carries into the blanking and the switches' charge injection
    only give it a slope and an offset. We fit that line over the last whole periods and take its
    zero. Where x hardly moves over those periods (a filter already close to settled) the slope is
    taken as the share of time that DP or DN pass, which is then good enough. OUT is the settled x
    plus the filter amplifier's own offset, which is OUT - y at the operating point, where no current
    flows either.

    The mean of demo - x comes from its integral over the simulator's own time points, which the deck
    writes beside the even grid. demo's edges fall between the grid's 125 ns points at the same phase
    in every period, so the grid's own mean read the windows a grid step long or short. In the
    transfer runs at ff_hot (schematic) it was 2.5% off the integral.

    The period comes from the record's own DP and DN edges unless it is given.
    """
    t = data["time"]
    if period is None:
        period = record_period(data, vdd)
    if t_end is None:
        t_end = t[-1]
    if t_end - periods * period < t[0] - 1e-12 or t_end > t[-1] + 1e-12:
        raise MeasureError(f"the record holds fewer than the {periods} whole periods it averages")

    # the record is on an even grid (linearize), so samples weigh time alike
    half = 0.5 * float(np.median(np.diff(t)))
    node, current, share = [], [], []
    for index in range(periods):
        window = ((t > t_end - (index + 1) * period + half) &
                  (t <= t_end - index * period + half))
        passing_dp = data["v(xdut.dp)"][window] > vdd / 2
        passing_dn = data["v(xdut.dn)"][window] > vdd / 2
        if np.any(passing_dp & passing_dn):
            raise MeasureError("DP and DN pass at the same time")
        if not np.any(passing_dp) or not np.any(passing_dn):
            raise MeasureError("a period in which DP or DN never passes")
        share.append(float(np.mean(passing_dp | passing_dn)))
        end = t_end - index * period
        node.append(float(period_means(t, data["v(xdut.xlpf.x)"], [end], period)[0]))
        drive = np.interp([end - period, end], t, data["demo_x_integral"])
        current.append(float(drive[1] - drive[0]) / period)
    node, current = np.array(node), np.array(current)
    if min(share) < 0.5:
        raise MeasureError(f"DP or DN pass for only {100 * min(share):.0f}% of a period")

    if np.ptp(node) > FIT_SPREAD:
        slope, intercept = np.polyfit(node, current, 1)
        if not 0.3 < -slope < 1.5:
            raise MeasureError(f"filter input current against x has a slope of {slope:.3f}, not a resistor's")
        settled = -intercept / slope
    else:
        settled = float(np.mean(node) + np.mean(current) / np.mean(share))
    amplifier_offset = float(data["v(out)"][0] - data["v(xdut.xlpf.y)"][0])
    return settled + amplifier_offset


def carrier_centre(data, t_end, period):
    """Mean of the CSA output against VCMQ over the last whole carrier periods before t_end."""
    return period_mean(data["time"], data["v(xdut.csao)"] - data["v(xdut.vcmq)"], t_end, period=period)


def record_period(data, vdd):
    return carrier_period(data["time"], data["v(xdut.dp)"], data["v(xdut.dn)"], vdd / 2)


def worst(values):
    """The value of largest magnitude."""
    if not values:
        raise MeasureError("nothing to pick the worst of")
    return max(values, key=abs)


SETTLED = ["time", "v(out)", "v(xdut.demo)", "v(xdut.dp)", "v(xdut.dn)", "v(xdut.xlpf.x)", "v(xdut.xlpf.y)",
           "v(xdut.csao)", "v(xdut.vcmq)", "demo_x_integral"]
FIT_SPREAD = 2e-3   # V of x over the fitted periods, under which the slope is taken from the duty
FIT_FROM = 0.2e-3   # s after the step, where the fit of the filter's step response starts
SETTLING_BAND = 0.02


def channel(folders=None):
    """Plateau and step figures of the channel bench's two runs, one to +100 fF and one to -100 fF."""
    if folders is None:
        folders = [os.path.join(os.environ.get("SIGNOFF_DIR", "."), name) for name in ("p100", "m100")]
    values, errors, centres, steps = [], [], [], []
    for folder in folders:
        vdd = read_echo("vdd_v", folder)
        data = read_wrdata(os.path.join(folder, "channel.txt"), SETTLED + ["v(vcm)", "v(dcf)"])
        t = data["time"]
        period = record_period(data, vdd)
        output = data["v(out)"] - data["v(vcm)"]
        found = plateaus(t, data["v(dcf)"])
        if len(found) != 2 or found[0][0] != 0.0 or found[1][0] == 0.0:
            raise MeasureError(f"{folder}: expected a plateau at 0 fF and a step from it to another, "
                               f"found {[dc for dc, _ in found]}")
        for dc_ff, t_end in found:
            values.append((dc_ff, period_mean(t, output, t_end, period=period)))
            centres.append(carrier_centre(data, t_end, period))

        # the step's plateau: OUT at its end, the estimate, and OUT's final value from the filter's own
        # step response fitted to the plateau's tail
        t_step = found[0][1]
        dc_ff, t_end = found[1]
        vcm = period_mean(t, data["v(vcm)"], t_end, period=period)
        estimate = settled_output(data, vdd, t_end, period=period) - vcm
        print(f"plateau_{label(dc_ff)}_mv = {1e3 * values[-1][1]:.4f}")
        print(f"estimate_{label(dc_ff)}_mv = {1e3 * estimate:.4f}")
        kept = t <= t_end + 1e-12
        fit = fit_step_response(t[kept], output[kept], t_step + FIT_FROM, period)
        print(f"fit_final_{label(dc_ff)}_mv = {1e3 * fit.final:.4f}")
        print(f"fit_residual_{label(dc_ff)}_mv = {1e3 * fit.residual:.4f}")
        print(f"carrier_period_{label(dc_ff)[:-2]}_us = {1e6 * period:.5f}")
        errors.append(100.0 * (estimate - fit.final) / TRACKING_REFERENCE)
        steps.append((dc_ff, t[kept], output[kept], t_step, period, fit.final))
    if sorted(dc for dc, _ in values) != [-100.0, 0.0, 0.0, 100.0]:
        raise MeasureError(f"expected plateaus at 0 and +100 fF, and at 0 and -100 fF, found {[dc for dc, _ in values]}")
    zero = [direct for dc_ff, direct in values if dc_ff == 0.0]
    print(f"plateau_0ff_mv = {1e3 * worst(zero):.4f}")
    print(f"tracking_error_pct = {tracking_error_pct(values):.4f}")
    print(f"estimate_error_pct = {abs(worst(errors)):.4f}")
    print(f"carrier_centre_mv = {1e3 * worst(centres):.4f}")

    # settling last, so that a dead channel still shows its tracking error
    times = []
    for dc_ff, t, output, t_step, period, final in steps:
        if not abs(final) > 0.5 * SPEC_SENSITIVITY[0] * abs(dc_ff):
            raise MeasureError(f"final OUT - VCM of {1e3 * final:.2f} mV is no response to {dc_ff:+.0f} fF")
        times.append(step_settling(t, output, t_step, period, final))
        print(f"settling_{label(dc_ff)[:-2]}_ms = {1e3 * times[-1]:.5f}")
    print(f"settling_ms = {1e3 * max(times):.5f}")


def step_settling(t, output, t_step, period, final):
    """Time after t_step from which the one-period mean of OUT - VCM stays within 2% of final."""
    ends = np.arange(max(t_step, t[0] + period), t[-1] + 1e-12, period / 8)
    smooth = period_means(t, output, ends, period)
    return settling_time(ends, smooth, t_step, final, SETTLING_BAND * abs(final))


def transfer_values(names=("transfer_p200.txt", "transfer_m200.txt"), folder=None):
    """Settled OUT - VCM of each transfer record by its final dC, and the carrier centre of each."""
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    vdd = read_echo("vdd_v", folder)
    values, centres = {}, []
    for name in names:
        data = read_wrdata(os.path.join(folder, name), SETTLED + ["v(vcm)", "v(dcf)"])
        t = data["time"]
        period = record_period(data, vdd)
        dc_ff = round(float(data["v(dcf)"][-1]), 3)
        if dc_ff in values:
            raise MeasureError(f"two transfer records end at {dc_ff} fF")
        values[dc_ff] = settled_output(data, vdd, period=period) - period_mean(t, data["v(vcm)"], t[-1], period=period)
        centres.append(carrier_centre(data, t[-1], period))
    return values, centres


def transfer():
    values, centres = transfer_values()
    if sorted(values) != [-200.0, 200.0]:
        raise MeasureError(f"expected runs at -200 and +200 fF, found {sorted(values)}")
    for dc_ff in (-200.0, 200.0):
        print(f"plateau_{label(dc_ff)}_mv = {1e3 * values[dc_ff]:.4f}")
    print(f"carrier_centre_mv = {1e3 * worst(centres):.4f}")
    print(f"sensitivity_mv_per_ff = {sensitivity_mv_per_ff(values[-200.0], values[200.0]):.5f}")


def offset():
    data = record("offset.txt", SETTLED + ["v(refp)", "v(refn)"])
    t = data["time"]
    vdd = read_echo("vdd_v")
    period = record_period(data, vdd)
    middle = period_mean(t, 0.5 * (data["v(refp)"] + data["v(refn)"]), t[-1], period=period)
    print(f"carrier_centre_mv = {1e3 * carrier_centre(data, t[-1], period):.4f}")
    print(f"offset_mv = {1e3 * (settled_output(data, vdd, period=period) - middle):.4f}")


def startup():
    worst = None
    for name in ("fast", "slow"):
        data = record(f"startup_{name}.txt", ["time", "i(vsense)"])
        ramp_end = read_echo(f"ramp_{name}_end_s")
        value = startup_time(data["time"], data["i(vsense)"], ramp_end)
        print(f"startup_{name}_us = {1e6 * value:.4f}")
        worst = value if worst is None else max(worst, value)
    print(f"startup_us = {1e6 * worst:.4f}")


def power_up():
    data = record("power_up.txt", ["time", "v(out)", "v(vcm)", "v(dcf)", "v(xdut.csao)", "v(xdut.vcmq)",
                                   "v(xdut.settle)", "v(xdut.dp)", "v(xdut.dn)"])
    t = data["time"]
    dc_ff = float(np.median(data["v(dcf)"]))
    if abs(dc_ff - 200.0) > 1e-6:
        raise MeasureError(f"power_up.txt: dC is {dc_ff} fF, not +200 fF")

    # the clock generator's first periods are irregular, so the period comes from after settle mode
    released = settle_end(t, data["v(xdut.settle)"])
    after = t >= released
    period = carrier_period(t[after], data["v(xdut.dp)"][after], data["v(xdut.dn)"][after],
                            read_echo("vdd_v") / 2)
    low = SPEC_SENSITIVITY[0] * dc_ff - 0.02 * FULL_SCALE
    high = SPEC_SENSITIVITY[1] * dc_ff + 0.02 * FULL_SCALE
    value = power_up_time(t, data["v(out)"] - data["v(vcm)"], low, high, period=period)
    print(f"settle_end_us = {1e6 * released:.3f}")
    print(f"carrier_period_us = {1e6 * period:.5f}")
    print(f"carrier_centre_mv = {1e3 * carrier_centre(data, t[-1], period):.4f}")
    print(f"power_up_ms = {1e3 * value:.5f}")


def settle_end(t, settle):
    """Time at which SETTLE falls for the last time; it must have risen first and end low."""
    high = settle > 0.5 * np.max(settle)
    if not np.any(high) or np.max(settle) < 1.0:
        raise MeasureError("SETTLE never rose")
    if high[-1]:
        raise MeasureError("SETTLE is still high at the end of the record")
    return float(t[np.nonzero(high)[0][-1] + 1])


def old_start():
    ends = {}
    for sign, name in ((1.0, "old_start_pos.txt"), (-1.0, "old_start_neg.txt")):
        data = record(name, ["time", "v(out)", "v(vcm)", "v(dcf)"])
        t = data["time"]
        ends[sign] = period_mean(t, data["v(out)"] - data["v(vcm)"], t[-1])
        print(f"old_start_{'p' if sign > 0 else 'm'}200ff_mv = {1e3 * ends[sign]:.4f}")
    print(f"sensitivity_mv_per_ff = {sensitivity_mv_per_ff(ends[-1.0], ends[1.0]):.5f}")


def noise():
    log_path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: no such file")
    with open(log_path) as handle:
        method = noise_estimate.operating_point_method(handle.read(), "noise: analyses from here")

    clock = record("noise_clock.txt", ["time", "v(dp)", "v(dn)"])
    vdd = read_echo("vdd_v")
    windows = noise_estimate.windows_from_levels(clock["time"], clock["v(dp)"], clock["v(dn)"], vdd / 2,
                                                 CARRIER_PERIOD)
    duty = noise_estimate.conducting_fraction(windows, CARRIER_PERIOD)

    carrier = record("noise_carrier.txt", ["frequency", "onoise_spectrum"])
    harmonics = np.rint(carrier["frequency"] * CARRIER_PERIOD).astype(int)
    if np.any(np.abs(carrier["frequency"] * CARRIER_PERIOD - harmonics) > 1e-6):
        raise MeasureError("noise_carrier.txt: frequencies are not harmonics of the carrier")
    densities = {int(n): float(v) ** 2 for n, v in zip(harmonics, carrier["onoise_spectrum"])}
    chopped = np.sqrt(noise_estimate.chopped_density(densities, windows, CARRIER_PERIOD) * 99.0)

    band = record("noise_band.txt", ["frequency", "onoise_spectrum"])
    unchopped = noise_estimate.band_rms(band["frequency"], band["onoise_spectrum"] ** 2)

    gain = record("noise_gain.txt", ["frequency", "gain"])
    at_carrier = np.nonzero(np.abs(gain["frequency"] * CARRIER_PERIOD - 1) < 1e-6)[0]
    if len(at_carrier) != 1:
        raise MeasureError("noise_gain.txt: no point at the carrier")
    plate_amplitude = read_echo("plate_amplitude_v")
    plate_capacitance = read_echo("plate_capacitance_f")
    sensitivity = plate_amplitude * gain["gain"][at_carrier[0]] / plate_capacitance

    # every in-band term must be a positive number, those through the closed DN switch included
    terms_path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_terms.txt")
    if not os.path.isfile(terms_path):
        raise MeasureError(f"{terms_path}: no such file")
    with open(terms_path) as handle:
        listing = handle.read()
    wrong = noise_estimate.negative_terms(listing)
    if wrong:
        raise MeasureError(f"noise_terms.txt: {len(wrong)} terms are negative or not numbers, "
                           f"first {wrong[0]}")
    devices = noise_estimate.device_terms(listing)
    summed = np.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed / unchopped - 1) > 0.02:
        raise MeasureError(f"device terms add up to {1e6 * summed:.4g} uV "
                           f"against {1e6 * unchopped:.4g} uV")
    for device in ("xmsn2", "xmsp2"):
        found = [value for name, value in devices.items() if name.startswith(f"n.xdemod.{device}.")]
        if len(found) != 1 or not found[0] > 0:
            raise MeasureError(f"no positive noise term of the closed switch xdemod.{device}")
        print(f"closed switch xdemod.{device}: {1e6 * found[0]:.4g} uV rms at OUT")
    resistors = {name: value for name, value in devices.items()
                 if name.endswith(".nr1") and name.split(".")[1] in ("xdemod", "xlpf")}
    if not resistors or not all(value > 0 for value in resistors.values()):
        raise MeasureError("an rppd of the demodulator or filter makes no noise")
    for name, value in sorted(resistors.items(), key=lambda item: -item[1]):
        print(f"rppd {noise_estimate.device_label(name)[:-4]}: {1e6 * value:.4g} uV rms at OUT")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:8]:
        print(f"in-band contributor {noise_estimate.device_label(name)}: {1e6 * value:.4f} uV rms "
              f"at OUT, "
              f"{noise_estimate.input_noise_af(0.0, value, sensitivity):.4f} aF")
    carrier_path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_carrier_terms.txt")
    if not os.path.isfile(carrier_path):
        raise MeasureError(f"{carrier_path}: no such file")
    with open(carrier_path) as handle:
        carrier_terms = noise_estimate.device_terms(handle.read(), prefix="onoise_")
    carrier_total = np.sqrt(sum(value ** 2 for value in carrier_terms.values()))
    if abs(carrier_total / np.sqrt(densities[1]) - 1) > 0.02:
        raise MeasureError("the carrier terms do not add up to the density at the carrier")
    for name, value in sorted(carrier_terms.items(), key=lambda item: -item[1])[:8]:
        print(f"carrier contributor {noise_estimate.device_label(name)}: {1e9 * value:.2f} nV/rtHz "
              f"at the gain stage, {100 * (value / carrier_total) ** 2:.1f} % of the density")
    for name, value in flicker_terms("noise_terms.txt", ("xdemod", "xlpf"))[:16]:
        print(f"flicker term {name}: {1e6 * value:.4f} uV rms at OUT, 1 to 100 Hz")
    print(f"operating point: {method}, estimate from .noise")
    print(f"blanked_duty = {duty:.4f}")
    print(f"chain_sensitivity_mv_per_ff = {sensitivity * 1e-15 * 1e3:.4f}")
    print(f"chopped_uv_rms = {1e6 * chopped:.5f}")
    print(f"unchopped_uv_rms = {1e6 * unchopped:.5f}")
    print(f"chopped_af = {noise_estimate.input_noise_af(chopped, 0.0, sensitivity):.5f}")
    print(f"unchopped_af = {noise_estimate.input_noise_af(0.0, unchopped, sensitivity):.5f}")
    print(f"input_noise_af = {noise_estimate.input_noise_af(chopped, unchopped, sensitivity):.5f}")


def flicker_terms(name, blocks):
    """Flicker contributions of the given blocks' devices from ngspice's integrated noise listing."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    terms = {}
    with open(path) as handle:
        for line in handle:
            key, _, value = line.partition("=")
            key = key.strip()
            if not key.startswith("onoise_total_") or not ("flicker" in key or "1/f" in key):
                continue
            device = key[len("onoise_total_"):]
            device = device.split("_flicker")[0].split("_body 1/f")[0]
            if not any(f".{block}." in f".{device}" for block in blocks):
                continue
            try:
                terms[device] = terms.get(device, 0.0) + float(value) ** 2
            except ValueError:
                raise MeasureError(f"{path}: {key} is not a number") from None
    if not terms:
        raise MeasureError(f"{path}: no flicker term of {', '.join(blocks)}")
    return sorted(((device, value ** 0.5) for device, value in terms.items()), key=lambda item: -item[1])


def label(dc_ff):
    return f"{'m' if dc_ff < 0 else 'p'}{abs(dc_ff):.0f}ff"


def read_echo(name, folder=None):
    """A value that the deck echoed as 'name = value' into run.log."""
    path = os.path.join(folder or os.environ.get("SIGNOFF_DIR", "."), "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = None
    with open(path) as handle:
        for line in handle:
            fields = line.split("=")
            if len(fields) == 2 and fields[0].strip() == name:
                try:
                    found = float(fields[1])
                except ValueError:
                    raise MeasureError(f"run.log: {name} is not a number") from None
    if found is None:
        raise MeasureError(f"run.log: no value of {name}")
    return found


BENCHES = {"channel": channel, "transfer": transfer, "offset": offset, "startup": startup,
           "power_up": power_up, "noise": noise, "old_start": old_start}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
