# Resonator swing in scipy

import math
from functools import lru_cache

import numpy as np
import pytest
from scipy.linalg import expm

from tcl_data import tcl_dict
from test_resonator_scipy import LEVELS, Chip, Loop, chip, copy_build, entry, inputs, number

# The run as ammos/resonator.tcl sets it up
SETTLE = 2048
RECORD = 16384
POINTS = 8
INPUT_DBFS = -1.0
LOW_HZ = 1e3

SWING_LIMIT = 0.02
QUANTIZER_LIMIT_LSB = 0.05
FIGURES = ("band_edge", "one_khz", "peak", "quantizer")


def swing_figures(data):
    """Every corner's swing and the design swing from predict.tcl."""
    corners = tcl_dict(entry(data.prediction, "swing", "predict.tcl"), "predict.tcl swing")
    result = {}
    for corner, text in corners.items():
        values = tcl_dict(text, f"swing at {corner}")
        if "refused" in values:
            raise ValueError(f"the swing at {corner} was refused: {values['refused']}")
        result[corner] = {key: number(entry(values, key, f"swing at {corner}"), f"swing {corner} {key}")
                          for key in FIGURES}
    design = number(entry(data.prediction, "design_swing", "predict.tcl"), "design_swing")
    return result, design


def cycles_per_sample(frequency, ts):
    """The largest odd number of cycles over the record at or below the frequency."""
    count = math.floor(frequency * ts * RECORD * (1.0 + 1e-12))
    if count % 2 == 0:
        count -= 1
    if count < 1:
        raise ValueError(f"a {frequency:g} Hz input makes less than one cycle in {RECORD} samples")
    return count / RECORD


def run(data, loop, frequency, factor):
    """Peak stage output times factor inside the periods after SETTLE, and the largest quantizer input."""
    top = (LEVELS - 1) // 2
    amplitude = top * 10.0 ** (INPUT_DBFS / 20.0)
    cycles = cycles_per_sample(frequency, data.ts)
    n = loop.size
    output = np.zeros(n)
    output[:n - 1] = loop.c[:n - 1] * factor
    delay = data.delay

    # Read rows on the state and weights on u - previous and u - code
    times = sorted(set([j / POINTS for j in range(1, POINTS + 1)] + [delay]))
    rows, before, after = [], [], []
    for t in times:
        if t <= delay:
            rows.append(output @ expm(loop.a * t))
            before.append(output @ loop.held(t))
            after.append(0.0)
        else:
            carried = output @ expm(loop.a * (t - delay))
            rows.append(carried @ expm(loop.a * delay))
            before.append(carried @ loop.held(delay))
            after.append(output @ loop.held(t - delay))
    rows, before, after = np.array(rows), np.array(before), np.array(after)

    state = np.zeros(n)
    previous = 0.0
    peak = largest = 0.0
    for k in range(SETTLE + RECORD):
        drive = amplitude * math.sin(2.0 * math.pi * cycles * k)
        level = loop.c @ state + loop.a0c * (drive - previous)
        largest = max(largest, abs(level))
        code = min(max(round(level), -top), top)
        if k >= SETTLE:
            peak = max(peak, np.max(np.abs(rows @ state + before * (drive - previous) + after * (drive - code))))
        state = loop.transition @ state + loop.whole * drive - loop.early * previous - loop.late * code
        previous = code
    return peak, largest


def swing(data, corner, model):
    step = 2.0 * math.sqrt(2.0) * data.full_scale / (LEVELS - 1)
    factor = step / data.scale
    loop = Loop(data, corner, model)
    edge, edge_level = run(data, loop, data.band[1], factor)
    low, low_level = run(data, loop, LOW_HZ, factor)
    return {"band_edge": edge, "one_khz": low, "peak": max(edge, low), "quantizer": max(edge_level, low_level)}


# Agreement rules

def swings_agree(mine, theirs):
    return theirs > 0 and abs(mine / theirs - 1.0) <= SWING_LIMIT


def quantizers_agree(mine, theirs):
    return abs(mine - theirs) <= QUANTIZER_LIMIT_LSB


# Corner against the build

