import math

import numpy as np
import pytest

import model_bench
import model_params as mp
from measure import MeasureError

PERIOD = 4e-6
TIMING = {"carrier_period_s": PERIOD, "dn_open_s": 0.4e-6, "dn_close_s": 1.99e-6,
          "dp_open_s": 0.39e-6, "dp_close_s": 1.98e-6}


def square(t, first_rise, high=1.0, low=0.0, edge=2e-9):
    """PLATE1-like wave, high for the first half of each period from first_rise, with linear edges."""
    phase = np.mod(t - first_rise, PERIOD)
    wave = np.where(phase < PERIOD / 2, high, low)
    rising = phase < edge
    wave = np.where(rising, low + (high - low) * phase / edge, wave)
    falling = (phase >= PERIOD / 2) & (phase < PERIOD / 2 + edge)
    return np.where(falling, high - (high - low) * (phase - PERIOD / 2) / edge, wave)


def window_wave(t, first_rise, start, end, level=3.3):
    phase = np.mod(t - first_rise, PERIOD)
    return np.where((phase >= start) & (phase < end), level, 0.0)


# crossings and clock

def test_crossings_of_a_ramp():
    t = np.linspace(0, 1, 11)
    assert mp.crossings(t, t, 0.55, rising=True) == pytest.approx([0.55])
    assert len(mp.crossings(t, t, 0.55, rising=False)) == 0


def test_clock_timing_reads_windows():
    t = np.arange(0, 3.2 * PERIOD, 0.5e-9)
    plate1 = square(t, 0.1e-6, high=2.25, low=1.05)
    dn = window_wave(t, 0.1e-6, 0.4e-6, 1.99e-6)
    dp = window_wave(t, 0.1e-6, 2.39e-6, 3.98e-6)
    ref = np.ones_like(t)
    timing = mp.clock_timing(t, plate1, dp, dn, 2.25 * ref, 1.05 * ref, 3.3)
    assert timing["carrier_period_s"] == pytest.approx(PERIOD, rel=1e-6)
    # PLATE1 crosses the middle 1 ns after its nominal edge
    assert timing["dn_open_s"] == pytest.approx(0.399e-6, abs=1e-9)
    assert timing["dn_close_s"] == pytest.approx(1.989e-6, abs=1e-9)
    assert timing["dp_open_s"] == pytest.approx(0.389e-6, abs=1e-9)
    assert timing["dp_close_s"] == pytest.approx(1.979e-6, abs=1e-9)


def test_clock_timing_refuses_swapped_windows():
    t = np.arange(0, 3.2 * PERIOD, 0.5e-9)
    plate1 = square(t, 0.1e-6, high=2.25, low=1.05)
    dn = window_wave(t, 0.1e-6, 0.4e-6, 1.99e-6)
    dp = window_wave(t, 0.1e-6, 2.39e-6, 3.98e-6)
    ref = np.ones_like(t)
    with pytest.raises(MeasureError):
        mp.clock_timing(t, plate1, dn, dp, 2.25 * ref, 1.05 * ref, 3.3)


def test_clock_timing_refuses_a_stopped_clock():
    t = np.arange(0, 3 * PERIOD, 1e-9)
    flat = np.full_like(t, 1.65)
    with pytest.raises(MeasureError):
        mp.clock_timing(t, flat, flat, flat, flat + 0.6, flat - 0.6, 3.3)


# static transfers

def test_polynomial_recovers_a_cubic():
    x = np.linspace(-0.5, 0.5, 41)
    c = mp.polynomial(x, 0.01 - 3.0 * x + 0.2 * x ** 2 - 0.5 * x ** 3, 3)
    assert c == pytest.approx([0.01, -3.0, 0.2, -0.5], rel=1e-9, abs=1e-12)


def test_polynomial_keeps_its_span():
    x = np.linspace(-1, 1, 201)
    y = np.clip(2 * x, -1, 1)
    c = mp.polynomial(x, y, 3, span=0.4)
    assert c[1] == pytest.approx(2.0, rel=1e-9)


