from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import plots
from measure import MeasureError
from test_post import channel_records, phases, write_record

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


# transfer points

def test_model_points_and_their_deviation_from_the_line():
    dcf, out = plots.read_points(CASES / "model_linearity.txt", plots.MODEL_MIN_POINTS)
    assert len(dcf) == 41 and dcf[0] == -200 and dcf[-1] == 200
    slope, intercept, deviation = plots.line_deviation(dcf, out)

    # 1e-8 V/fF^2 * dC^2 over -200 to 200 fF in 10 fF steps: mean dC^2 is 14000 fF^2
    assert slope == pytest.approx(3.6e-3, rel=1e-6)
    assert intercept == pytest.approx(1.4e-4, rel=1e-6)
    assert deviation[0] == pytest.approx(100 * 2.6e-4 / 0.72, rel=1e-5)
    assert deviation[20] == pytest.approx(-100 * 1.4e-4 / 0.72, rel=1e-5)


def test_transistor_points():
    dcf, out = plots.read_points(CASES / "transistor_points.txt", plots.TRANSISTOR_POINTS)
    assert list(dcf) == [-200, -100, -50, 0, 50, 100, 200]
    slope, intercept, deviation = plots.line_deviation(dcf, out)
    assert slope == pytest.approx(3.56e-3, rel=1e-7)
    assert intercept == pytest.approx(1e-3, rel=1e-6)
    assert np.max(np.abs(deviation)) < 1e-6


def test_points_in_any_order_come_back_sorted(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("out_v dcf_ff\n0.72 200\n-0.72 -200\n0 0\n")
    dcf, out = plots.read_points(path, 3)
    assert list(dcf) == [-200, 0, 200]
    assert list(out) == [-0.72, 0, 0.72]


def test_header_in_a_comment_line(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("# dcf_ff out_v\n-200.000 -7.15e-01\n0.000 1e-4\n200.000 7.16e-01\n")
    dcf, out = plots.read_points(path, 3)
    assert list(dcf) == [-200, 0, 200]
    assert out[0] == -0.715 and out[-1] == 0.716


def test_points_short_of_full_scale_fail(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("dcf_ff out_v\n-200 -0.72\n0 0\n100 0.36\n")
    with pytest.raises(MeasureError, match="not over"):
        plots.read_points(path, 3)


@pytest.mark.parametrize("name", ["transistor_points_garbled.txt", "transistor_points_short.txt",
                                  "transistor_points_no_header.txt", "missing.txt"])
def test_bad_points_files_fail(name):
    with pytest.raises(MeasureError):
        plots.read_points(CASES / name, plots.TRANSISTOR_POINTS)


def test_model_sweep_needs_41_points():
    with pytest.raises(MeasureError, match="at least 41"):
        plots.read_points(CASES / "transistor_points.txt", plots.MODEL_MIN_POINTS)


def test_repeated_point_fails(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("dcf_ff out_v\n-200 -0.72\n200 0.72\n200 0.71\n")
    with pytest.raises(MeasureError, match="twice"):
        plots.read_points(path, 3)


def test_transfer_plot_is_written(tmp_path):
    png = tmp_path / "transfer.png"
    plots.plot_transfer(str(CASES / "model_linearity.txt"), str(CASES / "transistor_points.txt"), str(png))
    assert 1000 < png.stat().st_size < plots.MAX_PNG_BYTES


def test_failed_plot_leaves_no_file(tmp_path):
    png = tmp_path / "transfer.png"
    assert plots.main(["plots.py", "transfer", str(CASES / "model_linearity.txt"),
                       str(CASES / "transistor_points_garbled.txt"), str(png)]) == 1
    assert not png.exists()


# loop gain

def write_sweep(path, frequency, columns):
    rows = np.column_stack([frequency] + list(columns.values()))
    np.savetxt(path, rows, header=" ".join(["frequency"] + list(columns)), comments=" ")


def two_pole_loop(path, a0=1e3, f1=1e3, f2=5e6):
    frequency = np.logspace(0, 9, 181)
    loop = a0 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))
    write_sweep(path, frequency, {"loop_db": 20 * np.log10(np.abs(loop)),
                                   "loop_ph": np.degrees(np.unwrap(np.angle(loop)))})
    unity = brentq(lambda f: abs(a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))) - 1, f1, 1e9)
    margin = 180 - np.degrees(np.arctan(unity / f1) + np.arctan(unity / f2))
    return unity, margin


