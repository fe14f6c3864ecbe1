#!/usr/bin/env python3
"""Hacro budgets: noise, gain, offset, settling and supply current, with simulated figures beside them.

Simulated figures come from signoff's spec/values.csv files, by default the last run's where there is one.
"""

import argparse
import csv
import math
import os

import numpy as np
from scipy import signal

CARRIER = 0.6            # V, plate amplitude U
CF_SIDE_UM = 18.2        # the CSA's feedback capacitor, a square cap_cmim
CF_AREA_UM2 = CF_SIDE_UM**2
CF_PERIMETER_UM = 4 * CF_SIDE_UM
CMIM_AREA = 1.5e-15      # F/um2 at typical
CMIM_PERIMETER = 40e-18  # F/um
CMIM_TC1 = 3.6e-6        # 1/K
CMIM_TC2 = 2e-9          # 1/K2
GAIN_PLAN = 3.0
S_TARGET_TT = 3.5645e-3  # V/fF, equal room at ss_cold and ff_hot on the extracted CSA
WINDOW = (3.24e-3, 3.96e-3)
CORNERS = {"tt": (1.0, 27.0), "ss_cold": (1.1, -40.0), "ff_hot": (0.9, 85.0)}
# the crossing rows of signoff/hacro.toml, as signoff names them in values.csv
CROSSINGS = (("sensitivity_fast_low_supply", "ff_hot vdd=3.0"), ("sensitivity_slow_hot", "ss_cold temp=85"))

# gain stage rppd segments, um long and 44 um wide
RPPD_WIDTH_UM = 44.0
RPPD_SHEET = 260.0           # Ohm per square at typical
RPPD_WIDTH_GAIN_UM = 0.012   # the kit adds this much to the drawn width
RPPD_HEAD_OHM_UM = 35.0      # each head, divided by the drawn width
R2_SEGMENTS_UM = (844.47, 844.47, 34.63, 49.5)   # R2A, R2B, R2F (the trim), R2G
R1_SEGMENTS_UM = (844.47, 49.5)                  # R1A, R1G

NOISE_BUDGET_AF = {
    "CSA, pseudo-resistor, VCMQ, at the carrier": 0.45,
    "gain stage, its resistors, VCM buffer": 0.20,
    "inverter, its resistors, switches (in band)": 0.70,
    "Sallen-Key resistors and amplifier (in band)": 0.70,
}
GAIN_LOSS_BUDGET_PCT = {
    "pseudo-resistor droop": 0.03,
    "CSA and gain-stage loop gain": 0.03,
    "settling residue after blanking": 0.005,
}
SUPPLY_BUDGET_MA = {"bias": 0.05, "vcm": 0.15, "csa": 0.90, "gain": 0.30, "inverter": 0.25,
                    "filter": 0.10, "clockgen and drivers": 0.05}
OFFSET_3SIGMA_MV = 7.0
OFFSET_LIMIT_MV = 25.0
SAMPLE_FACTOR = 1.37     # s exceeds sigma in about 44% of 10-sample draws
FILTER_F0 = 3e3
FILTER_Q = 0.71
SETTLING_LIMIT_MS = 0.5
DEFAULT_VALUES = "build/signoff/hacro/spec/values.csv"


def feedback_capacitance(area_scale, temp):
    """cap_cmim as the kit models it: the corner scales the area term only, then the temperature law."""
    nominal = area_scale * CMIM_AREA * CF_AREA_UM2 + CMIM_PERIMETER * CF_PERIMETER_UM
    delta = temp - 27.0
    return nominal * (1 + CMIM_TC1 * delta + CMIM_TC2 * delta**2)


def rppd_ohm(length_um, width_um=RPPD_WIDTH_UM):
    """One rppd segment at typical: body plus its two heads."""
    body = RPPD_SHEET * length_um / (width_um + RPPD_WIDTH_GAIN_UM)
    return body + 2 * RPPD_HEAD_OHM_UM / width_um


def stage_gain(r2_segments=R2_SEGMENTS_UM, r1_segments=R1_SEGMENTS_UM):
    """1 + R2/R1 of the non-inverting gain stage from its segment lengths."""
    r2 = sum(rppd_ohm(length) for length in r2_segments)
    r1 = sum(rppd_ohm(length) for length in r1_segments)
    return 1 + r2 / r1