def test_polynomial_refuses_few_points_and_garbage():
    with pytest.raises(MeasureError):
        mp.polynomial([-1, 0, 1], [1, 0, 1], 3)
    with pytest.raises(MeasureError):
        mp.polynomial([-2, -1, 0, 1, 2], [0, np.nan, 0, 1, 2], 3)
    with pytest.raises(MeasureError):
        mp.polynomial([1, 2, 3, 4, 5], [1, 2, 3, 4, 5], 3)


def test_limits_bracket_zero():
    assert mp.limits([-1.2, 0.0, 1.1]) == (-1.2, 1.1)
    with pytest.raises(MeasureError):
        mp.limits([0.1, 0.2, 0.3])


def test_corner_tau_of_a_first_order_lag():
    f = np.logspace(3, 9, 121)
    corner = 8e6
    tau = mp.corner_tau(f, 3 / np.sqrt(1 + (f / corner) ** 2))
    assert tau == pytest.approx(1 / (2 * math.pi * corner), rel=2e-3)


def test_corner_tau_refuses_a_flat_response():
    f = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        mp.corner_tau(f, np.ones_like(f))
    with pytest.raises(MeasureError):
        mp.corner_tau(f, np.zeros_like(f))


# charge amplifier

def csa_run(level, centre=0.002, c=(1.2e-3, 5e-8, 6e-12), tau=35e-9, droop=0.5e-3, first_rise=1e-6,
            low_half_slope=0.0):
    """CSA output of one csa.sp run: dC = 0, a ramp from 5.1 to 7.1 us, held to 13.1 us."""
    t = np.arange(0, 13.1e-6 + 1e-12, 2e-9)
    dcf = np.interp(t, [0, 5.1e-6, 7.1e-6, 14e-6], [0, 0, level, level])
    plate1 = square(t, first_rise, high=2.25, low=1.05)
    phase = np.mod(t - first_rise, PERIOD)
    sign = np.where(phase < PERIOD / 2, -1.0, 1.0)
    since_edge = np.mod(phase, PERIOD / 2)
    x = sign * dcf * np.exp(-since_edge / droop)
    target = centre + c[0] * x + c[1] * x ** 2 + c[2] * x ** 3
    target = target + np.where(sign > 0, low_half_slope * since_edge, 0.0)
    target = np.clip(target, -1.05, 1.15)
    out = np.empty_like(target)
    out[0] = target[0]
    alpha = 1 - math.exp(-2e-9 / tau)
    for i in range(1, len(t)):
        out[i] = out[i - 1] + alpha * (target[i] - out[i - 1])
    return {"time": t, "out": out, "dcf": dcf, "plate1": plate1, "plate_middle": 1.65}


def test_csa_fit_recovers_transfer_tau_droop_and_limits():
    runs = [csa_run(level) for level in (100, 200, 300, -100, -200, -300, 1000)]
    fit = mp.csa_fit(runs, TIMING)
    assert fit["csa_c1_v_per_ff"] == pytest.approx(1.2e-3, rel=5e-3)
    assert fit["csa_c2_v_per_ff2"] == pytest.approx(5e-8, rel=0.05)
    assert fit["csa_centre_v"] == pytest.approx(0.002, abs=1e-4)
    assert fit["csa_tau_s"] == pytest.approx(35e-9, rel=0.05)
    assert fit["csa_droop_tau_s"] == pytest.approx(0.5e-3, rel=0.1)
    assert fit["csa_low_v"] == pytest.approx(-1.05, abs=1e-3)
    assert fit["csa_high_v"] == pytest.approx(1.15, abs=1e-3)


def test_csa_droop_ignores_a_slope_common_to_one_half():
    runs = [csa_run(level, low_half_slope=-600.0) for level in (100, 200, 300, -100, -200, -300, 1000)]
    assert mp.csa_fit(runs, TIMING)["csa_droop_tau_s"] == pytest.approx(0.5e-3, rel=0.1)


