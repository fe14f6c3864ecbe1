import numpy as np
import pytest

import post


def write_record(path, t, columns):
    names = " ".join(["time"] + list(columns))
    rows = np.column_stack([t] + list(columns.values()))
    np.savetxt(path, rows, header=names, comments=" ")


def integral(t, y):
    """Running integral of a gridded record, as the decks write demo_x_integral."""
    return np.concatenate([[0.0], np.cumsum(y[:-1] * np.diff(t))])


def phases(t, period=4e-6):
    """DP and DN, each passing for 1.5 us of a 4 us period, in proportion at other periods."""
    phase = np.mod(t, period) / period
    dp = ((phase > 0.11) & (phase < 0.485)) * 3.3
    dn = ((phase > 0.61) & (phase < 0.985)) * 3.3
    return phase, dp, dn


def sallen_key_step(t, f0=3e3, q=0.71):
    """Unit step response of a second-order low-pass from t = 0."""
    omega0 = 2 * np.pi * f0
    sigma = omega0 / (2 * q)
    omega = omega0 * np.sqrt(1 - 1 / (4 * q * q))
    tau = np.maximum(t, 0.0)
    return np.where(t > 0, 1 - np.exp(-sigma * tau) * (np.cos(omega * tau) + sigma / omega * np.sin(omega * tau)),
                    0.0)


def channel_records(base, gain, estimate_bias=0.0, centre=0.0, hold=560e-6, period=4e-6, ringing=False):
    """One run to +100 fF and one to -100 fF; OUT follows gain * 3.6 mV/fF * dC through the filter model,
    and `estimate_bias` moves OUT away from where the filter input says it settles. The filter model is
    a 20 us lag, or with `ringing` the 3 kHz Sallen-Key from the middle of the ramp."""
    for name, target in (("p100", 100.0), ("m100", -100.0)):
        folder = base / name
        folder.mkdir()
        t = np.arange(0, hold + 1e-9, 0.125e-6)
        dcf = np.interp(t, [0, 24e-6, 25e-6, hold], [0, 0, target, target])
        vcm = np.full_like(t, 1.65)
        target_out = vcm + gain * 3.6e-3 * dcf
        if ringing:
            x = vcm + gain * 3.6e-3 * target * sallen_key_step(t - 24.5e-6)
        else:
            x = np.zeros_like(t)
            x[0] = target_out[0]
            for index in range(1, len(t)):
                x[index] = x[index - 1] + (target_out[index] - x[index - 1]) * 0.125e-6 / 20e-6
        phase, dp, dn = phases(t, period)
        passing = (dp + dn) > 0
        # demo is pulled fully to its target while a switch passes, as the estimate's fallback assumes
        conductance = passing.mean() if ringing else 0.82
        demo = np.where(passing, x + conductance / passing.mean() * (target_out - x), x)
        out = x + estimate_bias * (t > 24e-6)
        carrier = np.where(phase < 0.5, 1.0, -1.0) * 1.2e-3 * dcf * 0.1
        write_record(folder / "channel.txt", t, {
            "v(out)": out, "v(vcm)": vcm, "v(dcf)": dcf, "v(xdut.demo)": demo, "v(xdut.dp)": dp,
            "v(xdut.dn)": dn, "v(xdut.xlpf.x)": x, "v(xdut.xlpf.y)": x,
            "v(xdut.csao)": 1.65 + centre + carrier, "v(xdut.vcmq)": np.full_like(t, 1.65),
            "demo_x_integral": integral(t, demo - x)})
        (folder / "run.log").write_text("vdd_v = 3.3\n")


def figure(output, name):
    for line in output.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    raise AssertionError(f"no figure {name}")


def test_plateaus_are_found_by_their_ends():
    t = np.linspace(0, 1e-3, 1001)
    dcf = np.interp(t, [0, 10e-6, 20e-6, 500e-6, 520e-6, 1e-3], [0, 0, 100, 100, -100, -100])
    found = post.plateaus(t, dcf)
    assert [dc for dc, _ in found] == [100.0, -100.0]
    assert found[0][1] == pytest.approx(500e-6, abs=2e-6)


def test_channel_figures(tmp_path, monkeypatch, capsys):
    channel_records(tmp_path, gain=0.9, centre=0.004)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.channel()
    output = capsys.readouterr().out
    assert figure(output, "tracking_error_pct") == pytest.approx(10.0, abs=0.01)
    assert figure(output, "plateau_m100ff_mv") == pytest.approx(-324.0, abs=0.01)
    assert figure(output, "estimate_error_pct") == pytest.approx(0.0, abs=0.002)
    assert figure(output, "carrier_centre_mv") == pytest.approx(4.0, abs=0.3)


