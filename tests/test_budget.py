import sys

import pytest

import budget


def write_values(path, rows, header="row,where,value,unit,netlist"):
    path.write_text("\n".join([header] + rows) + "\n")
    return str(path)


def test_feedback_capacitance_at_typical():
    # 18.2 um square: 496.86 fF of area and 2.91 fF of perimeter
    assert budget.feedback_capacitance(1.0, 27.0) == pytest.approx(499.77e-15, rel=1e-4)


def test_cmim_corners_scale_the_area_term_only():
    typical = budget.feedback_capacitance(*budget.CORNERS["tt"])
    assert budget.feedback_capacitance(*budget.CORNERS["ss_cold"]) / typical == pytest.approx(1.0992, abs=2e-4)
    assert budget.feedback_capacitance(*budget.CORNERS["ff_hot"]) / typical == pytest.approx(0.9008, abs=2e-4)


def test_rppd_unit_matches_the_kit_model():
    # 4992.6, 99.90, 4990.3 and 100.6 Ohm from operating points of the kit's rppd at typical
    assert budget.rppd_ohm(76.77, 4.0) == pytest.approx(4992.6, abs=0.5)
    assert budget.rppd_ohm(1.271, 4.0) == pytest.approx(99.90, abs=0.05)
    assert budget.rppd_ohm(844.47) == pytest.approx(4990.3, abs=0.5)
    assert budget.rppd_ohm(16.76) == pytest.approx(100.6, abs=0.1)


def test_stage_gain_is_one_plus_r2_over_r1():
    assert budget.stage_gain((10.0, 10.0, 5.0, 5.0), (10.0, 5.0)) == pytest.approx(3.0, rel=1e-12)
    assert budget.stage_gain((10.0, 5.0), (10.0, 10.0, 5.0, 5.0)) == pytest.approx(1.5, rel=1e-12)


def test_trimmed_stage_gain():
    assert budget.stage_gain() == pytest.approx(2.9834, abs=2e-4)


def test_balanced_trim_leaves_equal_room():
    # ss_cold on the bottom edge, ff_hot 1% inside the top: S x 1.005 leaves 0.4975% at both
    factor = budget.balanced_trim(3.24e-3, 3.96e-3 / 1.01)
    assert factor == pytest.approx(1.005, rel=1e-9)
    low = budget.window_room(factor * 3.24e-3)[0]
    high = budget.window_room(factor * 3.96e-3 / 1.01)[1]
    assert low == pytest.approx(high, rel=1e-9)
    assert low == pytest.approx(0.4975, abs=1e-4)
    with pytest.raises(ValueError):
        budget.balanced_trim(3.96e-3, 3.24e-3)


def test_trim_length_inverts_the_stage_gain():
    assert budget.trim_length(budget.stage_gain()) == pytest.approx(budget.R2_SEGMENTS_UM[2], abs=1e-6)
    # 0.6421% more gain from 15.96 um: the trim of the extracted CSA, 32.98 um
    base = budget.stage_gain((844.47, 844.47, 15.96, 49.5))
    assert budget.trim_length(1.0064214 * base) == pytest.approx(32.98, abs=0.01)
    with pytest.raises(ValueError):
        budget.trim_length(2.0)


def test_window_room():
    low, high = budget.window_room(3.6e-3)
    assert low == pytest.approx(10.0)
    assert high == pytest.approx(10.0)
    assert budget.window_room(3.24e-3)[0] == pytest.approx(0.0, abs=1e-12)


def test_trimmed_corners_land_inside_the_window():
    rows = {corner: (s, low, high) for corner, s, low, high in budget.sensitivity_room()}
    assert rows["ss_cold"][0] == pytest.approx(3.2429e-3, abs=2e-7)
    assert rows["ff_hot"][0] == pytest.approx(3.9571e-3, abs=2e-7)
    assert 0 < rows["ss_cold"][1] < 0.1
    assert 0 < rows["ff_hot"][2] < 0.1


def test_losses_have_the_sign_of_a_shortfall():
    gain = 3.0
    ideal = {corner: budget.CARRIER * gain / budget.feedback_capacitance(*budget.CORNERS[corner]) * 1e-12
             for corner in ("tt", "ss_cold", "ff_hot")}
    values = {("sensitivity", "tt"): ideal["tt"],
              ("sensitivity", "ss_cold"): 0.99 * ideal["ss_cold"],
              ("sensitivity", "ff_hot"): 1.002 * ideal["ff_hot"]}
    losses = budget.sensitivity_losses(values, gain)
    assert losses["tt"][2] == pytest.approx(0.0, abs=1e-9)
    assert losses["ss_cold"][2] == pytest.approx(1.0, rel=1e-6)
    assert losses["ss_cold"][3] == pytest.approx(1.0, rel=1e-6)
    assert losses["ff_hot"][3] == pytest.approx(-0.2, rel=1e-6)


def test_losses_without_tt_have_nothing_beyond_it():
    losses = budget.sensitivity_losses({("sensitivity", "ss_cold"): 3.2}, 3.0)
    assert set(losses) == {"ss_cold"}
    assert losses["ss_cold"][3] is None


def test_later_values_file_wins(tmp_path):
    first = write_values(tmp_path / "first.csv", ["sensitivity,tt,3.599,mV/fF,schematic",
                                                  "sensitivity,ss_cold,3.274,mV/fF,schematic"])
    second = write_values(tmp_path / "second.csv", ["sensitivity,tt,3.564,mV/fF,schematic"])
    values = budget.simulated([first, second])
    assert values[("sensitivity", "tt")] == 3.564
    assert values[("sensitivity", "ss_cold")] == 3.274
    assert budget.netlists([first, second]) == "schematic"


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["sensitivity,tt,3.5x64,mV/fF,schematic"])
    with pytest.raises(ValueError):
        budget.simulated([path])


def test_cut_off_row_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["sensitivity,tt"])
    with pytest.raises(ValueError):
        budget.simulated([path])


def test_file_without_the_columns_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["3.564"], header="figure")
    with pytest.raises(ValueError):
        budget.simulated([path])


def test_named_file_that_is_missing_fails(tmp_path):
    with pytest.raises(OSError):
        budget.simulated([str(tmp_path / "missing.csv")])


def test_main_prints_the_simulated_sensitivity(tmp_path, monkeypatch, capsys):
    path = write_values(tmp_path / "values.csv", ["sensitivity,tt,3.56403,mV/fF,schematic",
                                                  "sensitivity,ss_cold,3.24328,mV/fF,schematic"])
    monkeypatch.setattr(sys, "argv", ["budget.py", "--values", path])
    budget.main()
    output = capsys.readouterr().out
    assert "(schematic)" in output
    assert "3.2433" in output
    assert "ff_hot" in output and "not run" in output


def test_main_prints_the_trim_and_the_crossing_rows(tmp_path, monkeypatch, capsys):
    path = write_values(tmp_path / "values.csv", ["sensitivity,tt,3.54177,mV/fF,extracted",
                                                  "sensitivity,ss_cold,3.22446,mV/fF,extracted",
                                                  "sensitivity,ff_hot,3.92848,mV/fF,extracted",
                                                  "sensitivity_fast_low_supply,ff_hot vdd=3.0,3.92788,mV/fF,extracted"])
    monkeypatch.setattr(sys, "argv", ["budget.py", "--values", path])
    budget.main()
    output = capsys.readouterr().out
    assert "S x 1.00642" in output
    assert "sensitivity_fast_low_supply (ff_hot vdd=3.0): 3.9279 mV/fF" in output
    assert "sensitivity_slow_hot (ss_cold temp=85): not run" in output