@lru_cache(maxsize=None)
def scipy_tt():
    data = chip()
    models, _ = inputs()
    print(f"tt: scipy run of {SETTLE} + {RECORD} samples, {POINTS} reads a period and the DAC edge")
    return swing(data, "tt", models["tt"])


def test_tt_swing_matches_scipy():
    figures, _ = swing_figures(chip())
    theirs = entry(figures, "tt", "predict.tcl swing")
    mine = scipy_tt()
    for key in ("band_edge", "one_khz"):
        print(f"tt {key}: scipy {mine[key]:.5f} V, Ammos {theirs[key]:.5f} V, "
              f"difference {(mine[key] / theirs[key] - 1.0) * 100.0:+.3f} % (limit {SWING_LIMIT * 100:g} %)")
        assert swings_agree(mine[key], theirs[key])
    print(f"tt quantizer: scipy {mine['quantizer']:.3f} LSB, Ammos {theirs['quantizer']:.3f} LSB "
          f"(limit {QUANTIZER_LIMIT_LSB} LSB)")
    assert quantizers_agree(mine["quantizer"], theirs["quantizer"])


# The output is linear in its factor for a given code sequence, so the run
# with K left in is the scipy peak times K.
def test_stage_times_k_disagrees():
    data = chip()
    figures, _ = swing_figures(data)
    wrong = scipy_tt()["band_edge"] * data.scale
    theirs = figures["tt"]["band_edge"]
    print(f"tt band edge with K left in: scipy {wrong:.5f} V, Ammos {theirs:.5f} V")
    assert not swings_agree(wrong, theirs)


def test_design_swing_is_the_largest():
    data = chip()
    figures, design = swing_figures(data)
    print("corner   band edge   1 kHz   peak   quantizer")
    for corner, values in figures.items():
        print(f"{corner:8s} {values['band_edge']:.4f} V  {values['one_khz']:.4f} V  "
              f"{values['peak']:.4f} V  {values['quantizer']:.2f} LSB")
        assert values["peak"] == max(values["band_edge"], values["one_khz"])
        assert 0.0 < values["quantizer"] <= 8.0
    print(f"design swing {design:.4f} V")
    assert set(figures) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"}
    assert design == max(values["peak"] for values in figures.values())


# The rules and the reader themselves

def test_swing_limit_cases():
    assert swings_agree(0.2 * 1.019, 0.2)
    assert swings_agree(0.2, 0.2 * 1.019)
    assert not swings_agree(0.2 * 1.021, 0.2)
    assert not swings_agree(0.2, 0.2 * 1.021)
    assert not swings_agree(0.4, 0.2)
    assert not swings_agree(0.2, 0.4)
    assert not swings_agree(float("nan"), 0.2)
    assert not swings_agree(0.2, float("nan"))
    assert not swings_agree(0.2, 0.0)


def test_quantizer_limit_cases():
    assert quantizers_agree(6.90, 6.94)
    assert quantizers_agree(6.94, 6.90)
    assert not quantizers_agree(6.90, 6.96)
    assert not quantizers_agree(6.96, 6.90)
    assert not quantizers_agree(float("nan"), 6.90)


def test_cycles_rule():
    assert cycles_per_sample(20e3, 1.0 / 3e6) == 109 / RECORD
    assert cycles_per_sample(1e3, 1.0 / 3e6) == 5 / RECORD
    with pytest.raises(ValueError):
        cycles_per_sample(100.0, 1.0 / 3e6)


@pytest.mark.parametrize("old, new", [
    ("\nswing {", "\nswings {"),
    ("design_swing 0.", "design_swing x0."),
    ("one_khz 0.", "one_khz 0.1.5"),
    ("peak 0.", "peaks 0."),
    ("design_swing 0.2", "design_swing {}\nold_design_swing 0.2"),
    ("ff_hot {band_edge", "ff_hot {refused {resonator swing: the loop runs away} band_edge"),
])
def test_garbled_swing_fails(tmp_path, old, new):
    folder = copy_build(tmp_path)
    path = folder / "predict.tcl"
    text = path.read_text()
    assert old in text, f"{old!r} not in predict.tcl"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        swing_figures(Chip(folder))

