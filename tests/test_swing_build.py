# OA1 of the build under the loop's swing

import importlib.util
import os
from functools import lru_cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("AMMOS_BUILD") or ROOT / "build") / "mems_mic_20k"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs")
PENDING = ROOT / "signoff" / "pending"
MISS = "ammos:miss:"

# The done rule leaves 10 mV of the 30 mV output_cm row for mismatch
CM_DONE = 0.020

# The replay must follow the loop model that set its DAC sequence
DEVIATION_LIMIT = 0.10
PEAK_LIMIT = 0.15


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


swing = load("swing_check", ROOT / "ammos" / "swing_check.py")


def listed(name, path=PENDING):
    """The corner's case, as a strict xfail when signoff/pending lists it as a miss."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    names = {line.split()[0] for line in path.read_text().splitlines() if line.strip()}
    if MISS + name in names:
        return [pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISS + name)]
    return []


def cases(prefix):
    return [pytest.param(corner, marks=listed(f"{prefix}_{corner}")) for corner in CORNERS]


@lru_cache(maxsize=None)
def results():
    found, _ = swing.bench(BUILD)
    return found


def result(corner):
    found = results()[corner]
    if isinstance(found, swing.CheckFailed):
        raise found
    return found


@pytest.mark.parametrize("corner", cases("swing_cm"))
def test_output_cm_under_the_swing(corner):
    found = result(corner)
    cm = found.common_mode
    print(f"{corner}: output CM error {cm.highest * 1e3:+.1f} mV highest, {cm.lowest * 1e3:+.1f} mV lowest "
          f"(limit {CM_DONE * 1e3:g} mV) at a differential peak of {found.peak:.4f} V")
    assert cm.passes(CM_DONE)


@pytest.mark.parametrize("corner", cases("swing_saturation"))
def test_saturation_under_the_swing(corner):
    found = result(corner)
    print(f"{corner}: least saturation margin {found.margin * 1e3:.1f} mV at {found.device} "
          f"(limit {swing.MARGIN_LIMIT * 1e3:g} mV)")
    assert found.margin >= swing.MARGIN_LIMIT


@pytest.mark.parametrize("corner", CORNERS)
def test_replay_follows_the_loop_model(corner):
    found = result(corner)
    ratio = found.peak / found.replay.target
    print(f"{corner}: differential peak {found.peak:.4f} V for {found.replay.target:.4f} V aimed, "
          f"{found.deviation * 100:.1f} % rms off the loop model (limits {PEAK_LIMIT * 100:g} % "
          f"and {DEVIATION_LIMIT * 100:g} %)")
    assert abs(ratio - 1.0) <= PEAK_LIMIT
    assert found.deviation <= DEVIATION_LIMIT