def test_csa_fit_keeps_the_sign_of_the_gain():
    runs = [csa_run(level, c=(-1.2e-3, 0, 0)) for level in (100, 200, -100, -200, 1000)]
    assert mp.csa_fit(runs, TIMING)["csa_c1_v_per_ff"] == pytest.approx(-1.2e-3, rel=5e-3)


def test_csa_fit_needs_an_overload_run():
    runs = [csa_run(level) for level in (100, 200, -100, -200)]
    with pytest.raises(MeasureError):
        mp.csa_fit(runs, TIMING)


def test_csa_fit_refuses_an_output_that_runs_away():
    runs = [csa_run(level, droop=-0.5e-3) for level in (100, 200, -100, -200, 1000)]
    with pytest.raises(MeasureError):
        mp.csa_fit(runs, TIMING)


def test_edge_tau_of_a_slewed_exponential():
    t = np.arange(0, 400e-9, 0.5e-9)
    # 20 ns of slewing to 60% of the step, then the settling tail
    out = np.where(t < 20e-9, 1 - 0.02 * t / 1e-9, 0.6 * np.exp(-(t - 20e-9) / 40e-9))
    assert mp.edge_tau(t, out, 0.0, 1.0, 0.0, 390e-9) == pytest.approx(40e-9, rel=1e-3)


