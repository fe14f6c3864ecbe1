import numpy as np
import pytest

from measure import MeasureError
from noise_estimate import (band_rms, chopped_density, conducting_fraction, device_terms, input_noise_af,
                            negative_terms, operating_point_method, window_coefficients,
                            windows_from_levels)

PERIOD = 4e-6


def blanked_windows(duty, period=PERIOD):
    blank = (1 - duty) * period / 2
    return [(blank, period / 2, 1.0), (period / 2 + blank, period, -1.0)]


def test_white_density_at_duty_0775_rises_by_1136():
    windows = blanked_windows(0.775)
    density = {n: 1e-16 for n in range(1, 32)}
    factor = np.sqrt(chopped_density(density, windows, PERIOD) / 1e-16)
    assert factor == pytest.approx(1.136, abs=0.001)


def test_square_wave_without_blanking_keeps_white_density():
    density = {n: 4e-18 for n in range(1, 16)}
    assert chopped_density(density, blanked_windows(1.0), PERIOD) == pytest.approx(4e-18, rel=1e-6)


def test_square_wave_weights_follow_odd_harmonics():
    weights = 2 * window_coefficients([1, 2, 3], blanked_windows(1.0), PERIOD)
    assert weights == pytest.approx([8 / np.pi ** 2, 0.0, 8 / (9 * np.pi ** 2)], abs=1e-9)


def test_noise_at_the_carrier_counts_and_at_dc_does_not():
    windows = blanked_windows(0.8)
    only_fundamental = {1: 1e-16, 2: 0.0, 3: 0.0}
    assert chopped_density(only_fundamental, windows, PERIOD) > 0.5e-16
    # a density that is zero at every harmonic gives nothing, whatever happens at dc
    assert chopped_density({1: 0.0, 2: 0.0}, windows, PERIOD) == 0.0


def test_conducting_fraction():
    assert conducting_fraction(blanked_windows(0.8), PERIOD) == pytest.approx(0.8)


def test_band_rms_of_white_density():
    frequency = np.logspace(0, 2, 201)
    assert band_rms(frequency, np.full_like(frequency, 1e-12)) == pytest.approx(np.sqrt(99e-12), rel=1e-3)


def test_band_rms_of_flicker_density():
    frequency = np.logspace(0, 2, 801)
    expected = np.sqrt(1e-12 * np.log(100))
    assert band_rms(frequency, 1e-12 / frequency) == pytest.approx(expected, rel=1e-3)


def test_band_rms_needs_the_whole_band():
    frequency = np.logspace(0.5, 2, 50)
    with pytest.raises(MeasureError):
        band_rms(frequency, np.ones_like(frequency))


def test_negative_density_fails():
    with pytest.raises(MeasureError):
        chopped_density({1: -1e-18}, blanked_windows(0.8), PERIOD)
    frequency = np.logspace(0, 2, 10)
    with pytest.raises(MeasureError):
        band_rms(frequency, -np.ones_like(frequency))


def test_missing_harmonic_fails():
    with pytest.raises(MeasureError):
        chopped_density({1: 1e-18, 3: 1e-18}, blanked_windows(0.8), PERIOD)
    with pytest.raises(MeasureError):
        chopped_density({}, blanked_windows(0.8), PERIOD)


def test_windows_from_clock_record():
    t = np.linspace(0, 2 * PERIOD + 0.1e-6, 20001)
    phase = np.mod(t, PERIOD)
    dp = ((phase > 0.4e-6) & (phase < 2e-6)).astype(float) * 3.3
    dn = ((phase > 2.4e-6) & (phase < 4e-6)).astype(float) * 3.3
    windows = windows_from_levels(t, dp, dn, 1.65, PERIOD)
    assert conducting_fraction(windows, PERIOD) == pytest.approx(0.8, abs=0.002)
    assert [sign for _, _, sign in windows] == [1.0, -1.0]


def test_windows_missing_a_phase_fail():
    t = np.linspace(0, 2 * PERIOD + 0.1e-6, 2001)
    with pytest.raises(MeasureError):
        windows_from_levels(t, np.zeros_like(t), np.zeros_like(t), 1.65, PERIOD)


def test_input_referral():
    # 3.6 uV rms at 3.6 mV/fF is 1 aF
    assert input_noise_af(3.6e-6, 0.0, 3.6e-3 / 1e-15) == pytest.approx(1.0)
    assert input_noise_af(3e-6, 4e-6, 1e12) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        input_noise_af(1e-6, 1e-6, -1.0)


MARKER = "noise: analyses from here"


def test_operating_point_from_the_guess():
    log = "Note: Transient op started\n" + MARKER + "\nNo. of Data Rows : 1\n"
    assert operating_point_method(log, MARKER) == "Newton from the guess"
    stepped = MARKER + "\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert operating_point_method(stepped, MARKER) == "gmin stepping"


def test_transient_fallback_after_the_marker_fails():
    log = MARKER + "\nWarning: source stepping failed\nNote: Transient op started\n"
    with pytest.raises(MeasureError):
        operating_point_method(log, MARKER)
    with pytest.raises(MeasureError):
        operating_point_method(MARKER + "\ndoAnalyses: Too many iterations without convergence\n", MARKER)


def test_log_without_the_marker_fails():
    with pytest.raises(MeasureError):
        operating_point_method("Note: No compatibility mode selected!\n", MARKER)


LISTING = """onoise_total = 5.0e-06
inoise_total_n.xlpf.xra.nr1_body thermal noise = 8.7e+01
onoise_total_n.xlpf.xra.nr1 = 8.7e+01
onoise_total_n.xlpf.xra.nr1_body thermal noise = 3.0e-06
onoise_total_n.xlpf.xra.nr1_end 1 resistance thermal noise = 0.0
onoise_total_n.xdemod.xm1.nsg13_hv_pmos = 1.2e+01
onoise_total_n.xdemod.xm1.nsg13_hv_pmos_flicker = 0.0
onoise_total_n.xdemod.xm1.nsg13_hv_pmos_flicker = 3.0e-06
onoise_total_n.xdemod.xm1.nsg13_hv_pmos_idid = 4.0e-06
onoise_total_n.xdemod.xmsn2.nsg13_hv_nmos = 3.4e+00
onoise_total_n.xdemod.xmsn2.nsg13_hv_nmos_idid = 2.0e-08
"""


def test_device_terms_add_their_own_parts_and_skip_the_listed_total():
    terms = device_terms(LISTING)
    assert terms["n.xdemod.xm1.nsg13_hv_pmos"] == pytest.approx(5e-6)
    assert terms["n.xlpf.xra.nr1"] == pytest.approx(3e-6)
    assert terms["n.xdemod.xmsn2.nsg13_hv_nmos"] == pytest.approx(2e-8)
    with pytest.raises(MeasureError):
        device_terms("onoise_total = 1e-6\n")


def test_negative_or_garbled_terms_are_found():
    assert negative_terms(LISTING) == []
    found = negative_terms(LISTING + "onoise_total_n.xdemod.xmsp2.nsg13_hv_pmos_idid = -1.0e-08\n"
                           "onoise_total_n.xdemod.xmsp2.nsg13_hv_pmos_igig = nan\n"
                           "onoise_total_n.xdemod.xmsp2.nsg13_hv_pmos_rgate = 1.0e-0x\n")
    assert [key.split("_")[-1] for key, _ in found] == ["idid", "igig", "rgate"]
