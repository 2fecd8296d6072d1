# Checks of the detector range measurement

import math
import sys
from pathlib import Path

import numpy as np
import pytest

import detector_range as detector
from second_simulation import CheckFailed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "detector"
SLOPE = 0.035
INPUTS = np.arange(-400, 401) * 0.5e-3


def pair_current(inputs, bend=0.0):
    """Steering current of an undegenerated weak-inversion pair, with a bend that favours one side."""
    return 1e-6 * np.tanh(inputs / (2.0 * SLOPE)) + bend * inputs ** 2


# Edges

def test_tanh_edge_matches_hand_figure():
    rest, edges = detector.linear_edges(INPUTS, pair_current(INPUTS))
    hand = 2.0 * SLOPE * math.acosh(1.0 / math.sqrt(detector.LINEARITY))
    print(f"edges {edges['plus'] * 1e3:.3f} and {edges['minus'] * 1e3:.3f} mV against {hand * 1e3:.3f} mV by hand")
    assert rest == pytest.approx(1e-6 / (2.0 * SLOPE), rel=1e-4)
    assert edges["plus"] == pytest.approx(hand, rel=2e-3)
    assert edges["minus"] == pytest.approx(hand, rel=2e-3)


@pytest.mark.parametrize("bend, wider", [(4e-6, "plus"), (-4e-6, "minus")])
def test_unequal_edges_in_both_orders(bend, wider):
    _, edges = detector.linear_edges(INPUTS, pair_current(INPUTS, bend))
    narrower = "minus" if wider == "plus" else "plus"
    print(f"bend {bend:+g}: plus {edges['plus'] * 1e3:.2f} mV, minus {edges['minus'] * 1e3:.2f} mV")
    assert edges[wider] > 1.05 * edges[narrower]


def test_mirrored_curve_swaps_edges():
    _, edges = detector.linear_edges(INPUTS, pair_current(INPUTS, 1e-6))
    _, mirrored = detector.linear_edges(INPUTS, -pair_current(-INPUTS, 1e-6))
    assert mirrored["plus"] == pytest.approx(edges["minus"], rel=1e-9)
    assert mirrored["minus"] == pytest.approx(edges["plus"], rel=1e-9)


def test_linear_pair_is_undecided():
    with pytest.raises(CheckFailed, match="stays above"):
        detector.linear_edges(INPUTS, 4e-6 * INPUTS)


@pytest.mark.parametrize("inputs, currents, phrase", [
    (INPUTS[400:], pair_current(INPUTS[400:]), "run through 0"),
    (INPUTS[::-1], pair_current(INPUTS[::-1]), "must rise"),
    (INPUTS[390:410], pair_current(INPUTS[390:410]), "at least"),
    (INPUTS, -pair_current(INPUTS), "not above 0"),
    (INPUTS, np.where(INPUTS == 0.1, math.nan, pair_current(INPUTS)), "not finite"),
    (INPUTS, pair_current(INPUTS)[:-1], "one current each"),
])
def test_bad_sweep_fails(inputs, currents, phrase):
    with pytest.raises(CheckFailed, match=phrase):
        detector.linear_edges(inputs, currents)


# Comparison

@pytest.mark.parametrize("measured, passes", [
    (0.3 * 1.1999, True), (0.3 * 1.2001, False), (0.3 * 0.8001, True), (0.3 * 0.7999, False),
    (0.6, False), (0.15, False),
])
def test_tolerance(measured, passes):
    print(f"{measured:.5f} V against 0.3 V: {'passes' if detector.within(measured, 0.3) else 'fails'}")
    assert detector.within(measured, 0.3) is passes


@pytest.mark.parametrize("measured, predicted", [(math.nan, 0.3), (0.3, math.nan), (0.3, 0.0), (0.3, -0.3)])
def test_undecided_comparison_fails(measured, predicted):
    with pytest.raises(CheckFailed):
        detector.within(measured, predicted)


# Build files

def test_sizing_ranges():
    assert detector.sizing_ranges(CASES / "sizing_good.tcl") == {"tt": 0.331, "ss_cold": 0.313}


