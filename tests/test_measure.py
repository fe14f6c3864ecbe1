import numpy as np
import pytest

from measure import (MeasureError, carrier_period, fit_step_response, period_mean, power_up_time, read_wrdata,
                     sensitivity_mv_per_ff, settling_time, startup_time, tracking_error_pct)


def test_startup_of_a_step_at_8_us_reads_8_us():
    t = np.linspace(0, 50e-6, 5001)
    current = np.where(t >= 8e-6, 10e-6, 0.0)
    assert startup_time(t, current, 0.0) == pytest.approx(8e-6, abs=2e-8)


def test_startup_counts_from_the_ramp_end():
    t = np.linspace(0, 50e-6, 5001)
    current = np.where(t >= 8e-6, 10e-6, 0.0)
    assert startup_time(t, current, 1e-6) == pytest.approx(7e-6, abs=2e-8)


def test_flat_zero_gives_no_startup_figure():
    t = np.linspace(0, 50e-6, 501)
    with pytest.raises(MeasureError):
        startup_time(t, np.zeros_like(t), 1e-6)


def test_a_current_that_stops_short_gives_no_startup_figure():
    t = np.linspace(0, 50e-6, 501)
    with pytest.raises(MeasureError):
        startup_time(t, np.where(t > 5e-6, 4e-6, 0.0), 1e-6)


def test_settling_of_an_exponential():
    t = np.linspace(0, 1e-3, 100001)
    y = 0.36 * (1 - np.exp(-t / 50e-6))
    assert settling_time(t, y, 0.0, 0.36, 0.02 * 0.36) == pytest.approx(50e-6 * np.log(50), rel=1e-3)


def test_settling_that_never_ends_fails():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        settling_time(t, np.sin(2e4 * t), 0.0, 0.0, 0.01)


def test_tracking_error_picks_the_worst_plateau_in_either_order():
    plateaus = [(100, 0.36 + 0.018), (-100, -0.36 + 0.036), (0, 0.0)]
    assert tracking_error_pct(plateaus) == pytest.approx(10.0)
    assert tracking_error_pct(plateaus[::-1]) == pytest.approx(10.0)


def test_tracking_error_sees_a_swapped_sign():
    plateaus = [(100, -0.36), (-100, 0.36), (0, 0.0)]
    assert tracking_error_pct(plateaus) == pytest.approx(200.0)


def test_tracking_error_sees_a_halved_gain():
    assert tracking_error_pct([(100, 0.18), (0, 0.0)]) == pytest.approx(50.0)


def test_sensitivity_slope():
    assert sensitivity_mv_per_ff(-0.72, 0.72) == pytest.approx(3.6)
    assert sensitivity_mv_per_ff(0.72, -0.72) == pytest.approx(-3.6)


def test_period_mean_removes_the_carrier():
    t = np.linspace(0, 40e-6, 40001)
    y = 0.5 + 0.2 * np.sign(np.sin(2 * np.pi * 250e3 * t + 0.3))
    assert period_mean(t, y, 36e-6, periods=4) == pytest.approx(0.5, abs=2e-3)


def test_period_mean_outside_the_record_fails():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        period_mean(t, np.zeros_like(t), 20e-6)


def test_power_up_time_of_a_settling_channel():
    t = np.linspace(0, 1.2e-3, 12001)
    y = np.where(t > 0.3e-3, 0.72 * (1 - np.exp(-(t - 0.3e-3) / 60e-6)), 0.0)
    expected = 0.3e-3 + 60e-6 * np.log(0.72 / (0.02 * 0.72))
    assert power_up_time(t, y, 0.63, 0.81) == pytest.approx(expected, abs=6e-6)


def test_power_up_of_a_dead_channel_gives_no_figure():
    t = np.linspace(0, 1.2e-3, 12001)
    with pytest.raises(MeasureError):
        power_up_time(t, np.zeros_like(t), 0.63, 0.81)


def test_wrdata_reader(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(out) \n 0.0 1.0\n 1e-6 2.0\n")
    columns = read_wrdata(str(path), ["time", "v(out)"])
    assert list(columns["v(out)"]) == [1.0, 2.0]


def test_wrdata_reader_fails_on_garbled_or_missing_input(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(out)\n 0.0 1.0\n 1e-6\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(garbled), ["time", "v(out)"])
    words = tmp_path / "words.txt"
    words.write_text(" time v(out)\n 0.0 nope\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(words), ["time", "v(out)"])
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "absent.txt"), ["time"])
    with pytest.raises(MeasureError):
        read_wrdata(str(garbled), ["time", "v(vcm)"])


def square_phases(t, period):
    phase = np.mod(t, period) / period
    return ((phase > 0.11) & (phase < 0.485)) * 3.3, ((phase > 0.61) & (phase < 0.985)) * 3.3


