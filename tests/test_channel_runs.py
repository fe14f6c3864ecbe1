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
