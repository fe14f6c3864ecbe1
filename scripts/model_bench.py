#!/usr/bin/env python3
"""Model bench: block runs to the model's parameters, the transistors' transfer, and the model against it."""

import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

import channel_runs
import model_params
import post
from measure import CARRIER_PERIOD, FULL_SCALE, MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "model"
TRANSFER = ROOT / "benches" / "transfer.sp"
OFFSETS = ROOT / "model" / "offset_params.txt"
MAX_RUNS = 3

# five transfer points besides the sensitivity row's two, at tt, for the transistors' nonlinearity
EXTRA_POINTS = [[0.0, 200.0 / 3, -200.0 / 3], [400.0 / 3, -400.0 / 3]]
NONLINEARITY_CORNER = "tt"
MODEL_POINTS = np.linspace(-200.0, 200.0, 21)

STAGE_SPAN_V = {"gain": 0.3, "inv": 0.9}   # V of input about VCM over which each cubic is fitted
LPF_SPAN_V = 0.9
SWITCH_SPAN_V = 0.72
FRONT_LOW_HZ = 1.0
RUN_PARAM = re.compile(r"dcf_target=\S+")


# decks

def compose(deck, header, netlist):
    body = channel_runs.inline(deck)
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:]) + "\n"


def point_label(dc_ff):
    return f"{'m' if dc_ff < 0 else 'p'}{abs(dc_ff):.3f}".replace(".", "_")


def transfer_deck(targets, header, netlist):
    """benches/transfer.sp with one run for each target, each written to transfer_LABEL.txt.

    The deck's own first run (from .run to its first wrdata) is the template of every run.
    """
    lines = compose(TRANSFER, header, netlist).splitlines()
    runs = [i for i, line in enumerate(lines) if line.strip() == "run"]
    writes = [i for i, line in enumerate(lines) if line.strip().startswith("wrdata ")]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not runs or not writes or not ends or not runs[0] < writes[0] < ends[0]:
        raise MeasureError(f"{TRANSFER}: no run and wrdata in its control section")
    template = lines[runs[0]:writes[0] + 1]
    out = []
    for line in lines[:runs[0]]:
        if line.lstrip().lower().startswith(".param") and "dcf_target=" in line:
            if not RUN_PARAM.search(line):
                raise MeasureError(f"{TRANSFER}: no dcf_target parameter")
            line = RUN_PARAM.sub(f"dcf_target={targets[0]:.6g}", line)
        out.append(line)
    for index, target in enumerate(targets):
        if index:
            out += [f"alterparam dcf_target={target:.6g}", "reset"]
        run = list(template)
        run[-1] = re.sub(r"^(\s*wrdata\s+)\S+", rf"\g<1>transfer_{point_label(target)}.txt", run[-1])
        out += run
    out += lines[ends[0]:]
    if sum(line.lstrip().lower().startswith(".param") and "dcf_target=" in line for line in out) != 1:
        raise MeasureError(f"{TRANSFER}: expected one .param line with dcf_target")
    return "\n".join(out) + "\n"


# runs

def run_all(jobs, limit=MAX_RUNS):
    """Run (folder, deck text, files it must write) jobs, at most limit ngspice at once, and raise if any failed."""
    waiting = list(jobs)
    running = []
    failed = []
    while waiting or running:
        while waiting and len(running) < limit:
            folder, deck, files = waiting.pop(0)
            running.append((folder, files, channel_runs.start(folder, deck)))
        time.sleep(0.5)
        for item in list(running):
            folder, files, process = item
            if process.poll() is None:
                continue
            running.remove(item)
            try:
                check(folder, process.returncode, files)
            except MeasureError as error:
                failed.append(str(error))
    if failed:
        raise MeasureError("; ".join(failed))


def check(folder, returncode, files):
    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    if returncode != 0 or "Timestep too small" in text or "simulation(s) aborted" in text:
        raise MeasureError(f"{folder.name}: ngspice did not finish (see {log})")
    if "Transient op failed" in text or "operating point could not be simulated" in text:
        raise MeasureError(f"{folder.name}: no operating point (see {log})")
    for name in files:
        if not (folder / name).is_file():
            raise MeasureError(f"{folder.name}: the run wrote no {name}")


CSA_LEVELS = [100, 200, 300, -100, -200, -300, 1000]
BLANKING_LEVELS = ["-0.75", "-0.5", "-0.25", "0", "0.25", "0.5", "0.75"]