def test_loop_crossover_and_phase_margin(tmp_path):
    path = tmp_path / "curve.txt"
    unity, margin = two_pole_loop(path)
    run = plots.read_loop(path)
    assert run["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert run["phase_margin"] == pytest.approx(margin, abs=0.3)
    assert 60 < margin < 85


def test_loop_that_never_crosses_fails(tmp_path):
    path = tmp_path / "curve.txt"
    frequency = np.logspace(0, 3, 10)
    write_sweep(path, frequency, {"loop_db": np.full(10, 20.0), "loop_ph": np.full(10, -90.0)})
    with pytest.raises(MeasureError, match="0 times"):
        plots.read_loop(path)


def test_loop_file_without_phase_fails(tmp_path):
    path = tmp_path / "curve.txt"
    write_sweep(path, np.logspace(0, 3, 10), {"loop_db": np.linspace(20, -20, 10)})
    with pytest.raises(MeasureError, match="loop_ph"):
        plots.read_loop(path)


# noise

def noise_folder(folder, carrier_density, band_density, gain=3.0):
    """White densities at the gain stage (V^2/Hz at every harmonic) and at OUT (in band)."""
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text("vdd_v = 3.3\nplate_amplitude_v = 0.6\nplate_capacitance_f = 0.5e-12\n")
    t = np.arange(0, 8e-6 + 1e-12, 1e-9)
    phase = np.mod(t, 4e-6) / 4e-6
    dp = ((phase > 0.1) & (phase < 0.475)) * 3.3
    dn = ((phase > 0.6) & (phase < 0.975)) * 3.3
    write_record(folder / "noise_clock.txt", t, {"v(dp)": dp, "v(dn)": dn})
    harmonics = np.arange(1, 33) * 250e3
    (folder / "noise_carrier.txt").write_text(
        "frequency onoise_spectrum\n" + "".join(f"{f:.6e} {np.sqrt(carrier_density):.6e}\n" for f in harmonics))
    (folder / "noise_gain.txt").write_text(f"frequency gain\n2.5e5 {gain}\n")
    band = np.logspace(0, 2, 41)
    (folder / "noise_band.txt").write_text(
        "frequency onoise_spectrum\n" + "".join(f"{f:.6e} {np.sqrt(band_density):.6e}\n" for f in band))


def test_noise_densities_input_referred(tmp_path):
    noise_folder(tmp_path, carrier_density=1e-14, band_density=2e-14)
    run = plots.read_noise(str(tmp_path))

    # 0.6 V * 3 / 0.5 pF; a white carrier density over windows of 75% duty comes out as S / 0.75
    sensitivity = 0.6 * 3.0 / 0.5e-12
    assert run["sensitivity"] == pytest.approx(sensitivity)
    front = np.sqrt(1e-14 / 0.75) / sensitivity
    back = np.sqrt(2e-14) / sensitivity
    assert run["front_end"] == pytest.approx(np.full(41, front), rel=1e-3)
    assert run["back_end"] == pytest.approx(np.full(41, back), rel=1e-5)
    assert run["total"] == pytest.approx(np.full(41, np.hypot(front, back)), rel=1e-3)
    assert run["total_af"] == pytest.approx(1e18 * np.hypot(front, back) * np.sqrt(99), rel=1e-3)
    assert run["front_end_af"] == pytest.approx(1e18 * front * np.sqrt(99), rel=1e-3)


def test_noise_without_the_band_sweep_fails(tmp_path):
    noise_folder(tmp_path, 1e-14, 2e-14)
    (tmp_path / "noise_band.txt").unlink()
    with pytest.raises(MeasureError, match="noise_band.txt"):
        plots.read_noise(str(tmp_path))


def test_noise_without_the_carrier_point_fails(tmp_path):
    noise_folder(tmp_path, 1e-14, 2e-14)
    (tmp_path / "noise_gain.txt").write_text("frequency gain\n1e5 3\n")
    with pytest.raises(MeasureError, match="carrier"):
        plots.read_noise(str(tmp_path))


# step and power-up records

def test_step_of_both_runs(tmp_path):
    channel_records(tmp_path, 1.0)
    for name, target in (("p100", 100.0), ("m100", -100.0)):
        run = plots.read_step(str(tmp_path / name))
        assert run["dc_ff"] == target
        assert run["final"] == pytest.approx(3.6e-3 * target, rel=1e-3)
        assert run["t_step"] == pytest.approx(24e-6, abs=0.2e-6)

        # a 20 us lag reaches 2% after 20 us * ln(50), less the half of the ramp it has had
        assert run["settling"] == pytest.approx(20e-6 * np.log(50), rel=0.15)


def test_step_record_without_a_step_fails(tmp_path):
    channel_records(tmp_path, 1.0)
    path = tmp_path / "p100" / "channel.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(dcf)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError, match="plateau"):
        plots.read_step(str(tmp_path / "p100"))


def power_up_record(folder, settle_end=200e-6, final=0.72):
    t = np.arange(0, 600e-6, 0.125e-6)
    settle = np.where((t > 12e-6) & (t < settle_end), 3.3, 0.0)
    out = 1.65 + final * (1 - np.exp(-np.maximum(t - settle_end, 0) / 40e-6))
    _, dp, dn = phases(t)
    write_record(folder / "power_up.txt", t, {
        "v(out)": out, "v(vcm)": np.full_like(t, 1.65), "v(dcf)": np.full_like(t, 200.0),
        "v(xdut.csao)": np.full_like(t, 1.65), "v(xdut.vcmq)": np.full_like(t, 1.65), "v(xdut.settle)": settle,
        "v(xdut.dp)": dp, "v(xdut.dn)": dn})
    (folder / "run.log").write_text("vdd_v = 3.3\n")


def test_power_up_record(tmp_path):
    power_up_record(tmp_path)
    run = plots.read_power_up(str(tmp_path))
    assert run["released"] == pytest.approx(200e-6, abs=0.2e-6)
    assert run["dc_ff"] == 200.0
    assert run["output"][-1] == pytest.approx(0.72, rel=1e-3)

    # within 2% of 0.72 V full scale after 40 us * ln(50), late by about half a period of the mean
    assert run["settled"] == pytest.approx(200e-6 + 40e-6 * np.log(50), abs=4e-6)


def test_power_up_of_a_channel_that_stays_low_fails(tmp_path):
    power_up_record(tmp_path, final=-0.72)
    with pytest.raises(MeasureError, match="did not come up"):
        plots.read_power_up(str(tmp_path))


def test_power_up_with_settle_never_released_fails(tmp_path):
    power_up_record(tmp_path, settle_end=1.0)
    with pytest.raises(MeasureError, match="SETTLE"):
        plots.read_power_up(str(tmp_path))


def test_usage_errors():
    assert plots.main(["plots.py", "loop"]) == 2
    assert plots.main(["plots.py", "bode", "a", "b.png"]) == 2
    assert plots.main(["plots.py", "transfer", "a", "b.png"]) == 2
