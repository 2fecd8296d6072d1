# ngspice runner's complaint rule

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "ammos"))
import ngspice_run  # noqa: E402


@pytest.mark.parametrize("line, complaint", [
    ("Warning: singular matrix:  check node xp", True),
    ("OSDI(debug) xdut.xrb1.nr1: WARNING: vmax exceeded", True),
    ("Error: no such vector v(outp)", True),
    ("fatal error in the deck", True),
    ("Note: Starting dynamic gmin stepping", False),
    ("relative error tolerance reltol = 0.001", False),
])
def test_complaint_rule(line, complaint):
    print(f"{line!r}: {'complaint' if complaint else 'quiet'}")
    assert bool(ngspice_run.complaints(f"Circuit: deck\n{line}\n")) is complaint


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="ngspice is not on PATH"):
        ngspice_run.run(tmp_path / "run", "deck.sp", "* deck\n", RuntimeError, report=lambda text: None)
