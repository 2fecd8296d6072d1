# Detector range of the build against a DC sweep of one degenerated pair

import os
from functools import lru_cache
from pathlib import Path

import pytest

import detector_range as detector
import second_simulation as second

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("AMMOS_BUILD") or ROOT / "build") / "mems_mic_20k"
CORNERS = ("tt", "ss_cold")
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


def case(corner):
    name = f"detector_range_{corner}"
    return pytest.param(corner, id=name, marks=listed(name))


# The sizing's range is a differential output swing, and each pair sees half
# of it, so the sweep's edges on the pair input are doubled before the
# comparison. Both edges must lie within the tolerance.
@pytest.mark.parametrize("corner", [case(corner) for corner in CORNERS])
def test_detector_range(corner, tmp_path_factory):
    found = detector.measure(BUILD, corner, tmp_path_factory.getbasetemp() / f"detector_{corner}", conditions())
    for side in ("plus", "minus"):
        miss = detector.error(found[side], found["predicted"])
        assert detector.within(found[side], found["predicted"]), (
            f"{side} side {found[side]:.4f} V against the sizing's {found['predicted']:.4f} V, "
            f"{100 * miss:+.1f} % where {100 * detector.TOLERANCE:g} % is allowed")
