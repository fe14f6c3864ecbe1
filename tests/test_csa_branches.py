import pytest

import csa_branches

NETLIST = """\
.subckt hacro_csa VDD VSS IB MASS VCMQ SETTLE OUT
XM0 TAIL BPF VDD VDD sg13_hv_pmos w=4u l=1u M=50 pre_layout=0
X1 F1 MASS TAIL TAIL sg13_hv_pmos w=25u l=0.6u
X2 TAIL MASS F1 TAIL sg13_hv_pmos w=25u l=0.6u
X3 F2 VCMQ TAIL TAIL sg13_hv_pmos w=25u l=0.6u
X4 F1 IBF VSS VSS sg13_hv_nmos w=2u l=2u
X5 F2 IBF VSS VSS sg13_hv_nmos w=2u l=2u
X6 D1 BNC F1 VSS sg13_hv_nmos w=5u l=0.5u
X7 F2 BNC O1 VSS sg13_hv_nmos w=5u l=0.5u
X8 VDD O1 OUT VDD sg13_hv_pmos w=5u l=1u
X9 OUT IB VSS VSS sg13_hv_nmos w=2u l=2u
X10 TAIL TAIL TAIL TAIL sg13_hv_pmos w=25u l=0.6u
X11 O1 CZ VSS rppd l=7.4u w=1u
.ends hacro_csa
"""

CURRENTS = {"xm0": 500e-6, "x1": 120e-6, "x2": -130e-6, "x3": 250e-6, "x4": 300e-6, "x5": 290e-6,
            "x6": 50e-6, "x7": 40e-6, "x8": 250e-6, "x9": 250e-6, "x10": 0.0}


def show_table(currents, resistor=True):
    names = list(currents)
    blocks = []
    for start in range(0, len(names), 3):
        chunk = names[start:start + 3]
        model = " ".join(f"xcsa.{name}:sg13g2_hv_p" for name in chunk)
        ids = " ".join(f"{currents[name]:.6g}" for name in chunk)
        blocks.append(f" PSP103VA: A simulator independent device loaded with OSDI\n"
                      f"     device {' '.join(f'n.xcsa.{name}.nsg13_hv_' for name in chunk)}\n"
                      f"      model {model}\n        ids {ids}\n")
    if resistor:
        blocks.append(" r3_cmc: A simulator\n     device n.xcsa.x11.nr1\n      model xcsa.x11:res_rppd\n"
                      "        ids ?????????\n")
    return "\n".join(blocks)


def test_fingers_of_a_branch_add_up_whatever_their_orientation():
    sums = csa_branches.branch_currents(csa_branches.device_currents(show_table(CURRENTS)),
                                        csa_branches.device_ends(NETLIST))
    assert sums["tail_ua"] == pytest.approx(500.0)
    assert sums["pair_mass_ua"] == pytest.approx(250.0)
    assert sums["pair_vcmq_ua"] == pytest.approx(250.0)
    assert sums["fold_mass_ua"] == pytest.approx(300.0)
    assert sums["cascode_vcmq_ua"] == pytest.approx(40.0)
    assert sums["output_pull_down_ua"] == pytest.approx(250.0)


def test_device_without_a_current_fails():
    partial = dict(CURRENTS)
    del partial["x9"]
    with pytest.raises(csa_branches.BranchError, match="x9"):
        csa_branches.branch_currents(csa_branches.device_currents(show_table(partial)),
                                     csa_branches.device_ends(NETLIST))


def test_branch_with_no_device_fails():
    netlist = NETLIST.replace("X9 OUT IB VSS VSS", "X9 OUT IB GND GND")
    with pytest.raises(csa_branches.BranchError, match="out and vss"):
        csa_branches.branch_currents(csa_branches.device_currents(show_table(CURRENTS)),
                                     csa_branches.device_ends(netlist))


def test_garbled_tables_fail():
    with pytest.raises(csa_branches.BranchError):
        csa_branches.device_currents("")
    with pytest.raises(csa_branches.BranchError):
        csa_branches.device_currents("      model xcsa.x1:sg13g2_hv_p xcsa.x2:sg13g2_hv_p\n        ids 1e-6\n")
    with pytest.raises(csa_branches.BranchError):
        csa_branches.device_currents("      model xcsa.x1\n        ids 1e-6\n")
    with pytest.raises(ValueError):
        csa_branches.device_currents("      model xcsa.x1:sg13g2_hv_p\n        ids ?????\n")
    with pytest.raises(csa_branches.BranchError):
        csa_branches.device_ends(".subckt other A B\nX1 A B A A sg13_hv_nmos w=1u l=1u\n.ends\n")


def test_missing_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert csa_branches.main() == 1
