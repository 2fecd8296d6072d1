# Coefficient script against the built prediction

import math
import os
import sys
from functools import lru_cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "specs" / "ntf"))
import mems_mic_20k as ntf  # noqa: E402
import modulator  # noqa: E402

BUILD = Path(os.environ.get("AMMOS_BUILD") or ROOT / "build") / "mems_mic_20k"
MARGIN_LIMIT_DB = 0.5


def margin(text, corner):
    """A predicted margin, which is -Inf where the loop is unstable."""
    if text == "-Inf":
        return -math.inf
    return modulator.decimal(text, f"{corner} margin_db")


@lru_cache(maxsize=None)
def built():
    """The script's figures for the build's coefficients and OA1, and the predicted margins."""
    print(f"reading predict.tcl in {BUILD}")
    prediction = modulator.read_data(BUILD / "predict.tcl")
    figures = modulator.tcl_dict(modulator.entry(prediction, "corners", "predict.tcl"), "corners")
    margins = {corner: margin(modulator.entry(
        modulator.tcl_dict(modulator.entry(figures, corner, "predict.tcl corners"), corner),
        "margin_db", corner), corner) for corner in modulator.CORNERS}

    # Take OA1 at every corner from the build's own sizing, as the script does
    print("running tclsh for OA1's model at every corner")
    models, opamp_noise = ntf.models_of(BUILD)
    setting = ntf.read_setting(BUILD, models, opamp_noise, "the build's device")
    return ntf.Figures(setting.spec.coefficients, setting, run=False), margins


def margins_agree(mine, theirs):
    """An unstable loop has a margin of -Inf, which must be -Inf in both."""
    if math.isnan(mine) or math.isnan(theirs) or math.inf in (mine, theirs):
        return False
    if -math.inf in (mine, theirs):
        return mine == theirs
    return abs(mine - theirs) <= MARGIN_LIMIT_DB


@pytest.mark.parametrize("corner", modulator.CORNERS)
def test_margin_matches_prediction(corner):
    figures, margins = built()
    mine = figures.rows[corner]["margin"]
    print(f"{corner}: margin of the script {mine:.3f} dB, predict.tcl {margins[corner]:.3f} dB "
          f"(limit {MARGIN_LIMIT_DB} dB)")
    assert margins_agree(mine, margins[corner])


def test_margin_limit_cases():
    assert margins_agree(5.0, 5.49)
    assert margins_agree(5.49, 5.0)
    assert not margins_agree(5.0, 5.51)
    assert not margins_agree(5.51, 5.0)
    assert margins_agree(-math.inf, -math.inf)
    assert not margins_agree(-math.inf, 3.0)
    assert not margins_agree(3.0, -math.inf)
    assert not margins_agree(float("nan"), 3.0)
    assert not margins_agree(math.inf, math.inf)