def block_jobs(directory, header, netlist):
    files = {
        "clock": ["clock.txt"],
        "csa": [f"csa_{level}" for level in CSA_LEVELS],
        "gain": ["gain_dc.txt", "gain_wide.txt", "gain_ac.txt"],
        "demod": ["demod_dc.txt", "demod_wide.txt", "demod_ac.txt"],
        "blanking": [f"blanking_{level}" for level in BLANKING_LEVELS],
        "lpf": ["lpf_dc.txt", "lpf_wide.txt", "lpf_ac.txt"],
        "noise": ["noise_carrier.txt", "noise_front_low.txt", "noise_band.txt"],
    }
    return [(directory / "blocks" / name, compose(BLOCKS / f"{name}.sp", header, netlist), names)
            for name, names in files.items()]


# parameters

def centred(data, name, reference="v(vcm)"):
    return data[name] - data[reference]


def block_params(folder):
    """Every model parameter but the offsets, from the block runs in folder/NAME."""
    params = {}

    vdd = post.read_echo("vdd_v", folder / "clock")
    clock = read_wrdata(folder / "clock" / "clock.txt", ["time", "v(plate1)", "v(dp)", "v(dn)", "v(refp)", "v(refn)"])
    timing = model_params.clock_timing(clock["time"], clock["v(plate1)"], clock["v(dp)"], clock["v(dn)"],
                                       clock["v(refp)"], clock["v(refn)"], vdd)
    params.update(timing)

    runs = []
    for level in CSA_LEVELS:
        data = read_wrdata(folder / "csa" / f"csa_{level}",
                           ["time", "v(csao)", "v(vcm)", "v(dcf)", "v(plate1)", "v(refp)", "v(refn)"])
        if abs(data["v(dcf)"][-1] - level) > 1e-6 * abs(level):
            raise MeasureError(f"csa_{level}: the run ends at {data['v(dcf)'][-1]} fF")
        runs.append({"time": data["time"], "out": centred(data, "v(csao)"), "dcf": data["v(dcf)"],
                     "plate1": data["v(plate1)"],
                     "plate_middle": float(np.mean(0.5 * (data["v(refp)"] + data["v(refn)"])))})
    params.update(model_params.csa_fit(runs, timing))

    gain = read_wrdata(folder / "gain" / "gain_dc.txt", ["v(in)", "v(vcm)", "v(gaino)"])
    c = model_params.polynomial(centred(gain, "v(in)"), centred(gain, "v(gaino)"), 3, STAGE_SPAN_V["gain"])
    params.update({"gain_offset_v": c[0], "gain_g1": c[1], "gain_g2_per_v": c[2], "gain_g3_per_v2": c[3]})
    wide = read_wrdata(folder / "gain" / "gain_wide.txt", ["v(in)", "v(vcm)", "v(gaino)"])
    params["gain_low_v"], params["gain_high_v"] = model_params.limits(centred(wide, "v(gaino)"))
    ac = read_wrdata(folder / "gain" / "gain_ac.txt", ["frequency", "gain_mag"])
    params["gain_tau_s"] = model_params.corner_tau(ac["frequency"], ac["gain_mag"])

    demod = read_wrdata(folder / "demod" / "demod_dc.txt",
                        ["v(in)", "v(vcm)", "v(xdemod.inv)", "v(mid)", "v(out_dp)", "v(xdemod_dn.inv)", "v(out_dn)"])
    c = model_params.polynomial(centred(demod, "v(in)"), centred(demod, "v(xdemod.inv)"), 3, STAGE_SPAN_V["inv"])
    params.update({"inv_offset_v": c[0], "inv_k1": c[1], "inv_k2_per_v": c[2], "inv_k3_per_v2": c[3]})
    wide = read_wrdata(folder / "demod" / "demod_wide.txt", ["v(in)", "v(vcm)", "v(xdemod.inv)"])
    params["inv_low_v"], params["inv_high_v"] = model_params.limits(centred(wide, "v(xdemod.inv)"))
    ac = read_wrdata(folder / "demod" / "demod_ac.txt", ["frequency", "inv_mag"])
    params["inv_tau_s"] = model_params.corner_tau(ac["frequency"], ac["inv_mag"])
    load = post.read_echo("switch_load_ohm", folder / "demod")
    centre = float(np.mean(demod["v(vcm)"]))
    params["switch_r_ohm"] = 0.5 * (
        model_params.switch_resistance(demod["v(in)"], demod["v(out_dp)"], demod["v(mid)"], load, SWITCH_SPAN_V, centre)
        + model_params.switch_resistance(demod["v(xdemod_dn.inv)"], demod["v(out_dn)"], demod["v(mid)"], load,
                                         SWITCH_SPAN_V, centre))

    blanking_vdd = post.read_echo("vdd_v", folder / "blanking")
    closes = []
    for level in BLANKING_LEVELS:
        data = read_wrdata(folder / "blanking" / f"blanking_{level}",
                           ["time", "v(demo)", "v(xlpf.x)", "v(dp)", "v(dn)", "v(vcm)"])
        closes += model_params.window_closes(data["time"], centred(data, "v(demo)"), centred(data, "v(xlpf.x)"),
                                             data["v(dp)"], data["v(dn)"], blanking_vdd, 0.0)
    params.update(model_params.demod_hold(closes))

    lpf_vdd = post.read_echo("vdd_v", folder / "lpf")
    lpf = read_wrdata(folder / "lpf" / "lpf_dc.txt", ["v(in_src)", "v(out_a)"])
    c = model_params.polynomial(lpf["v(in_src)"] - lpf_vdd / 2, lpf["v(out_a)"] - lpf_vdd / 2, 1, LPF_SPAN_V)
    params["lpf_offset_v"], params["lpf_gain"] = c[0], c[1]
    wide = read_wrdata(folder / "lpf" / "lpf_wide.txt", ["v(in_src)", "v(out_a)"])
    params["lpf_low_v"], params["lpf_high_v"] = model_params.limits(wide["v(out_a)"] - lpf_vdd / 2)
    ac = read_wrdata(folder / "lpf" / "lpf_ac.txt", ["frequency", "real_a", "imag_a", "real_b", "imag_b"])
    params.update(model_params.sallen_key(
        ac["frequency"], ac["real_a"] + 1j * ac["imag_a"], ac["real_b"] + 1j * ac["imag_b"],
        post.read_echo("source_a_ohm", folder / "lpf"), post.read_echo("source_b_ohm", folder / "lpf"),
        params["lpf_gain"]))

    carrier = read_wrdata(folder / "noise" / "noise_carrier.txt", ["frequency", "onoise_spectrum"])
    period = timing["carrier_period_s"]
    harmonics = np.rint(carrier["frequency"] * CARRIER_PERIOD).astype(int)
    if np.any(np.abs(carrier["frequency"] * CARRIER_PERIOD - harmonics) > 1e-6):
        raise MeasureError("noise_carrier.txt: frequencies are not harmonics of the carrier")
    densities = {int(n): float(v) ** 2 for n, v in zip(harmonics, carrier["onoise_spectrum"])}
    half = period / 2
    windows = [(timing["dn_open_s"], timing["dn_close_s"], -1.0),
               (half + timing["dp_open_s"], half + timing["dp_close_s"], 1.0)]
    params["fe_white_v2_hz"] = model_params.chopped_white(densities, windows, period)
    low = read_wrdata(folder / "noise" / "noise_front_low.txt", ["frequency", "onoise_spectrum"])
    index = int(np.argmin(np.abs(low["frequency"] - FRONT_LOW_HZ)))
    if abs(low["frequency"][index] / FRONT_LOW_HZ - 1) > 1e-6:
        raise MeasureError(f"noise_front_low.txt: no point at {FRONT_LOW_HZ:g} Hz")
    params["fe_corner_hz"] = model_params.front_end_corner(params["fe_white_v2_hz"], FRONT_LOW_HZ,
                                                           float(low["onoise_spectrum"][index]) ** 2)
    band = read_wrdata(folder / "noise" / "noise_band.txt", ["frequency", "onoise_spectrum"])
    params["be_white_v2_hz"], params["be_corner_hz"] = model_params.band_white_and_corner(
        band["frequency"], band["onoise_spectrum"] ** 2)
    return {key: float(value) for key, value in params.items()}


