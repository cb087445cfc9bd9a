import pytest

from rombic import kit
from rombic import ngspice

DIVIDER = """* divider
V1 a 0 1.0
R1 a b 1k
R2 b 0 3k
.control
op
let half = v(b)
print half
.endc
.end
"""


def test_divider_against_the_hand_value(tmp_path):
    log = ngspice.run(DIVIDER, tmp_path / "run")
    assert ngspice.figures(log, "half") == [pytest.approx(0.75, rel=1e-9)]


def test_deck_error_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DIVIDER.replace("R2 b 0 3k", "X2 b 0 nokit_resistor"), tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run(DIVIDER, tmp_path / "run")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        ngspice.header()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="the kit has no"):
        ngspice.header()


def test_figures_keep_their_order():
    assert ngspice.figures("x = 2\nratio = 0.5\nratio = 0.25\n", "ratio") == [0.5, 0.25]
