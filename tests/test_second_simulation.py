# Pole frequency of the built stage in ngspice against the prediction

import math
import os
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

import second_simulation as second
from second_simulation import CheckFailed

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("AMMOS_BUILD") or ROOT / "build") / "mems_mic_20k"
CASES = ROOT / "tests" / "cases" / "second_simulation"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs")


@lru_cache(maxsize=None)
def conditions():
    return second.corner_conditions(BUILD)


def chosen_corner(which):
    if which == "tt":
        return "tt"
    frequencies = second.predicted_frequencies(BUILD / "predict.tcl", tuple(conditions()))
    corner = second.fastest_corner(frequencies)
    second.report(f"fastest corner in predict.tcl: {corner} ({frequencies[corner]:.2f} Hz)")
    return corner


# The built chip

@pytest.mark.parametrize("which", ["tt", "fastest"])
def test_pole_frequency(which):
    corner = chosen_corner(which)
    folder = BUILD / "checks" / "second_simulation" / corner
    measured, predicted = second.measure(BUILD, corner, folder, conditions())
    error = second.error_pct(measured, predicted)
    print(f"{corner}: ngspice {measured:.2f} Hz, predict.tcl {predicted:.2f} Hz, "
          f"error {error:+.3f} % (limit {second.LIMIT_PCT:g} %)")
    assert second.within_limit(measured, predicted)


def test_corner_names_agree():
    names = tuple(conditions())
    print(f"Ammos names the corners {' '.join(names)}")
    assert names == CORNERS


# Hand case on ideal parts
#
# For -(R1/Ri) (1 + s R3 C2) / (1 + s a + s^2 b) with a = R1 C1 + R3 C2 - R1 C2
# and b = R1 R3 C1 C2, the phase reaches -90 degrees where the denominator leads
# the zero by 90 degrees, at w^2 = 1/(b - a R3 C2) = 1/(R3 C2^2 (R1 - R3)). With
# R1 = 1 MOhm, R3 = 20 kOhm and C2 = 1 nF, w = 1/(1 nF * 140 kOhm), so
# f = 1136.821 Hz, above the natural 918.9 Hz that C1 = 1.5 nF gives. A zero of
# the other sign would put the crossing at 791.9 Hz, and a phase of the other
# sign would never reach -90 degrees.
HAND_HZ = 1.0 / (2.0 * math.pi * 1e-9 * 140e3)

HAND_DECK = """\
resonator on ideal opamps, hand case
vdp inp 0 dc 0 ac 0.5
vdn inn 0 dc 0 ac 0.5 180
rip inp xp 100e3
rin inn xn 100e3
r1p outp xp 1e6
c1p outp xp 1.5e-9
r1n outn xn 1e6
c1n outn xn 1.5e-9
r3p outp mp 20e3
c2p mp xn 1e-9
r3n outn mn 20e3
c2n mn xp 1e-9
e1p outp 0 xn xp 5e11
e1n outn 0 xp xn 5e11
.control
set num_threads=1
set numdgt=15
ac dec 2000 0.01 1e6
let response = v(outp) - v(outn)
wrdata response.dat response
.endc
.end
"""


def test_hand_case_in_ngspice(tmp_path):
    output = second.run_ngspice(tmp_path / "hand", HAND_DECK)
    found = second.crossing(*second.read_response(output))
    print(f"ideal-opamp resonator: crossing {found:.4f} Hz against {HAND_HZ:.4f} Hz by hand")
    assert abs(found / HAND_HZ - 1.0) < 1e-5


def test_hand_case_closed_form():
    r1, r3, c1, c2 = 1e6, 20e3, 1.5e-9, 1e-9
    frequencies = np.logspace(-2, 6, 16001)
    s = 2j * math.pi * frequencies
    response = -10.0 * (1 + s * r3 * c2) / (1 + s * (r1 * c1 + r3 * c2 - r1 * c2) + s ** 2 * r1 * r3 * c1 * c2)
    found = second.crossing(frequencies, response)
    print(f"closed-form curve: crossing {found:.4f} Hz against {HAND_HZ:.4f} Hz")
    assert abs(found / HAND_HZ - 1.0) < 1e-5


# Synthetic curves at the limit

def lowpass(f0, q=2.0):
    """Second-order low-pass sampled as the sweep samples, -90 degrees exactly at f0."""
    frequencies = np.logspace(math.log10(second.START_HZ), math.log10(second.STOP_HZ),
                              round(7 * second.POINTS_PER_DECADE) + 1)
    ratio = frequencies / f0
    return frequencies, 1.0 / (1.0 - ratio ** 2 + 1j * ratio / q)


@pytest.mark.parametrize("factor, inside", [(1.0101, False), (0.9899, False), (1.0099, True), (0.9901, True)])
def test_limit(factor, inside):
    predicted = 15316.72
    found = second.crossing(*lowpass(predicted * factor))
    error = second.error_pct(found, predicted)
    print(f"crossing placed at {factor} of {predicted} Hz: found {found:.2f} Hz, error {error:+.4f} %")
    assert abs(found / (predicted * factor) - 1.0) < 1e-6
    assert second.within_limit(found, predicted) is inside


def test_limit_refuses_undecided():
    assert not second.within_limit(float("nan"), 15316.72)
    with pytest.raises(CheckFailed):
        second.within_limit(15316.72, 0.0)
    with pytest.raises(CheckFailed):
        second.within_limit(15316.72, float("nan"))