@pytest.mark.parametrize("period", [4e-6, 5e-6])
def test_channel_settling_and_fit_of_a_ringing_filter(tmp_path, monkeypatch, capsys, period):
    channel_records(tmp_path, gain=1.0, period=period, ringing=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.channel()
    output = capsys.readouterr().out

    # the last time the response is outside 2% of its final value, counted from the ramp's start
    tau = np.arange(0, 1e-3, 1e-8)
    outside = np.abs(sallen_key_step(tau) - 1) > 0.02
    expected = tau[np.nonzero(outside)[0][-1]] + 0.5e-6
    for name in ("settling_p100_ms", "settling_m100_ms", "settling_ms"):
        assert figure(output, name) == pytest.approx(1e3 * expected, abs=4e-3)

    # OUT at the plateau's end is still short of its final value, the fit is not
    assert figure(output, "plateau_p100ff_mv") == pytest.approx(360.0, abs=1.0)
    assert abs(figure(output, "plateau_p100ff_mv") - 360.0) > 0.05
    assert figure(output, "fit_final_p100ff_mv") == pytest.approx(360.0, abs=1e-3)
    assert figure(output, "fit_final_m100ff_mv") == pytest.approx(-360.0, abs=1e-3)
    assert figure(output, "fit_residual_p100ff_mv") < 1e-3
    assert figure(output, "estimate_error_pct") == pytest.approx(0.0, abs=1e-3)


def test_channel_of_a_dead_channel_gives_its_tracking_error_and_no_settling(tmp_path, monkeypatch, capsys):
    channel_records(tmp_path, gain=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "channel"]) == 1
    output = capsys.readouterr().out
    assert figure(output, "tracking_error_pct") == pytest.approx(100.0, abs=0.01)
    assert "settling_ms" not in output


@pytest.mark.parametrize("bias", [1e-3, -1e-3])
def test_channel_estimate_error_either_sign(tmp_path, monkeypatch, capsys, bias):
    channel_records(tmp_path, gain=1.0, estimate_bias=bias)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.channel()
    assert figure(capsys.readouterr().out, "estimate_error_pct") == pytest.approx(100 / 360, abs=0.002)


def test_channel_with_inverted_output_fails_the_row(tmp_path, monkeypatch, capsys):
    channel_records(tmp_path, gain=-1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.channel()
    assert figure(capsys.readouterr().out, "tracking_error_pct") == pytest.approx(200.0, abs=0.01)


def test_channel_with_short_plateaus_gives_no_estimate_error(tmp_path, monkeypatch, capsys):
    channel_records(tmp_path, gain=1.0, hold=300e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "channel"]) == 1
    assert "estimate_error_pct" not in capsys.readouterr().out


def test_missing_record_gives_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("vdd_v = 3.3\n")
    assert post.main(["post.py", "channel"]) == 1
    assert "tracking_error_pct" not in capsys.readouterr().out


