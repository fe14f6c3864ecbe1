import pytest

import merge_fingers

PORTS = ["VDD", "VSS", "OUT"]


def extraction(*cards):
    return "* NGSPICE file created from flat.ext\n\n.subckt flat\n" + "\n".join(cards) + "\n.ends\n"


def devices(text):
    return [line for line in text.splitlines() if line.startswith("XM")]


def field(line, key):
    for word in line.split():
        if word.lower().startswith(key + "="):
            return float(word.split("=")[1])
    raise KeyError(key)


def test_flipped_fingers_join_and_keep_each_net_junction():
    text = merge_fingers.merge(extraction(
        "X0 OUT VDD A VSS sg13_hv_nmos ad=1p pd=4u as=3p ps=10u w=2u l=1u",
        "X1 A VDD OUT VSS sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=2u l=1u",
        "X2 OUT VDD A VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u",
        "X3 A VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
    ), PORTS, "cell")
    joined, = [line for line in devices(text) if " VDD " in line]
    assert "M=3" in joined and "pre_layout=0" in joined
    drain, source = joined.split()[1], joined.split()[3]
    area = {drain: field(joined, "ad"), source: field(joined, "as")}
    perimeter = {drain: field(joined, "pd"), source: field(joined, "ps")}
    # OUT: 1 + 1 + 1 pF and 12 um over three fingers; A: 3 + 2 + 2 pF and 22 um
    assert area["OUT"] * 3 == pytest.approx(3e-12)
    assert area["A"] * 3 == pytest.approx(7e-12)
    assert perimeter["OUT"] * 3 == pytest.approx(12e-6)
    assert perimeter["A"] * 3 == pytest.approx(22e-6)
    assert len(devices(text)) == 2


def test_other_lengths_and_models_stay_apart():
    text = merge_fingers.merge(extraction(
        "X0 OUT VDD VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
        "X1 OUT VDD VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u",
        "X2 OUT VDD VSS VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
    ), PORTS, "cell")
    assert len(devices(text)) == 3
    assert all(" M=" not in line for line in devices(text))


def test_every_capacitor_stays_and_a_body_node_gets_a_leak():
    text = merge_fingers.merge(extraction(
        "X0 OUT VDD VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
        "X1 OUT VDD VSS rppd l=100u w=0.5u",
        "C0 OUT VSS 2.5f",
        "C1 a_1_2# VSS 0.17p $ **FLOATING",
        "C2 a_1_2# OUT 0.1f",
    ), PORTS, "cell")
    lines = text.splitlines()
    assert lines[1] == ".subckt cell VDD VSS OUT"
    assert [line for line in lines if line.startswith("C")] == ["C0 OUT VSS 2.5f", "C1 OUT a_1_2# 0.1f", "C2 VSS a_1_2# 0.17p"]
    assert [line for line in lines if line.startswith("R")] == ["Rfloat0 a_1_2# VSS 1e15"]
    assert "X1 OUT VDD VSS rppd l=100u w=0.5u" in lines


def test_capacitor_order_of_the_extraction_does_not_matter():
    mos = "X0 OUT VDD VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u"
    first = merge_fingers.merge(extraction(mos, "C0 OUT VSS 2.5f", "C1 VDD OUT 0.1f", "C2 OUT VDD 0.3f"), PORTS, "cell")
    second = merge_fingers.merge(extraction(mos, "C7 OUT VDD 0.3f", "C8 VSS OUT 2.5f", "C9 OUT VDD 0.1f"), PORTS, "cell")
    assert first == second
    assert [line for line in first.splitlines() if line.startswith("C")] == [
        "C0 OUT VDD 0.1f", "C1 OUT VDD 0.3f", "C2 OUT VSS 2.5f"]


def test_port_on_no_device_fails():
    with pytest.raises(ValueError, match="MASS"):
        merge_fingers.merge(extraction("X0 OUT VDD VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u"),
                            PORTS + ["MASS"], "cell")


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(extraction("X0 OUT VDD VSS VSS sg13_hv_nmos pd=4u as=1p ps=4u w=2u l=1u"), PORTS, "cell")
    with pytest.raises(ValueError):
        merge_fingers.merge(extraction("C0 OUT VSS lots"), PORTS, "cell")
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 OUT VDD VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u\n", PORTS, "cell")


def test_missing_schematic_cell_fails(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(extraction("X0 OUT VDD VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u"))
    schematic = tmp_path / "cell.spice"
    schematic.write_text("**.subckt other VDD VSS OUT\n")
    with pytest.raises(ValueError):
        merge_fingers.main(["merge_fingers.py", str(flat), str(schematic), "cell", str(tmp_path / "out.spice")])
    schematic.write_text("**.subckt cell VDD VSS OUT\n")
    assert merge_fingers.main(["merge_fingers.py", str(flat), str(schematic), "cell", str(tmp_path / "out.spice")]) == 0
    assert ".subckt cell VDD VSS OUT" in (tmp_path / "out.spice").read_text()
