import pytest

import nodesets
from measure import MeasureError


def test_block_nodes_go_under_the_channel_instance():
    assert nodesets.channel_name("xcsa.x") == "xdut.xcsa.x"
    assert nodesets.channel_name("csao") == "xdut.csao"
    assert nodesets.channel_name("out") == "out"


def test_device_internal_and_bench_nodes_are_left_out():
    assert nodesets.channel_name("n.xcsa.xm1.nsg13_hv_pmos#DI") is None
    assert nodesets.channel_name("vdd#branch") is None
    assert nodesets.channel_name("mid") is None
    assert nodesets.channel_name("xload_csa.x") is None


def test_clock_state_with_settle_still_high_fails(tmp_path):
    runs = tmp_path
    for block in nodesets.BLOCKS:
        path = nodesets.record_path(str(runs), "tt", f"op_{block}", f"op_{block}.txt")
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("out = 1.65\n")
    clock = tmp_path / nodesets.record_path(str(runs), "tt", "clock_state", "clock_state.txt")
    clock.parent.mkdir(parents=True, exist_ok=True)
    clock.write_text(" time vdd settle xclockgen.count\n 4.04e-4 3.3 3.3 0.0\n")
    with pytest.raises(MeasureError):
        nodesets.collect(str(runs), "tt")
    clock.write_text(" time vdd settle xclockgen.count\n 4.04e-4 3.3 0.0 3.3\n")
    guess = nodesets.collect(str(runs), "tt")
    assert guess["xdut.xclockgen.count"] == 3.3 and guess["out"] == 1.65
    assert guess["xdut.settle"] == 3.3


def test_clock_state_without_supply_fails(tmp_path):
    runs = tmp_path
    for block in nodesets.BLOCKS:
        path = nodesets.record_path(str(runs), "tt", f"op_{block}", f"op_{block}.txt")
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("out = 1.65\n")
    clock = tmp_path / nodesets.record_path(str(runs), "tt", "clock_state", "clock_state.txt")
    clock.parent.mkdir(parents=True, exist_ok=True)
    clock.write_text(" time settle xclockgen.count\n 4.04e-4 0.0 3.3\n")
    with pytest.raises(MeasureError):
        nodesets.collect(str(runs), "tt")


def test_only_the_clock_generator_and_settle_are_held(tmp_path):
    out = tmp_path / "guess.inc"
    guess = {"xdut.xclockgen.count": 3.3, "xdut.settle": 3.3, "xdut.csao": 1.65, "mass": 1.65,
             "xdut.xlpf.x": 1.65}
    lines = nodesets.cards(guess)
    assert ".ic v(xdut.xclockgen.count)=3.3" in lines and ".ic v(xdut.settle)=3.3" in lines
    assert ".nodeset v(xdut.csao)=1.65" in lines and ".nodeset v(mass)=1.65" in lines
    assert not any("xlpf.x" in line for line in lines)
