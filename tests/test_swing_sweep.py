# OA1 under the design swing, DC sweep of the schematic

import math
import pytest

import swing_sweep as sweep
from second_simulation import CheckFailed

NAMES = ["M1", "M8"]


def points(plus_cm=-0.005, minus_cm=-0.004, plus_margin=0.2, minus_margin=0.1, differential=0.3):
    return {"rest": {"cm": 0.001, "dif": 0.0, "M1": 0.3, "M8": 0.2},
            "plus": {"cm": plus_cm, "dif": differential, "M1": 0.3, "M8": plus_margin},
            "minus": {"cm": minus_cm, "dif": -differential, "M1": 0.3, "M8": minus_margin}}


def output(values):
    return "\n".join(f"{label} {key} = {value!r}" for label, row in values.items() for key, value in row.items())


# Picks and limits

@pytest.mark.parametrize("plus, minus, where", [(-0.030, 0.010, "plus"), (0.010, -0.030, "minus")])
def test_worst_cm_in_both_orders(plus, minus, where):
    label, error = sweep.worst_cm(points(plus_cm=plus, minus_cm=minus))
    print(f"plus {plus * 1e3:+.0f} mV, minus {minus * 1e3:+.0f} mV: worst {error * 1e3:+.0f} mV at {label}")
    assert (label, error) == (where, -0.030)


@pytest.mark.parametrize("plus, minus, where", [(0.04, 0.12, "plus"), (0.12, 0.04, "minus")])
def test_least_margin_in_both_orders(plus, minus, where):
    label, device, margin = sweep.least_margin(points(plus_margin=plus, minus_margin=minus), NAMES)
    print(f"M8 margins {plus} and {minus} V: least {margin} V at {label}")
    assert (label, device, margin) == (where, "M8", 0.04)


@pytest.mark.parametrize("error, passes", [(-0.0199, True), (-0.0201, False), (0.0201, False)])
def test_cm_limit(error, passes):
    figures = sweep.judge(points(plus_cm=error), NAMES, 0.3)
    print(f"CM error {error * 1e3:+.1f} mV: {'passes' if figures['cm_ok'] else 'fails'}")
    assert figures["cm_ok"] is passes


@pytest.mark.parametrize("margin, passes", [(0.0501, True), (0.0499, False)])
def test_margin_limit(margin, passes):
    figures = sweep.judge(points(minus_margin=margin), NAMES, 0.3)
    print(f"least margin {margin * 1e3:.1f} mV: {'passes' if figures['margin_ok'] else 'fails'}")
    assert figures["margin_ok"] is passes


@pytest.mark.parametrize("values", [{"plus_cm": math.nan}, {"minus_margin": math.nan}])
def test_nan_never_passes(values):
    with pytest.raises(CheckFailed, match="not finite"):
        sweep.judge(points(**values), NAMES, 0.3)


def test_missed_swing_is_refused():
    with pytest.raises(CheckFailed, match="reached"):
        sweep.judge(points(differential=0.25), NAMES, 0.3)


# Garbled inputs

def test_output_is_read():
    values = points()
    assert sweep.parse(output(values), NAMES) == values


@pytest.mark.parametrize("old, new, phrase", [
    ("minus M8 = 0.1", "", "no minus M8"),
    ("plus cm = -0.005", "plus cm = x", "is not a number"),
    ("rest cm = 0.001", "rest cm = 0.001\nrest cm = 0.002", "twice"),
])
def test_garbled_output_fails(old, new, phrase):
    text = output(points()).replace(old, new)
    print(f"{new!r} in place of {old!r}")
    with pytest.raises(CheckFailed, match=phrase):
        sweep.parse(text, NAMES)


def test_netlist_without_devices_fails():
    with pytest.raises(CheckFailed, match="no MOS"):
        sweep.devices("XRZ1 o1m zp VSS rppd w=0.5e-6 l=22e-6 m=1 b=0\n")


def test_missing_design_swing_fails(tmp_path):
    path = tmp_path / "predict.tcl"
    path.write_text("corners {}\n")
    with pytest.raises(CheckFailed, match="no design_swing"):
        sweep.design_swing(path)