def test_never_reaches():
    frequencies = np.logspace(-1, 6, 7001)
    response = 1.0 / (1.0 + 1j * frequencies / 15e3)
    with pytest.raises(CheckFailed, match="never reaches"):
        second.crossing(frequencies, response)


def test_start_far_from_dc_refused():
    frequencies, response = lowpass(15316.72)
    with pytest.raises(CheckFailed, match="start it lower"):
        second.crossing(frequencies[frequencies > 1e3], response[frequencies > 1e3])


def test_rising_phase_never_reaches():
    frequencies, response = lowpass(15316.72)
    with pytest.raises(CheckFailed, match="never reaches"):
        second.crossing(frequencies, np.conj(response))


# Corner choice

def test_fastest_in_either_order():
    first = {"tt": 15316.7, "ff_hot": 25505.0, "ff_cold": 19471.2}
    second_order = dict(reversed(list(first.items())))
    assert second.fastest_corner(first) == "ff_hot"
    assert second.fastest_corner(second_order) == "ff_hot"
    assert second.fastest_corner({"ss_cold": 9683.0, "tt": 15316.7}) == "tt"
    assert second.fastest_corner({"tt": 15316.7, "ss_cold": 9683.0}) == "tt"


def test_fastest_refuses_a_tie_and_nothing():
    with pytest.raises(CheckFailed, match="tie"):
        second.fastest_corner({"tt": 15316.7, "sf": 15316.7})
    with pytest.raises(CheckFailed):
        second.fastest_corner({})


def test_prediction_read():
    frequencies = second.predicted_frequencies(CASES / "predict_complete.tcl", CORNERS)
    print(f"synthetic prediction: {frequencies}")
    assert second.fastest_corner(frequencies) == "ff_hot"


@pytest.mark.parametrize("name, message", [
    ("predict_without_ff_hot.tcl", "has no ff_hot"),
    ("predict_garbled.tcl", "not a number"),
    ("predict_absent.tcl", "is missing"),
])
def test_prediction_refused(name, message):
    with pytest.raises(CheckFailed, match=message):
        second.predicted_frequencies(CASES / name, CORNERS)


def test_prediction_with_an_unknown_corner_refused():
    with pytest.raises(CheckFailed, match="does not name"):
        second.predicted_frequencies(CASES / "predict_complete.tcl", CORNERS[:-1])


# ngspice output

@pytest.mark.parametrize("name", ["response_word.dat", "response_columns.dat", "response_nan.dat",
                                  "response_one_row.dat", "response_empty.dat"])
def test_garbled_output_refused(name):
    with pytest.raises(CheckFailed):
        second.read_response(CASES / name)


def test_falling_frequencies_refused():
    with pytest.raises(CheckFailed, match="rise"):
        second.crossing(*second.read_response(CASES / "response_falling.dat"))


def test_failed_run_refused(tmp_path):
    deck = HAND_DECK.replace("rip inp xp 100e3", ".include /nonexistent/ota1.spice\nrip inp xp 100e3")
    with pytest.raises(CheckFailed, match="ngspice failed"):
        second.run_ngspice(tmp_path / "broken", deck)


def test_missing_bias_refused(tmp_path):
    bench = tmp_path / "ota_ac.sp"
    bench.write_text("OA1 open-loop gain\nvrb nrb 0 0.6\nxrb nrb 0 0 rppd w=2e-6 l=20e-6 m=1 b=0\n.end\n")
    with pytest.raises(CheckFailed, match="has no bib"):
        second.bias_lines(bench)


def test_passives_scaled():
    loopfilter = {"components": "Ri 1000 R1 2000 R3 300 C1 1e-12 C2 2e-12 R4 5000 Cf 3e-12",
                  "corners": "ff_hot {resistor 0.5 capacitor 0.9}"}
    parts = second.passives_at(loopfilter, "ff_hot")
    print(f"passives at ff_hot: {parts}")
    assert parts == pytest.approx({"Ri": 500.0, "R1": 1000.0, "R3": 150.0, "C1": 0.9e-12,
                                   "C2": 1.8e-12, "R4": 2500.0, "Cf": 2.7e-12}, rel=1e-12)
    with pytest.raises(CheckFailed, match="has no Cf"):
        second.passives_at({"components": "Ri 1000 R1 2000 R3 300 C1 1e-12 C2 2e-12 R4 5000",
                            "corners": loopfilter["corners"]}, "ff_hot")


def test_missing_tools_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckFailed, match="not on PATH"):
        second.run_ngspice(tmp_path / "no_ngspice", HAND_DECK)
    monkeypatch.undo()
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CheckFailed, match="set PDK_ROOT"):
        second.run_ngspice(tmp_path / "no_kit", HAND_DECK)


@pytest.mark.parametrize("name", ["ota1.spice", "predict.tcl", "benches/ota_ac.sp"])
def test_missing_build_file_refused(tmp_path, name):
    folder = tmp_path / "mems_mic_20k"
    for path in ("spec.tcl", "loopfilter.tcl", "predict.tcl", "ota1.spice", "benches/ota_ac.sp"):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        if path != name:
            (folder / path).write_text((BUILD / path).read_text())
    with pytest.raises(CheckFailed, match="missing"):
        second.measure(folder, "tt", tmp_path / "run", conditions())
