import numpy as np
import pytest

import noise_rank

# the listed device totals carry other vectors' values, as ngspice writes them for OSDI devices
LISTING = """onoise_total = 3.5e-06
onoise_total_n.xdemod.xm9.nsg13_hv_pmos = 12.3
onoise_total_n.xdemod.xm9.nsg13_hv_pmos_flicker = 9.0e-07
onoise_total_n.xdemod.xm9.nsg13_hv_pmos_idid = 1.2e-07
onoise_total_n.xdemod.xm1a.nsg13_hv_pmos = 3.4
onoise_total_n.xdemod.xm1a.nsg13_hv_pmos_flicker = 2.2e-06
onoise_total_n.xdemod.xr1.nr1 = 87.2
onoise_total_n.xdemod.xr1.nr1_body thermal noise = 1.3e-07
"""


def test_largest_device_first_from_its_own_terms():
    found = noise_rank.contributors(LISTING)
    assert [label for label, _ in found] == ["xdemod_xm1a", "xdemod_xm9", "xdemod_xr1"]
    assert found[0][1] == pytest.approx(2.2e-06)
    assert found[1][1] == pytest.approx(np.hypot(9.0e-07, 1.2e-07))


def test_missing_dump_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "noise_demod.txt").write_text(LISTING)
    assert noise_rank.main() == 1
    assert "demod_noise_xdemod_xm1a_uv = 2.2" in capsys.readouterr().out


def test_listing_without_devices_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "noise_demod.txt").write_text("onoise_total = 1e-6\n")
    (tmp_path / "noise_lpf.txt").write_text(LISTING)
    assert noise_rank.main() == 1
