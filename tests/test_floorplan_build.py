# Floorplan of the built ota1

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "ammos"))

import floorplan  # noqa: E402

BUILD = ROOT / "build" / "mems_mic_20k"


def built():
    # Fail rather than skip, because the test command builds the layout first
    if not (BUILD / "ota1.mag").is_file():
        pytest.fail(f"{BUILD / 'ota1.mag'} is missing; build the layout first")
    return BUILD


def test_floorplan_passes(capsys):
    code = floorplan.main_with([str(built())])
    lines = capsys.readouterr().out.strip().splitlines()
    print("\n".join(lines))
    assert code == 0, lines
    assert lines[-1] == "PASS floorplan within 0.01 um"


def test_signal_pins_face_one_side():
    axis, top, pins, _ = floorplan.floorplan(built())
    for left, right in floorplan.PIN_PAIRS:
        (x1, _, x2, y2), = pins[left]
        (u1, _, u2, v2), = pins[right]
        print(f"{left} at x = {(x1 + x2) / 2:.3f} um, {right} at x = {(u1 + u2) / 2:.3f} um")
        assert (x1 + x2) / 2 < axis < (u1 + u2) / 2
        assert abs(y2 - top) < 1e-6 and abs(v2 - top) < 1e-6


def test_every_half_device_mirrored():
    axis, _, _, centroids = floorplan.floorplan(built())
    pairs = floorplan.device_pairs(centroids)
    assert ("RDA1", "RDB1") in pairs
    for left, right in pairs:
        if left == "M1":
            continue
        distance_left = axis - centroids[left][0]
        distance_right = centroids[right][0] - axis
        print(f"{left} {distance_left:.3f} um, {right} {distance_right:.3f} um from the axis")
        assert distance_left > 0 and distance_right > 0
        assert abs(distance_left - distance_right) <= floorplan.TOLERANCE_UM