def window_room(s):
    """How far S may fall and rise, in %, before it leaves the window."""
    return 100 * (1 - WINDOW[0] / s), 100 * (WINDOW[1] / s - 1)


def balanced_trim(s_low, s_high):
    """Factor on S that leaves equal room below the low corner's S and above the high corner's."""
    if not 0 < s_low < s_high:
        raise ValueError(f"corner sensitivities out of order: {s_low}, {s_high}")
    return (WINDOW[0] / s_low + WINDOW[1] / s_high) / 2


def trim_length(gain, low=1.0, high=200.0):
    """R2F length in um that gives the stage gain G, the other segments as drawn."""
    def gain_at(length):
        return stage_gain(R2_SEGMENTS_UM[:2] + (length,) + R2_SEGMENTS_UM[3:])
    if not gain_at(low) <= gain <= gain_at(high):
        raise ValueError(f"gain {gain} is beyond the reach of R2F")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if gain_at(middle) < gain else (low, middle)
    return (low + high) / 2


def sensitivity_room():
    """S at each corner from Cf alone when S is trimmed to S_TARGET_TT, and its room in the window."""
    typical = feedback_capacitance(*CORNERS["tt"])
    rows = []
    for corner, (scale, temp) in CORNERS.items():
        s = S_TARGET_TT * typical / feedback_capacitance(scale, temp)
        rows.append((corner, s) + window_room(s))
    return rows


def sensitivity_losses(values, gain=None):
    """Each corner's simulated S against U*G/Cf, as {corner: (ideal, simulated, loss %, loss beyond tt %)}.

    A loss is how far the simulated S falls short of U*G/Cf, so a positive loss beyond tt eats the room
    at ss_cold and a negative one eats it at ff_hot.
    """
    gain = stage_gain() if gain is None else gain
    losses = {}
    for corner, (scale, temp) in CORNERS.items():
        simulated_s = values.get(("sensitivity", corner))
        if simulated_s is None:
            continue
        ideal = CARRIER * gain / feedback_capacitance(scale, temp) * 1e-15
        losses[corner] = [ideal, simulated_s * 1e-3, 100 * (1 - simulated_s * 1e-3 / ideal), None]
    if "tt" in losses:
        for row in losses.values():
            row[3] = row[2] - losses["tt"][2]
    return {corner: tuple(row) for corner, row in losses.items()}


def settling_ms(f0, q, tolerance=0.02):
    """2% settling of the unity-gain low-pass to a step."""
    omega = 2 * math.pi * f0
    system = signal.TransferFunction([omega**2], [1, omega / q, omega**2])
    t = np.linspace(0, 20 / f0, 200001)
    _, y = signal.step(system, T=t)
    outside = np.nonzero(np.abs(y - 1) > tolerance)[0]
    return 1e3 * t[outside[-1] + 1]


def simulated(paths):
    """Figures of each row from signoff's values.csv files, as {(row, corner): value}.

    A later file wins where two hold the same row and corner. A file that is named but missing, or
    that has a row without a number, stops the script, so that a garbled run never shows as a figure.
    """
    found = {}
    for path in paths:
        with open(path) as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ValueError(f"{path}: no row, where and value columns")
            for line, entry in enumerate(reader, start=2):
                try:
                    found[(entry["row"], entry["where"])] = float(entry["value"])
                except (TypeError, ValueError):
                    raise ValueError(f"{path}, line {line}: no number in {entry}") from None
    return found


def netlists(paths):
    """The netlist kinds that the figures come from, such as schematic."""
    kinds = set()
    for path in paths:
        with open(path) as handle:
            kinds.update(entry.get("netlist") or "unknown" for entry in csv.DictReader(handle))
    return ", ".join(sorted(kinds)) or "none"


def show(values, row, corner="tt", unit=""):
    value = values.get((row, corner))
    return f"{value:.4g} {unit}".strip() if value is not None else "not run"