@pytest.mark.parametrize("period", [4e-6, 5e-6])
def test_carrier_period_from_the_edges(period):
    t = np.arange(0, 200e-6, 0.125e-6)
    dp, dn = square_phases(t, period)
    assert carrier_period(t, dp, dn, 1.65) == pytest.approx(period, rel=1e-6)


def test_carrier_period_ignores_a_phase_that_leaves_its_start_level():
    # DN held low at the operating point rises on the first step, then runs with the clock
    t = np.arange(0, 30e-6, 0.125e-6)
    dp, dn = square_phases(t, 5e-6)
    dn = np.where(t == 0.125e-6, 3.3, dn)
    assert carrier_period(t, dp, dn, 1.65) == pytest.approx(5e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        carrier_period(t[t < 9e-6], dp[t < 9e-6], dn[t < 9e-6], 1.65)


def test_carrier_period_with_a_missing_edge_or_a_stopped_clock_fails():
    t = np.arange(0, 200e-6, 0.125e-6)
    dp, dn = square_phases(t, 5e-6)
    skipped = np.where((t > 50e-6) & (t < 55e-6), 0.0, dp)
    with pytest.raises(MeasureError):
        carrier_period(t, skipped, dn, 1.65)
    with pytest.raises(MeasureError):
        carrier_period(t, np.where(t < 100e-6, dp, 0.0), np.where(t < 100e-6, dn, 0.0), 1.65)
    with pytest.raises(MeasureError):
        carrier_period(t, np.zeros_like(t), dn, 1.65)
    with pytest.raises(MeasureError):
        carrier_period(t, dp, square_phases(t, 4e-6)[1], 1.65)


def test_period_mean_at_a_5_us_carrier():
    t = np.arange(0, 60e-6, 0.125e-6)
    dp, dn = square_phases(t, 5e-6)
    period = carrier_period(t, dp, dn, 1.65)
    y = 0.5 + 0.2 * np.where(np.mod(t, 5e-6) < 1.5e-6, 1.0, -0.6)
    known = 0.5 + 0.2 * (1.5 * 1.0 - 3.5 * 0.6) / 5.0
    assert period_mean(t, y, 55e-6, periods=4, period=period) == pytest.approx(known, abs=2e-3)
    assert abs(period_mean(t, y, 55e-6, periods=4) - known) > 5e-3
    with pytest.raises(MeasureError):
        period_mean(t, y, 55e-6, periods=12, period=period)


def damped(t, t_step, final, f0=2.6e3, q=0.9, amplitude=-0.36, phase=0.4):
    omega0 = 2 * np.pi * f0
    sigma = omega0 / (2 * q)
    omega = omega0 * np.sqrt(1 - 1 / (4 * q * q))
    tau = t - t_step
    return final + amplitude * np.exp(-sigma * tau) * np.cos(omega * tau + phase)


@pytest.mark.parametrize("period", [4e-6, 5e-6])
def test_fit_recovers_the_final_value_of_a_damped_response(period):
    t = np.arange(0, 560e-6, 0.125e-6)
    steps = round(period / 0.125e-6)
    ripple = 3e-3 * np.where(np.arange(len(t)) % steps < steps // 2, 1.0, -1.0)
    y = damped(t, 24e-6, 0.357) + ripple
    fit = fit_step_response(t, y, 224e-6, period)
    assert fit.final == pytest.approx(0.357, abs=1e-6)
    assert fit.residual < 1e-6
    assert fit.omega / (2 * np.pi) == pytest.approx(2.6e3 * np.sqrt(1 - 1 / (4 * 0.81)), rel=1e-3)
    assert abs(np.mean(y[-32:]) - 0.357) > 20e-6


def test_fit_of_a_flat_record_returns_its_level():
    t = np.arange(0, 560e-6, 0.125e-6)
    fit = fit_step_response(t, np.full_like(t, -0.2), 224e-6, 4e-6)
    assert fit.final == pytest.approx(-0.2, abs=1e-9)
    assert fit.residual < 1e-9


def test_fit_of_a_short_or_garbled_record_fails():
    t = np.arange(0, 560e-6, 0.125e-6)
    y = damped(t, 24e-6, 0.357)
    with pytest.raises(MeasureError):
        fit_step_response(t[t < 320e-6], y[t < 320e-6], 224e-6, 4e-6)
    with pytest.raises(MeasureError):
        fit_step_response(t, np.where(t > 400e-6, np.nan, y), 224e-6, 4e-6)
    backwards = t.copy()
    backwards[3000], backwards[3001] = backwards[3001], backwards[3000]
    with pytest.raises(MeasureError):
        fit_step_response(backwards, y, 224e-6, 4e-6)
    with pytest.raises(MeasureError):
        fit_step_response(t, y[:-1], 224e-6, 4e-6)