@pytest.mark.parametrize("name, phrase", [
    ("sizing_no_detector.tcl", "has no detector"),
    ("sizing_no_corners.tcl", "has no corners"),
    ("sizing_word.tcl", "not a number"),
    ("sizing_zero.tcl", "not above 0"),
    ("sizing_missing.tcl", "missing"),
])
def test_bad_sizing_fails(name, phrase):
    with pytest.raises(CheckFailed, match=phrase):
        detector.sizing_ranges(CASES / name)


def test_pair_lines_follow_the_line():
    lines = detector.pair_lines((CASES / "pair.spice").read_text())
    names = [line.split()[0] for line in lines]
    assert names == ["XMB2", "XM11", "XM12", "XM15", "XM21", "XRDA1", "XRDA2", "XRDA3"]


@pytest.mark.parametrize("name, phrase", [
    ("pair_without_m21.spice", "has no XM21"),
    ("pair_open_line.spice", "does not run from cta to cra"),
    ("pair_wrong_gate.spice", "XM12 is not drawn as expected"),
])
def test_bad_netlist_fails(name, phrase):
    with pytest.raises(CheckFailed, match=phrase):
        detector.pair_lines((CASES / name).read_text())


@pytest.mark.parametrize("name, phrase", [
    ("sweep_short.dat", "fewer than"),
    ("sweep_word.dat", "not a number"),
    ("sweep_columns.dat", "expected input and current"),
    ("sweep_nan.dat", "not finite"),
])
def test_bad_sweep_file_fails(name, phrase):
    with pytest.raises(CheckFailed, match=phrase):
        detector.read_sweep(CASES / name)


def test_deck_holds_one_thread_and_the_drains():
    conditions = {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temperature": 27.0, "vdd": 1.2}
    text = detector.deck("tt", conditions, ["XM11 cmfb SENSEP cta VSS sg13_lv_nmos"], ["vrb nrb 0 0.6"],
                         0.6, {"cmfb": 0.85, "cmr": 0.86, "cmtail": 1e-6}, 0.5)
    assert "set num_threads=1" in text
    assert "vda cmfb 0 0.85" in text and "vdb cmr 0 0.86" in text
    assert "dc vin -0.5 0.5 0.0005" in text


# ngspice

def fake_kit(tmp_path, monkeypatch):
    folder = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("* fake kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


def fake_ngspice(tmp_path, monkeypatch, behaviour):
    """An ngspice stand-in on an otherwise empty PATH."""
    folder = tmp_path / "fake_bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"""#!{sys.executable}
behaviour = {behaviour!r}
if behaviour != "silent":
    open("steer.dat", "w").write("-1.0e-02 -4.0e-08\\n1.0e-02 4.0e-08\\n")
if behaviour != "no tail":
    print("tail = 2.0e-06")
if behaviour == "warning":
    print("Warning: singular matrix:  check node rda1")
if behaviour == "error":
    print("Error: no such vector steer")
if behaviour == "kit":
    print("OSDI(debug) xrda1.nr1: WARNING: vmax exceeded")
""")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


@pytest.mark.parametrize("behaviour, phrase", [
    ("warning", "Warning: singular matrix"),
    ("error", "Error: no such vector"),
    ("kit", "WARNING: vmax"),
    ("silent", "wrote no"),
    ("no tail", "no tail current"),
])
def test_ngspice_complaint_fails(tmp_path, monkeypatch, behaviour, phrase):
    fake_kit(tmp_path, monkeypatch)
    fake_ngspice(tmp_path, monkeypatch, behaviour)
    with pytest.raises(CheckFailed, match=phrase):
        detector.run(tmp_path / "run", "* deck\n")


def test_quiet_ngspice_passes(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    fake_ngspice(tmp_path, monkeypatch, "quiet")
    path, tail = detector.run(tmp_path / "run", "* deck\n")
    assert path.is_file() and tail == 2e-6


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckFailed, match="ngspice is not on PATH"):
        detector.run(tmp_path / "run", "* deck\n")


def test_missing_kit_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "quiet")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CheckFailed, match="spiceinit"):
        detector.run(tmp_path / "run", "* deck\n")
