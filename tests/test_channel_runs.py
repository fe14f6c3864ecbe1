import pytest

import channel_runs


def test_deck_takes_the_target_and_the_signoff_files():
    deck = channel_runs.compose(-100, "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("* channel") and lines[0].endswith("(-100 fF)")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "dcf_target=-100" in deck and "dcf_target=100" not in deck
    assert not any(line.lower().startswith(".include rig.inc") for line in lines)
    assert "hacro_sensor" in deck


def test_include_of_a_missing_file_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.include nothing.inc\n.end\n")
    with pytest.raises(FileNotFoundError):
        channel_runs.inline(tmp_path / "deck.sp")


def test_without_signoff_environment_it_refuses(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert channel_runs.main() == 2


def finished_run(folder, log="vdd_v = 3.3\n"):
    folder.mkdir()
    (folder / "run.log").write_text(log)
    (folder / "channel.txt").write_text("time v(out)\n0 0\n")


def test_a_finished_run_passes(tmp_path):
    finished_run(tmp_path / "p100")
    channel_runs.check(tmp_path / "p100", 0)


@pytest.mark.parametrize("log, code", [
    ("doAnalyses: TRAN:  Timestep too small; time = 9e-06\n", 0),
    ("run simulation(s) aborted\n", 0),
    ("vdd_v = 3.3\n", 1),
])
def test_a_stopped_run_fails(tmp_path, log, code):
    finished_run(tmp_path / "m100", log)
    with pytest.raises(channel_runs.MeasureError):
        channel_runs.check(tmp_path / "m100", code)


def test_a_run_without_its_record_fails(tmp_path):
    finished_run(tmp_path / "p100")
    (tmp_path / "p100" / "channel.txt").unlink()
    with pytest.raises(channel_runs.MeasureError):
        channel_runs.check(tmp_path / "p100", 0)
