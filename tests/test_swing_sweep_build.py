# OA1 of the build under the design swing, DC sweep at every corner

import os
from functools import lru_cache
from pathlib import Path

import pytest

import second_simulation as second
import swing_sweep as sweep

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("AMMOS_BUILD") or ROOT / "build") / "mems_mic_20k"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs")
PENDING = ROOT / "signoff" / "pending"
MISS = "ammos:miss:"


def listed(name):
    """A strict xfail mark when signoff/pending lists the case as a miss."""
    if not PENDING.is_file():
        raise FileNotFoundError(f"{PENDING} is missing")
    names = {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()}
    if MISS + name in names:
        return [pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISS + name)]
    return []


@lru_cache(maxsize=None)
def conditions():
    return second.corner_conditions(BUILD)


@lru_cache(maxsize=None)
def figures(corner, folder):
    return sweep.measure(BUILD, corner, folder, conditions())


def case(kind, corner):
    name = f"sweep_{kind}_{corner}"
    return pytest.param(corner, id=name, marks=listed(name))


@pytest.mark.parametrize("corner", [case("cm", corner) for corner in CORNERS])
def test_cm_under_swing(corner, tmp_path_factory):
    found = figures(corner, str(tmp_path_factory.getbasetemp() / f"swing_{corner}"))
    assert found["cm_ok"], f"CM error {found['cm_worst'] * 1e3:+.1f} mV at {found['cm_where']}"


@pytest.mark.parametrize("corner", [case("saturation", corner) for corner in CORNERS])
def test_saturation_under_swing(corner, tmp_path_factory):
    found = figures(corner, str(tmp_path_factory.getbasetemp() / f"swing_{corner}"))
    assert found["margin_ok"], (f"{found['margin_device']} keeps {found['margin'] * 1e3:.0f} mV at "
                                f"{found['margin_where']}")
