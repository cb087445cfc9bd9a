import pytest

from rombic import kit
from rombic import magic
from rombic.tcl import DONE, Cell, Rect, script


def write(tmp_path, text):
    path = tmp_path / "cell.tcl"
    path.write_text(text)
    return path


def test_clean_script_writes_its_gds(tmp_path):
    cell = Cell("square")
    cell.paint("metal1", Rect(0, 0, 1000, 1000))
    cell.label("A", "metal1", Rect(0, 0, 1000, 1000))
    gds = tmp_path / "square.gds"
    log = magic.run(write(tmp_path, script(cell, str(gds))), tmp_path / "run")
    assert DONE in log and gds.is_file()


@pytest.mark.parametrize("body, words", [
    ("box 0 0 1um 1um\npaint nokitlayer\n", "Unrecognized layer"),
    ("frobnicate 3\n", "invalid command"),
    ("box 0 0 1um 1um\npaint metal1\ngds write /nonexistent/folder/x.gds\n", "Cannot open"),
])
def test_magic_mistakes_fail(tmp_path, body, words):
    text = "load cell\n" + body + f'puts "{DONE}"\nquit -noprompt\n'
    with pytest.raises(magic.MagicError, match=words):
        magic.run(write(tmp_path, text), tmp_path / "run")


def test_script_that_stops_early_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="stopped before the end"):
        magic.run(write(tmp_path, "load cell\nquit -noprompt\n"), tmp_path / "run")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        magic.run(write(tmp_path, "quit -noprompt\n"), tmp_path / "run")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="the kit has no"):
        magic.run(write(tmp_path, "quit -noprompt\n"), tmp_path / "run")


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="not on PATH"):
        magic.run(write(tmp_path, "quit -noprompt\n"), tmp_path / "run")
