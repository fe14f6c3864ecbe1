import subprocess
from pathlib import Path

import numpy as np
import pytest

import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

# U * dC / Cf * G of the hand-made files
U_V = 0.6
CF_FF = 500.0
G = 2.9834
IDEAL_MV_PER_FF = U_V / CF_FF * G * 1e3


@pytest.fixture(scope="session")
def binary():
    # builds through make, so a missing verilator fails here
    result = subprocess.run(["make", "--no-print-directory", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert model.MODEL_BINARY.is_file()
    return model.MODEL_BINARY


def run_binary(binary, params, tmp_path):
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("0 0\n10e-6 100\n")
    return subprocess.run([str(binary), f"+params={params}", f"+stimulus={stimulus}",
                           f"+out={tmp_path / 'out.txt'}", "+stop=20e-6"], capture_output=True, text=True)


def sensitivity(params, workdir):
    points = [-200.0, 200.0]
    return model.sensitivity_mv_per_ff(points, model.settled_outputs(params, points, workdir))


def test_ideal_file_gives_u_dc_over_cf_times_g(binary, tmp_path):
    params = CASES / "ideal.txt"
    error = model.stated_error(model.read_params(params))
    tolerance = abs(error["dp"]) + abs(error["dn"]) + error["filter"]
    assert tolerance < 1e-4
    outputs = model.settled_outputs(params, [-200.0, 100.0, 200.0], tmp_path)
    assert outputs[1] > 0
    assert outputs[1] == pytest.approx(0.1 * IDEAL_MV_PER_FF, rel=tolerance)
    slope = model.sensitivity_mv_per_ff([-200.0, 100.0, 200.0], outputs)
    assert slope == pytest.approx(IDEAL_MV_PER_FF, rel=tolerance)


def test_design_file_within_stated_error(binary, tmp_path):
    params = CASES / "design.txt"
    values = model.read_params(params)
    error = model.stated_error(values)
    expected = model.expected_sensitivity_mv_per_ff(values)
    assert expected == pytest.approx(IDEAL_MV_PER_FF, rel=abs(error["dp"]) + abs(error["dn"]) + 1e-12)
    assert sensitivity(params, tmp_path) == pytest.approx(expected, rel=error["filter"] + 1e-5)


def test_swapped_windows_flip_the_sign(binary, tmp_path):
    params = CASES / "swapped.txt"
    assert model.window_sign(model.read_params(params)) == {"dp": -1.0, "dn": -1.0}
    assert sensitivity(params, tmp_path) == pytest.approx(-IDEAL_MV_PER_FF, rel=1e-4)


@pytest.mark.parametrize("case, message", [
    ("zero_duty.txt", "zero or negative duty"),
    ("garbled.txt", "is not a number"),
    ("missing_key.txt", "gain_tau_s is missing"),
    ("no_such_file.txt", "cannot be opened"),
])
def test_bad_parameter_file_stops_the_model(binary, tmp_path, case, message):
    result = run_binary(binary, CASES / case, tmp_path)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


@pytest.mark.parametrize("case, message", [
    ("zero_duty.txt", "zero or negative duty"),
    ("garbled.txt", "is not a number"),
    ("missing_key.txt", "gain_tau_s is missing"),
    ("no_such_file.txt", "no such file"),
])
def test_bad_parameter_file_stops_the_runner(tmp_path, case, message):
    with pytest.raises(model.ModelError, match=message):
        model.run(CASES / case, [(0.0, 0.0), (1e-5, 1.0)], tmp_path)


@pytest.mark.parametrize("line, message", [
    ("lpf_c2_f = nan", "not a number"),
    ("lpf_c2_f = inf", "not a number"),
    ("lpf_c2_f = 0", "must be positive"),
    ("lpf_c2_f 92.3e-12", "expected 'name = value'"),
    ("lpf_c3_f = 1e-12", "unknown key"),
])
def test_bad_values_stop_both(binary, tmp_path, line, message):
    lines = (CASES / "ideal.txt").read_text().splitlines()
    if line.startswith("lpf_c3_f"):
        lines.append(line)
    else:
        lines = [line if text.startswith("lpf_c2_f") else text for text in lines]
    params = tmp_path / "params.txt"
    params.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match=message):
        model.read_params(params)
    result = run_binary(binary, params, tmp_path)
    assert result.returncode != 0
    assert "Fatal" in result.stdout + result.stderr


def test_garbled_stimulus_stops_the_model(binary, tmp_path):
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("0 0\n10e-6\n")
    result = subprocess.run([str(binary), f"+params={CASES / 'ideal.txt'}", f"+stimulus={stimulus}",
                             f"+out={tmp_path / 'out.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "expected 'time_s dcf_ff'" in result.stdout + result.stderr


def test_sensitivity_and_nonlinearity_figures():
    points = np.linspace(-200.0, 200.0, 41)
    line = 3.6e-3 * points
    assert model.sensitivity_mv_per_ff(points, line) == pytest.approx(3.6)
    assert model.sensitivity_mv_per_ff(points, -line) == pytest.approx(-3.6)
    assert model.nonlinearity_pct(points, line) == pytest.approx(0.0, abs=1e-9)

    # a bow of 0.72 mV at the ends against the middle: the fit splits it
    bow = line + 0.72e-3 * (points / 200.0) ** 2
    _, _, deviation = model.best_fit(points, bow)
    assert model.nonlinearity_pct(points, bow) == pytest.approx(100 * np.max(np.abs(deviation)) / 0.72)
    assert 0.04 < model.nonlinearity_pct(points, bow) < 0.1
    with pytest.raises(model.ModelError):
        model.sensitivity_mv_per_ff(points[1:], line[1:])


def test_recovery_time():
    t = np.arange(0, 1e-3, 4e-6)
    out = 0.36 + np.where(t > 1e-4, 0.1 * np.exp(-(t - 1e-4) / 5e-5), 0.5)
    expected = 5e-5 * np.log(0.1 / 0.0072)
    assert model.recovery_time(t, out, 1e-4, 0.36, 0.0072) == pytest.approx(expected, abs=4e-6)
    with pytest.raises(model.ModelError):
        model.recovery_time(t, out + 0.1 * (t > 9.9e-4), 1e-4, 0.36, 0.0072)


def test_back_end_white_noise_has_its_density(binary, tmp_path):
    # each period's mean of white noise at the tick rate has variance S * fp / 2
    params = CASES / "be_white.txt"
    t, _, out = model.run(params, [(0.0, 0.0)], tmp_path, seed=3, noise=True, stop_s=0.05, ticks_per_period=20)
    expected = np.sqrt(6.7e-14 * 250e3 / 2)
    assert np.std(out[t > 1e-3]) == pytest.approx(expected, rel=0.03)

    _, _, again = model.run(params, [(0.0, 0.0)], tmp_path, seed=3, noise=True, stop_s=0.05, ticks_per_period=20)
    _, _, other = model.run(params, [(0.0, 0.0)], tmp_path, seed=4, noise=True, stop_s=0.05, ticks_per_period=20)
    assert np.array_equal(out, again)
    assert not np.allclose(out, other)


def test_noise_prediction_of_white_densities():
    values = model.read_params(CASES / "design.txt")
    values.update(fe_white_v2_hz=8e-14, fe_corner_hz=0.0, be_white_v2_hz=4e-14, be_corner_hz=0.0)
    sensitivity = 3.6e-3  # V/fF
    figures = model.noise_prediction(values, sensitivity)
    # white front end through the windows: S / duty at baseband, duty 0.8
    chopped = np.sqrt(8e-14 / 0.8 * 99)
    unchopped = np.sqrt(4e-14 * 99)
    assert figures["predicted_chopped_af"] == pytest.approx(chopped / 3.6e-3 * 1e3, rel=2e-3)
    assert figures["predicted_unchopped_af"] == pytest.approx(unchopped / 3.6e-3 * 1e3, rel=1e-9)
    assert figures["predicted_input_noise_af"] == pytest.approx(np.hypot(chopped, unchopped) / 3.6e-3 * 1e3,
                                                                rel=2e-3)


def test_record_spectrum_of_a_known_density():
    rate = 10e3
    generator = np.random.default_rng(5)
    density = 2e-12
    values = generator.normal(0.0, np.sqrt(density * rate / 2), int(40 * rate))
    frequency, spectrum, rms = model.record_spectrum(values, rate)
    assert frequency[1] == pytest.approx(rate / 2 ** 16)
    assert np.median(spectrum[1:]) == pytest.approx(density, rel=0.05)
    assert rms == pytest.approx(np.sqrt(density * 99), rel=0.05)
    with pytest.raises(model.ModelError):
        model.record_spectrum(values[:4000], rate)


def test_cubic_csa_term_gives_its_nonlinearity(binary, tmp_path):
    points = np.linspace(-200.0, 200.0, 11)
    outputs = model.settled_outputs(CASES / "cubic.txt", points, tmp_path)
    expected = G * (1.2e-3 * points + 1e-11 * points ** 3)
    assert outputs == pytest.approx(expected, rel=1e-4, abs=1e-7)
    assert model.nonlinearity_pct(points, outputs) == pytest.approx(model.nonlinearity_pct(points, expected),
                                                                    rel=0.01)



def test_band_rms_of_a_1_over_f_density():
    # K / f on a 0.15 Hz grid that misses both band ends: sqrt(K ln 100)
    frequency = np.arange(1, 2000) * 0.1526
    level = 3e-12
    rms = model.band_rms(frequency, level / frequency, 1.0, 100.0)
    assert rms == pytest.approx(np.sqrt(level * np.log(100)), rel=1e-3)
    assert model.band_rms(frequency, np.full_like(frequency, 2e-14), 1.0, 100.0) == pytest.approx(np.sqrt(2e-14 * 99))
    with pytest.raises(model.ModelError):
        model.band_rms(frequency[10:], level / frequency[10:], 1.0, 100.0)


def variant(tmp_path, name, **changes):
    """A copy of ideal.txt with some values replaced."""
    lines = []
    for line in (CASES / "ideal.txt").read_text().splitlines():
        key = line.split("=")[0].strip()
        lines.append(f"{key} = {changes.pop(key)!r}" if key in changes else line)
    assert not changes, f"no such keys: {changes}"
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_finer_tick_keeps_the_sensitivity(binary, tmp_path):
    points = [-200.0, 200.0]
    params = CASES / "design.txt"
    normal = model.sensitivity_mv_per_ff(points, model.settled_outputs(params, points, tmp_path / "normal"))
    fine = model.sensitivity_mv_per_ff(points, model.settled_outputs(params, points, tmp_path / "fine",
                                                                     ticks_per_period=1600))
    assert fine == pytest.approx(normal, rel=2e-4)


def test_lags_without_blanking_lose_two_tau_over_half_a_period_each(binary, tmp_path):
    # DP sees the CSA and gain stage lags, DN the inverter's as well; each window is half a period
    tau, half = 10e-9, 2e-6
    params = variant(tmp_path, "lags.txt", csa_tau_s=tau, gain_tau_s=tau, inv_tau_s=tau,
                     dn_open_s=0.0, dn_close_s=half, dp_open_s=0.0, dp_close_s=half)
    loss = 0.5 * (2 * 2 * tau / half + 3 * 2 * tau / half)
    expected = IDEAL_MV_PER_FF * (1 - loss)
    closed_form = model.expected_sensitivity_mv_per_ff(model.read_params(params))
    assert closed_form == pytest.approx(expected, rel=1e-4)
    assert sensitivity(params, tmp_path) == pytest.approx(expected, rel=2e-3)


def test_front_end_white_noise_gives_the_chopped_density(binary, tmp_path):
    from scipy.signal import welch
    import noise_estimate

    # a filter ten times faster than the design's, flat over the band that the test reads
    white = 8e-14
    params = variant(tmp_path, "front_white.txt", fe_white_v2_hz=white, lpf_r1_ohm=320e3, lpf_r2_ohm=400e3,
                     lpf_c1_f=18.83e-12, lpf_c2_f=9.23e-12)
    values = model.read_params(params)
    densities = {n: white for n in range(1, 11)}
    expected = noise_estimate.chopped_density(densities, model.windows(values), values["carrier_period_s"])
    assert expected == pytest.approx(white / 0.8, rel=1e-3)

    t, _, out = model.run(params, [(0.0, 0.0)], tmp_path, seed=1, noise=True, stop_s=0.2, ticks_per_period=20)
    frequency, density = welch(out[t > 1e-3], fs=1 / values["carrier_period_s"], nperseg=2048)
    band = (frequency > 100) & (frequency < 5000)
    assert np.mean(density[band]) == pytest.approx(expected, rel=0.15)


def test_offset_draw_of_zero_sigma_leaves_the_nominal_output(binary, tmp_path):
    stimulus = [(0.0, 0.0), (20e-6, 100.0), (2e-3, 100.0)]
    params = variant(tmp_path, "offset.txt", gain_offset_v=2e-3)
    _, _, quiet = model.run(params, stimulus, tmp_path, noise=False)
    _, _, drawn = model.run(params, stimulus, tmp_path, seed=5, noise=True)
    assert np.array_equal(quiet, drawn)

    spread = variant(tmp_path, "offset_sigma.txt", gain_offset_v=2e-3, offset_sigma_v=1e-3)
    shifts = []
    for seed in (5, 6):
        _, _, out = model.run(spread, stimulus, tmp_path, seed=seed, noise=True)
        shift = out - quiet
        assert np.ptp(shift) == pytest.approx(0.0, abs=1e-9)
        shifts.append(shift[0])
    assert shifts[0] != shifts[1]
    assert 0 < abs(shifts[0]) < 5e-3


@pytest.mark.parametrize("slope", [0.09, -0.09])
def test_kick_at_each_close_gives_its_share_of_gain(binary, tmp_path, slope):
    params = variant(tmp_path, "kick.txt", demod_kick_k1=slope, demod_hold_tau_s=44e-9)
    values = model.read_params(params)
    expected = model.expected_sensitivity_mv_per_ff(values)
    # each close adds 44 ns of the kick against the 1.6 us window through R1 + switch
    share = 44e-9 / (1.6e-6 * 320e3 / (320e3 + values["switch_r_ohm"]) + 44e-9)
    assert expected == pytest.approx(IDEAL_MV_PER_FF * (1 + slope * share), rel=1e-4)
    assert sensitivity(params, tmp_path) == pytest.approx(expected, rel=2e-5)


def test_constant_kick_gives_an_offset(binary, tmp_path):
    params = variant(tmp_path, "kick_offset.txt", demod_kick_v=0.01, demod_hold_tau_s=44e-9)
    values = model.read_params(params)
    window = 1.6e-6 / (values["lpf_r1_ohm"] + values["switch_r_ohm"])
    hold = 44e-9 / values["lpf_r1_ohm"]
    outputs = model.settled_outputs(params, [0.0], tmp_path)
    # x ripples by each packet's 7 uV, which moves the balance by 0.14%
    assert outputs[0] == pytest.approx(0.01 * hold / (window + hold), rel=3e-3)