def percent(value):
    return f"{value:+.3f}" if value is not None else "-"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", nargs="+", metavar="CSV",
                        help="values.csv of signoff runs, later ones first to be overridden "
                             f"(default {DEFAULT_VALUES} where it exists)")
    paths = parser.parse_args().values
    if paths is None:
        paths = [DEFAULT_VALUES] if os.path.isfile(DEFAULT_VALUES) else []
    values = simulated(paths)
    if paths:
        print(f"simulated figures from: {', '.join(paths)} ({netlists(paths)})")
    else:
        print("simulated figures: none")

    gain = stage_gain()
    print("\nSensitivity, S = U*G/Cf")
    print(f"  gain stage G = 1 + R2/R1 = {gain:.5f} from its rppd lengths (plan {GAIN_PLAN:.1f}); "
          f"trimmed target {1e3 * S_TARGET_TT:.4f} mV/fF at tt")
    losses = sensitivity_losses(values, gain)
    print("  corner    Cf fF   from Cf  room down  room up  U*G/Cf  simulated  loss %  beyond tt %  left down  left up")
    for corner, s, room_low, room_high in sensitivity_room():
        scale, temp = CORNERS[corner]
        cf_ff = 1e15 * feedback_capacitance(scale, temp)
        text = f"  {corner:8s} {cf_ff:6.2f}  {1e3 * s:7.4f}  {room_low:+8.3f}  {room_high:+7.3f}"
        if corner in losses:
            ideal, simulated_s, loss, beyond = losses[corner]
            left_low, left_high = window_room(simulated_s)
            text += (f"  {1e3 * ideal:6.4f}  {1e3 * simulated_s:9.4f}  {loss:+6.3f}  {percent(beyond):>11s}"
                     f"  {left_low:+9.3f}  {left_high:+7.3f}")
        else:
            text += "  not run"
        print(text)
    total = sum(GAIN_LOSS_BUDGET_PCT.values())
    for name, pct in GAIN_LOSS_BUDGET_PCT.items():
        print(f"  loss spread {name}: {pct:.3f}%")
    print(f"  loss spread total {total:.3f}%, against the smaller room above")
    if "ss_cold" in losses and "ff_hot" in losses:
        spread = losses["ss_cold"][2] - losses["ff_hot"][2]
        print(f"  simulated loss spread, ss_cold minus ff_hot: {spread:+.3f}%")
        factor = balanced_trim(losses["ss_cold"][1], losses["ff_hot"][1])
        print(f"  equal room at ss_cold and ff_hot: S x {factor:.5f}, "
              f"{1e3 * factor * losses['ss_cold'][1]:.4f} to {1e3 * factor * losses['ff_hot'][1]:.4f} mV/fF, "
              f"R2F {trim_length(factor * gain):.2f} um")
    for row, where in CROSSINGS:
        value = values.get((row, where))
        if value is None:
            print(f"  {row} ({where}): not run")
            continue
        left_low, left_high = window_room(value * 1e-3)
        print(f"  {row} ({where}): {value:.4f} mV/fF, left {left_low:+.3f} down, {left_high:+.3f} up")

    print("\nNoise, aF rms from 1 to 100 Hz")
    for name, af in NOISE_BUDGET_AF.items():
        print(f"  {name:48s} {af:.2f}")
    rss = math.sqrt(sum(af**2 for af in NOISE_BUDGET_AF.values()))
    print(f"  {'total (RSS)':48s} {rss:.2f}, limit 1.5; simulated {show(values, 'noise', 'tt', 'aF')}")

    print("\nOffset at OUT")
    allowed_mean = OFFSET_LIMIT_MV - SAMPLE_FACTOR * OFFSET_3SIGMA_MV
    print(f"  3 sigma {OFFSET_3SIGMA_MV:.1f} mV leaves |mean| <= {allowed_mean:.1f} mV; "
          f"simulated {show(values, 'offset', 'tt', 'mV')}")

    print("\nSettling of the filter, 2%")
    for corner, f0 in (("tt", FILTER_F0), ("ss_cold", FILTER_F0 / 1.21)):
        print(f"  {corner:8s} f0 {f0 / 1e3:.2f} kHz: {settling_ms(f0, FILTER_Q):.3f} ms, limit "
              f"{SETTLING_LIMIT_MS}; simulated {show(values, 'settling', corner, 'ms')}")

    print("\nSupply current at typical, mA")
    for name, ma in SUPPLY_BUDGET_MA.items():
        print(f"  {name:22s} {ma:.2f}")
    print(f"  {'total':22s} {sum(SUPPLY_BUDGET_MA.values()):.2f}, limit 2.2; "
          f"simulated {show(values, 'supply_current', 'tt', 'mA')}")


if __name__ == "__main__":
    main()