def write_params(path, params, corner, offsets_note):
    header = [f"Channel model parameters at {corner}, from the block runs of benches/model (transistors,",
              "extracted CSA) made by the model bench in this folder.",
              f"offset_sigma_v: {offsets_note}"]
    path.write_text(model_params.format_params(params, header))


def offsets(corner):
    if not OFFSETS.is_file():
        raise MeasureError(f"{OFFSETS}: no such file")
    text = OFFSETS.read_text()
    source = " ".join(line[1:].strip() for line in text.splitlines() if line.startswith("#"))
    return model_params.read_offsets(text, corner), source


# transistors and model

def transfer_jobs(directory, header, netlist, corner):
    jobs = [(directory / "transfer", compose(TRANSFER, header, netlist), ["transfer_p200.txt", "transfer_m200.txt"])]
    if corner == NONLINEARITY_CORNER:
        for index, targets in enumerate(EXTRA_POINTS):
            names = [f"transfer_{point_label(target)}.txt" for target in targets]
            jobs.append((directory / f"transfer_points{index + 1}", transfer_deck(targets, header, netlist), names))
    return jobs


def transistor_points(directory):
    values, _ = post.transfer_values(folder=str(directory / "transfer"))
    if sorted(values) != [-200.0, 200.0]:
        raise MeasureError(f"expected transfer runs at -200 and +200 fF, found {sorted(values)}")
    for index, targets in enumerate(EXTRA_POINTS):
        folder = directory / f"transfer_points{index + 1}"
        if not folder.is_dir():
            continue
        found, _ = post.transfer_values([f"transfer_{point_label(target)}.txt" for target in targets], str(folder))
        for target in targets:
            if round(target, 3) not in found:
                raise MeasureError(f"{folder.name}: no record ending at {target:.3f} fF")
        values.update(found)
    return values


