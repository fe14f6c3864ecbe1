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


DECK = """* run at tt, 3.3 V, 27 C
.lib models.lib mos_tt
.param vdd=3.3
.include cells.spice
.option gmin=1e-15 itl1=1000
.nodeset v(mass)=1.65
vsettle settle 0 0
.csparam vdd_v = {vdd}
xcsa vdd 0 ib_csa mass vcmq settle csao hacro_csa
.control
op
.endc
.end
"""


def test_seed_deck_drops_the_guess_and_starts_in_settle_mode():
    deck = nodesets.seed_deck(DECK)
    assert ".nodeset" not in deck
    assert "vsettle settle 0 {vdd}" in deck and ".option gmin=1e-12 itl1=1000" in deck
    assert deck.count(".control") == 1 and "print all > noise_seed_settle.txt" in deck


def test_copy_deck_keeps_the_corner_and_sets_the_bias_exactly():
    deck = nodesets.copy_deck(DECK, 1.054263194806, 1.649999431202, "1e-15")
    assert deck.startswith("* run at tt, 3.3 V, 27 C\n.lib models.lib mos_tt\n")
    assert "vib_seed ib_seed 0 1.05426319481" in deck and "vq_seed vcmq_seed 0 1.6499994312" in deck
    assert "vdd_seed vdd_seed 0 3.3" in deck and ".option gmin=1e-15" in deck
    assert "xcsa vdd" not in deck and ".nodeset" not in deck


def test_trial_deck_reads_the_guess():
    deck = nodesets.trial_deck(DECK, "guess.inc")
    assert ".nodeset" not in deck and deck.index(".include guess.inc") < deck.index(".csparam")
    assert "print all > noise_trial_op.txt" in deck


def test_deck_of_another_bench_fails():
    with pytest.raises(MeasureError):
        nodesets.seed_deck(DECK.replace("vsettle settle 0 0\n", ""))
    with pytest.raises(MeasureError):
        nodesets.copy_deck(DECK.replace(".include cells.spice\n", ""), 1.0, 1.65, "1e-15")


def write_seed(folder, settle, seed):
    (folder / "noise_seed_settle.txt").write_text("".join(f"{k} = {v}\n" for k, v in settle.items()))
    (folder / "noise_seed_csa.txt").write_text("".join(f"{k} = {v}\n" for k, v in seed.items()))


SETTLE = {"vdd": 3.3, "vcmq": 1.6499994, "csao": 1.64998, "gaino": 1.64989, "out": 1.64989,
          "mass": 1.64998, "settle": 3.3, "xcsa.g": 0.8986, "xcsa_seed.g": 0.0, "mass_seed": 0.0,
          "n.xcsa.xm1a.nsg13_hv_pmos#di": 2.28, "vdd#branch": -1e-3}
SEED = {"vcmq_seed": 1.6499994, "mass_seed": 1.6499827, "csao_seed": 1.6499571, "xcsa_seed.g": 1.2920,
        "xcsa_seed.x": 1.6499697, "ib_seed_fine": 1e-7}


def test_noise_guess_takes_the_amplifier_from_its_seed_copy(tmp_path):
    write_seed(tmp_path, SETTLE, SEED)
    guess = nodesets.noise_guess(str(tmp_path))
    assert guess["xcsa.g"] == 1.2920 and guess["mass"] == 1.6499827 and guess["csao"] == 1.6499571
    assert guess["settle"] == 0.0 and guess["vcmq"] == 1.6499994
    assert not any("_seed" in name or "#" in name for name in guess)


def test_latched_or_off_centre_seed_runs_fail(tmp_path):
    write_seed(tmp_path, SETTLE, dict(SEED, mass_seed=7.6e-4, csao_seed=7.3e-4))
    with pytest.raises(MeasureError):
        nodesets.noise_guess(str(tmp_path))
    write_seed(tmp_path, dict(SETTLE, out=0.06), SEED)
    with pytest.raises(MeasureError):
        nodesets.noise_guess(str(tmp_path))
    write_seed(tmp_path, SETTLE, dict(SEED, vcmq_seed=1.65))
    with pytest.raises(MeasureError):
        nodesets.noise_guess(str(tmp_path))