def test_edge_tau_refuses_a_response_that_does_not_move():
    t = np.arange(0, 400e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        mp.edge_tau(t, np.ones_like(t), 0.0, 1.0, 0.0, 390e-9)


# switches and filter

def test_switch_resistance_from_drop_and_load_current():
    source = np.linspace(0.9, 2.4, 31)
    load, resistance = 100e3, 700.0
    mid = np.full_like(source, 1.65)
    out = (source * load + mid * resistance) / (load + resistance)
    value = mp.switch_resistance(source, out, mid, load, 0.72, 1.65)
    assert value == pytest.approx(resistance, rel=1e-9)
    with pytest.raises(MeasureError):
        mp.switch_resistance(source, source, mid, load, 0.72, 1.65)


def sallen_key_response(f, r1, r2, c1, c2, gain, source):
    s = 2j * math.pi * f
    r = r1 + source
    return gain / (1 + s * (c2 * (r + r2) + c1 * r * (1 - gain)) + s ** 2 * r * r2 * c1 * c2)


def test_sallen_key_components_from_two_sources():
    f = np.logspace(1, 5, 161)
    true = {"lpf_r1_ohm": 318e3, "lpf_r2_ohm": 408e3, "lpf_c1_f": 189e-12, "lpf_c2_f": 92e-12}
    gain = 0.998
    response = [sallen_key_response(f, *true.values(), gain, source) for source in (10e3, 300e3)]
    fit = mp.sallen_key(f, response[0], response[1], 10e3, 300e3, gain)
    for name, value in true.items():
        assert fit[name] == pytest.approx(value, rel=1e-6), name


def test_sallen_key_refuses_swapped_sources():
    f = np.logspace(1, 5, 161)
    response = [sallen_key_response(f, 318e3, 408e3, 189e-12, 92e-12, 1.0, source) for source in (10e3, 300e3)]
    with pytest.raises(MeasureError):
        mp.sallen_key(f, response[0], response[1], 300e3, 10e3, 1.0)


# noise

def test_band_white_and_corner_of_a_flicker_spectrum():
    f = np.logspace(0, 2, 41)
    white, corner = mp.band_white_and_corner(f, 2e-15 * (1 + 1500 / f))
    assert white == pytest.approx(2e-15, rel=0.02)
    assert corner == pytest.approx(1500, rel=0.02)


def test_band_white_and_corner_refuses_a_rising_or_short_spectrum():
    f = np.logspace(0, 2, 41)
    with pytest.raises(MeasureError):
        mp.band_white_and_corner(f, 1e-15 * f)
    with pytest.raises(MeasureError):
        mp.band_white_and_corner(f[:30], 1e-15 * np.ones(30))


def test_chopped_white_of_a_flat_density_is_that_density():
    windows = [(0.4e-6, 2e-6, -1.0), (2.4e-6, 4e-6, 1.0)]
    densities = {n: 3e-14 for n in range(1, 33)}
    assert mp.chopped_white(densities, windows, PERIOD) == pytest.approx(3e-14, rel=1e-6)


def test_front_end_corner():
    assert mp.front_end_corner(2e-14, 1.0, 2e-14 * 101) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        mp.front_end_corner(2e-14, 1.0, 1e-14)


# parameter file

def full_params():
    params = {key: 1e-6 for key in mp.KEYS}
    params.update({"inv_k1": -1.0, "gain_offset_v": -1e-3})
    return params


def test_format_params_writes_every_key_once():
    text = mp.format_params(full_params(), ["made by a test"])
    lines = [line for line in text.splitlines() if line and not line.startswith("#")]
    assert [line.split(" = ")[0] for line in lines] == mp.KEYS
    assert float(dict(line.split(" = ") for line in lines)["inv_k1"]) == -1.0


def test_check_params_refuses_missing_unknown_and_bad_values():
    params = full_params()
    del params["lpf_c2_f"]
    with pytest.raises(MeasureError, match="lpf_c2_f"):
        mp.check_params(params)
    params = full_params()
    params["lpf_c3_f"] = 1.0
    with pytest.raises(MeasureError, match="lpf_c3_f"):
        mp.check_params(params)
    params = full_params()
    params["csa_tau_s"] = -1e-9
    with pytest.raises(MeasureError, match="csa_tau_s"):
        mp.check_params(params)
    params = full_params()
    params["gain_g1"] = float("nan")
    with pytest.raises(MeasureError, match="gain_g1"):
        mp.check_params(params)


OFFSETS = """# test table
tt 0.688e-3
ss_cold 0.575e-3
"""


def test_read_offsets_picks_the_corner():
    assert mp.read_offsets(OFFSETS, "ss_cold") == {"offset_sigma_v": 0.575e-3}


def test_read_offsets_refuses_unknown_corner_and_garbage():
    with pytest.raises(MeasureError, match="ff_hot"):
        mp.read_offsets(OFFSETS, "ff_hot")
    with pytest.raises(MeasureError):
        mp.read_offsets("tt 1e-3 1e-3\n", "tt")
    with pytest.raises(MeasureError):
        mp.read_offsets("tt one\n", "tt")
    with pytest.raises(MeasureError):
        mp.read_offsets(OFFSETS + "tt 0\n", "tt")
    with pytest.raises(MeasureError):
        mp.read_offsets("tt -1e-3\n", "tt")


def test_offset_table_of_the_project_has_every_corner():
    text = model_bench.OFFSETS.read_text()
    for corner in ("tt", "ss_cold", "ff_hot"):
        values = mp.read_offsets(text, corner)
        assert values["offset_sigma_v"] > 0


# bench composition

def test_transfer_deck_runs_every_target():
    deck = model_bench.transfer_deck([0.0, 200 / 3, -200 / 3], "header.sp", "cells.sp")
    assert ".param tclk=1u dcf_target=0" in deck
    assert deck.count("\nrun\n") == 3
    assert "alterparam dcf_target=66.6667" in deck and "alterparam dcf_target=-66.6667" in deck
    for label in ("p0_000", "p66_667", "m66_667"):
        assert f"wrdata transfer_{label}.txt" in deck
    assert "transfer_m200.txt" not in deck and deck.rstrip().endswith(".end")


def test_check_refuses_a_run_that_stalled_or_wrote_nothing(tmp_path):
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    (tmp_path / "clock.txt").write_text("time\n")
    with pytest.raises(MeasureError):
        model_bench.check(tmp_path, 0, ["clock.txt"])
    (tmp_path / "run.log").write_text("done\n")
    with pytest.raises(MeasureError):
        model_bench.check(tmp_path, 0, ["csa_100"])
    model_bench.check(tmp_path, 0, ["clock.txt"])


# demodulator output in the blanking

def blanking_record(level, kick, tau, x_offset=0.002):
    """demo and x about VCM over three periods: DP passes +level from 0.4 to 2 us after each
    period's middle, DN from 0.4 to 2 us after its start, and after each close demo steps by
    kick and decays towards x."""
    t = np.arange(0, 3 * PERIOD, 0.5e-9)
    phase = np.mod(t, PERIOD / 2)
    dn = np.where((t % PERIOD < PERIOD / 2) & (phase >= 0.4e-6) & (phase < 1.999e-6), 3.3, 0.0)
    dp = np.where((t % PERIOD >= PERIOD / 2) & (phase >= 0.4e-6) & (phase < 1.999e-6), 3.3, 0.0)
    x = np.full_like(t, level + x_offset)
    since = phase - 1.999e-6
    since = np.where(since < 0, since + PERIOD / 2, since)
    demo = np.where(phase < 0.4e-6, x + (level + kick - x) * np.exp(-since / tau), level)
    demo = np.where((phase >= 1.999e-6), x + (level + kick - x) * np.exp(-since / tau), demo)
    return t, demo, x, dp, dn


def test_demod_hold_finds_the_kick_and_its_decay():
    tau = 44e-9
    cubic = [8e-3, 0.09, 0.02, -0.05]
    closes = []
    for level in (-0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75):
        kick = np.polynomial.polynomial.polyval(level, cubic)
        t, demo, x, dp, dn = blanking_record(level, kick, tau)
        found = mp.window_closes(t, demo, x, dp, dn, 3.3, PERIOD / 2)
        assert len(found) == 4
        closes += found
    values = mp.demod_hold(closes)
    assert values["demod_hold_tau_s"] == pytest.approx(tau, rel=1e-3)
    assert values["demod_kick_v"] == pytest.approx(cubic[0], abs=1e-4)
    assert values["demod_kick_k1"] == pytest.approx(cubic[1], abs=1e-3)
    assert values["demod_kick_k2_per_v"] == pytest.approx(cubic[2], abs=5e-4)
    assert values["demod_kick_k3_per_v2"] == pytest.approx(cubic[3], abs=5e-4)


def test_demod_hold_refuses_too_few_closes_and_no_decay():
    t, demo, x, dp, dn = blanking_record(0.5, 0.03, 44e-9)
    closes = mp.window_closes(t, demo, x, dp, dn, 3.3, PERIOD / 2)
    with pytest.raises(MeasureError, match="too few"):
        mp.demod_hold(closes)
    flat = [(level, 0.0, level, None) for level in np.linspace(-0.7, 0.7, 7)]
    with pytest.raises(MeasureError, match="clean decay"):
        mp.demod_hold(flat)
    with pytest.raises(MeasureError):
        mp.window_closes(t, demo[:-1], x, dp, dn, 3.3, PERIOD / 2)


def test_residual_difference_ignores_slope_and_offset(tmp_path):
    points = np.linspace(-200.0, 200.0, 7)
    bow = 0.36e-3 * (points / 200.0) ** 3
    transistors = 3.56e-3 * points + 0.2e-3 + bow
    same_shape = 3.50e-3 * points - 1e-3 + bow
    path = tmp_path / "residuals.txt"
    difference = model_bench.residual_difference_pct(points, transistors, same_shape, path)
    assert difference == pytest.approx(0.0, abs=1e-9)
    assert len(path.read_text().splitlines()) == 8

    # the model without the cubic bow differs by the bow's own residual
    straight = 3.56e-3 * points
    fit = np.polyfit(points, bow, 1)
    expected = 100 * np.max(np.abs(bow - np.polyval(fit, points))) / 0.72
    assert model_bench.residual_difference_pct(points, transistors, straight, path) == pytest.approx(expected)
    difference = model_bench.residual_difference_pct(points, transistors, -straight + bow, path)
    assert difference == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError):
        model_bench.residual_difference_pct(points, transistors, straight[:-1], path)