def residual_difference_pct(points, transistors, model_outputs, path):
    """Largest difference between the two sets' deviations from their own best-fit lines, in % of
    FULL_SCALE, with both sets written to path."""
    import model

    _, _, measured = model.best_fit(points, transistors)
    _, _, modelled = model.best_fit(points, model_outputs)
    with open(path, "w") as handle:
        handle.write("dcf_ff transistor_pct_fs model_pct_fs\n")
        for point, first, second in zip(points, measured, modelled):
            handle.write(f"{point:.6g} {100 * first / FULL_SCALE:.6f} {100 * second / FULL_SCALE:.6f}\n")
    return float(np.max(np.abs(measured - modelled)) / FULL_SCALE * 100)


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model_bench.py: {missing} is not set; run it as a signoff command bench", file=sys.stderr)
        return 2
    try:
        import model
    except ImportError as error:
        print(f"model: the model runner scripts/model.py is missing ({error})", file=sys.stderr)
        return 1
    try:
        offset_values, offsets_note = offsets(corner)
        jobs = transfer_jobs(directory, header, netlist, corner) + block_jobs(directory, header, netlist)
        run_all(jobs)
        params = block_params(directory / "blocks")
        params.update(offset_values)
        params_path = directory / "model_params.txt"
        write_params(params_path, params, corner, offsets_note)

        values = transistor_points(directory)
        transistor_s = post.sensitivity_mv_per_ff(values[-200.0], values[200.0])
        outputs = np.asarray(model.settled_outputs(str(params_path), MODEL_POINTS, str(directory / "model_runs")),
                             dtype=float)
        model_s = model.sensitivity_mv_per_ff(MODEL_POINTS, outputs)
        with open(directory / "model_points.txt", "w") as handle:
            handle.write("dcf_ff out_v\n")
            handle.writelines(f"{x:.6g} {y:.9g}\n" for x, y in zip(MODEL_POINTS, outputs))
        if corner == NONLINEARITY_CORNER:
            points = np.array(sorted(values))
            if len(points) != 7:
                raise MeasureError(f"expected seven transistor points at {corner}, found {len(points)}")
            measured = np.array([values[x] for x in points])
            with open(directory / "transistor_points.txt", "w") as handle:
                handle.write("dcf_ff out_v\n")
                handle.writelines(f"{x:.6g} {y:.9g}\n" for x, y in zip(points, measured))
            print(f"transistor_nonlinearity_pct = {model.nonlinearity_pct(points, measured):.5f}")
            at_points = model.settled_outputs(str(params_path), points, str(directory / "model_runs_points"))
            difference = residual_difference_pct(points, measured, at_points, directory / "residuals.txt")
            print(f"residual_difference_pct = {difference:.5f}")
        print(f"transistor_sensitivity_mv_per_ff = {transistor_s:.5f}")
        print(f"sensitivity_mv_per_ff = {model_s:.5f}")
        print(f"sensitivity_error_pct = {100 * abs(model_s - transistor_s) / abs(transistor_s):.4f}")
        print(f"nonlinearity_pct = {model.nonlinearity_pct(MODEL_POINTS, outputs):.5f}")
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"model bench: simulations and model took {used.ru_utime + used.ru_stime:.1f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