def test_echoed_value_is_read_and_a_missing_one_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("vdd_v = 3.3\nother = x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.read_echo("vdd_v") == 3.3
    with pytest.raises(post.MeasureError):
        post.read_echo("plate_amplitude_v")
    with pytest.raises(post.MeasureError):
        post.read_echo("other")


def test_flicker_terms_of_the_named_blocks(tmp_path, monkeypatch):
    (tmp_path / "terms.txt").write_text(
        "onoise_total = 1e-6\n"
        "onoise_total_n.xdemod.xm1.nsg13_hv_pmos_flicker = 0.0\n"
        "onoise_total_n.xdemod.xm1.nsg13_hv_pmos_flicker = 3e-7\n"
        "onoise_total_n.xdemod.xm1.nsg13_hv_pmos_idid = 9e-7\n"
        "onoise_total_n.xlpf.xr1.nr1_body 1/f noise = 4e-7\n"
        "onoise_total_n.xcsa.xm2.nsg13_hv_pmos_flicker = 5e-7\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    terms = post.flicker_terms("terms.txt", ("xdemod", "xlpf"))
    assert [name for name, _ in terms] == ["n.xlpf.xr1.nr1", "n.xdemod.xm1.nsg13_hv_pmos"]
    assert terms[1][1] == pytest.approx(3e-7)


def test_flicker_terms_missing_fail(tmp_path, monkeypatch):
    (tmp_path / "terms.txt").write_text("onoise_total = 1e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(post.MeasureError):
        post.flicker_terms("terms.txt", ("xdemod",))


def filter_input(t, settled, start, injection=0.0, conductance=0.82, lag=20e-6, period=4e-6):
    """x approaches `settled` from `start`; demo - x has the mean conductance * (settled - x) over each
    period, plus `injection` while both switches are open."""
    _, dp, dn = phases(t, period)
    passing = (dp + dn) > 0
    duty = passing.mean()
    x = settled + (start - settled) * np.exp(-t / lag)
    demo = np.where(passing, x + conductance / duty * (settled - x), x + injection)
    return dp, dn, demo, x


def settled_record(settled, offset, start=None, injection=0.0, periods=8, lag=20e-6, period=4e-6):
    t = np.arange(0, periods * period - 1e-9, 0.125e-6)
    dp, dn, demo, x = filter_input(t, settled, settled if start is None else start, injection, lag=lag,
                                   period=period)
    return {"time": t, "v(out)": x + offset, "v(xdut.demo)": demo, "v(xdut.dp)": dp, "v(xdut.dn)": dn,
            "v(xdut.xlpf.x)": x, "v(xdut.xlpf.y)": x, "demo_x_integral": integral(t, demo - x)}


def test_settled_output_far_from_settled():
    data = settled_record(settled=2.01, offset=0.003, start=1.65)
    assert post.settled_output(data, 3.3) == pytest.approx(2.013, abs=20e-6)


def test_settled_output_at_a_5_us_period():
    data = settled_record(settled=2.01, offset=0.003, start=1.65, period=5e-6)
    assert post.settled_output(data, 3.3) == pytest.approx(2.013, abs=20e-6)
    assert abs(post.settled_output(data, 3.3, period=4e-6) - 2.013) > 1e-3


def test_settled_output_needs_the_periods_it_averages():
    data = settled_record(settled=2.01, offset=0.0, start=1.65, periods=4, period=5e-6)
    with pytest.raises(post.MeasureError):
        post.settled_output(data, 3.3, periods=4)
    assert post.settled_output(data, 3.3, periods=3) == pytest.approx(2.01, abs=0.2e-3)


def test_settled_output_already_settled():
    data = settled_record(settled=1.64, offset=-0.002)
    assert post.settled_output(data, 3.3) == pytest.approx(1.638, abs=1e-6)


@pytest.mark.parametrize("injection", [0.05, -0.05])
def test_settled_output_keeps_the_injection_in_either_sign(injection):
    data = settled_record(settled=2.0, offset=0.0, start=1.65, injection=injection, lag=200e-6)
    passing = (data["v(xdut.dp)"] + data["v(xdut.dn)"]) > 0
    shift = (1 - passing.mean()) * injection / 0.82
    assert post.settled_output(data, 3.3) == pytest.approx(2.0 + shift, abs=0.01 * abs(shift))
    assert abs(shift) > 5e-3


def test_settled_output_at_an_earlier_end():
    data = settled_record(settled=2.01, offset=0.0, start=1.65, periods=16)
    data["v(xdut.demo)"] = np.where(data["time"] < 30e-6, data["v(xdut.demo)"], 0.2)
    data["demo_x_integral"] = integral(data["time"], data["v(xdut.demo)"] - data["v(xdut.xlpf.x)"])
    assert post.settled_output(data, 3.3, t_end=28e-6) == pytest.approx(2.01, abs=20e-6)


def test_settled_output_takes_the_mean_from_the_integral():
    # a narrow edge between grid points shows only in the integral that the deck takes on its own points
    data = settled_record(settled=1.64, offset=0.0)
    data["demo_x_integral"] = data["demo_x_integral"] + 1e-3 * data["time"]
    passing = (data["v(xdut.dp)"] + data["v(xdut.dn)"]) > 0
    assert post.settled_output(data, 3.3) == pytest.approx(1.64 + 1e-3 / passing.mean(), abs=2e-6)


def test_settle_end_reads_the_last_fall():
    t = np.linspace(0, 1e-3, 8001)
    settle = np.where((t > 5e-6) & (t < 150e-6), 3.3, 0.0)
    assert post.settle_end(t, settle) == pytest.approx(150e-6, abs=0.2e-6)
    with pytest.raises(post.MeasureError):
        post.settle_end(t, np.zeros_like(t))
    with pytest.raises(post.MeasureError):
        post.settle_end(t, np.where(t > 5e-6, 3.3, 0.0))


def test_worst_keeps_the_sign_in_either_order():
    assert post.worst([0.2, -0.5]) == -0.5
    assert post.worst([-0.5, 0.2]) == -0.5
    assert post.worst([0.5, -0.2]) == 0.5


def test_settled_output_with_overlapping_windows_fails():
    data = settled_record(settled=2.0, offset=0.0, start=1.7)
    data["v(xdut.dn)"] = np.maximum(data["v(xdut.dn)"], data["v(xdut.dp)"])
    with pytest.raises(post.MeasureError):
        post.settled_output(data, 3.3)


def test_settled_output_without_windows_fails():
    data = settled_record(settled=2.0, offset=0.0, start=1.7)
    data["v(xdut.dp)"] = np.zeros_like(data["time"])
    data["v(xdut.dn)"] = np.zeros_like(data["time"])
    with pytest.raises(post.MeasureError):
        post.settled_output(data, 3.3)


def test_channel_with_one_run_missing_gives_no_figure(tmp_path, monkeypatch, capsys):
    channel_records(tmp_path, gain=1.0)
    (tmp_path / "m100" / "channel.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "channel"]) == 1
    assert "tracking_error_pct" not in capsys.readouterr().out


@pytest.mark.parametrize("period", [4e-6, 5e-6])
def test_transfer_slope_at_either_period(tmp_path, monkeypatch, capsys, period):
    for name, dc_ff in (("transfer_p200.txt", 200.0), ("transfer_m200.txt", -200.0)):
        data = settled_record(settled=1.65 + 3.6e-3 * dc_ff, offset=0.0, start=1.65, periods=6, period=period)
        columns = {key: value for key, value in data.items() if key != "time"}
        columns["v(xdut.csao)"] = np.full_like(data["time"], 1.65)
        columns["v(xdut.vcmq)"] = np.full_like(data["time"], 1.65)
        columns["v(vcm)"] = np.full_like(data["time"], 1.65)
        columns["v(dcf)"] = np.full_like(data["time"], dc_ff)
        write_record(tmp_path / name, data["time"], columns)
    (tmp_path / "run.log").write_text("vdd_v = 3.3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.transfer()
    assert figure(capsys.readouterr().out, "sensitivity_mv_per_ff") == pytest.approx(3.6, abs=2e-4)


def power_up_record(folder, period, out_final=0.72, settle_fall=200e-6):
    """Zero state to a settled OUT - VCM: a 50 us lag that starts at 100 us, with SETTLE high until settle_fall."""
    t = np.arange(0, 600e-6, 0.125e-6)
    _, dp, dn = phases(t, period)
    running = t > 20e-6
    dp, dn = dp * running, dn * running
    out = np.where(t > 100e-6, out_final * (1 - np.exp(-(t - 100e-6) / 50e-6)), 0.0)
    settle = np.where((t > 10e-6) & (t < settle_fall), 3.3, 0.0)
    write_record(folder / "power_up.txt", t, {
        "v(out)": 1.65 + out, "v(vcm)": np.full_like(t, 1.65), "v(dcf)": np.full_like(t, 200.0),
        "v(xdut.csao)": np.full_like(t, 1.652), "v(xdut.vcmq)": np.full_like(t, 1.65), "v(xdut.settle)": settle,
        "v(xdut.dp)": dp, "v(xdut.dn)": dn})
    (folder / "run.log").write_text("vdd_v = 3.3\n")
    # OUT - VCM within 2% of 0.72 V of its final value; the one-period mean lags by half a period
    return 100e-6 + 50e-6 * np.log(out_final / (0.02 * 0.72)) + period / 2


@pytest.mark.parametrize("period", [4e-6, 5e-6])
def test_power_up_takes_the_period_from_dp_and_dn(tmp_path, monkeypatch, capsys, period):
    expected = power_up_record(tmp_path, period)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.power_up()
    output = capsys.readouterr().out
    assert figure(output, "carrier_period_us") == pytest.approx(1e6 * period, rel=1e-4)
    assert figure(output, "settle_end_us") == pytest.approx(200.0, abs=0.2)
    assert figure(output, "carrier_centre_mv") == pytest.approx(2.0, abs=1e-3)
    assert figure(output, "power_up_ms") == pytest.approx(1e3 * expected, abs=2e-3)


def test_power_up_without_the_phases_fails(tmp_path, monkeypatch):
    power_up_record(tmp_path, 4e-6)
    text = (tmp_path / "power_up.txt").read_text().replace("v(xdut.dp)", "v(xdut.dq)")
    (tmp_path / "power_up.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(post.MeasureError):
        post.power_up()
