# Drawn resonator with its rppd lines in ngspice

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tcl_data import tcl_dict, tcl_words

ROOT = Path(__file__).resolve().parents[1]
CHIP = "mems_mic_20k"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
NGSPICE_TIMEOUT_S = 300
OPAMP_GAIN = 1e12

# Corner name: resistor and capacitor sections of the kit, temperature in C
CORNERS = {
    "tt": ("res_typ", "cap_typ", 27),
    "ff_hot": ("res_bcs", "cap_bcs", 85),
}

# Fine sweep around the predicted pole, and its point count
WINDOW = 0.03
FINE_POINTS = 3001

# Drawn set of the first chip, its predictions, and the set with C1 aimed as
# if R1 and R3 had no body capacitance
DRAW_SCRIPT = r"""
lappend auto_path [file join $home ammos]
package require ammos
set spec [::ammos::spec::read [file join $home tests cases ntf earlier.spec]]
set result [::ammos::loopfilter::run $spec]
set components [dict get $result components]
set table [::ammos::passives::read]
set drawn [::ammos::passives::draw $components $table]
puts [list drawn $drawn]
puts [list f0 [dict get $result predictions f0]]
foreach corner $::ammos::passives::corner_names {
    puts [list resonance_$corner [::ammos::passives::resonance \
        [::ammos::passives::stage_values $drawn $table $corner]]]
}
set bare $drawn
foreach name {R1 R3} {
    dict set bare $name body 0.0
}
set uncorrected $drawn
dict set uncorrected C1 [lindex [::ammos::passives::draw_resonator_caps $table $components $bare] 0]
puts [list uncorrected $uncorrected]
puts [list resonance_uncorrected [::ammos::passives::resonance \
    [::ammos::passives::stage_values $uncorrected]]]
"""


class MeasurementFailed(Exception):
    pass


def first_chip():
    if not hasattr(first_chip, "data"):
        print("drawing the first chip in Tcl")
        script = f"set home {{{ROOT}}}\n{DRAW_SCRIPT}"
        # Raise something other than AssertionError, so a failed draw never
        # counts as one of the listed misses below
        result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasurementFailed(f"the Tcl draw failed: {result.stderr.strip()}")
        data = {}
        for line in result.stdout.splitlines():
            words = tcl_words(line)
            if len(words) != 2:
                raise MeasurementFailed(f"cannot read the Tcl output line {line!r}")
            data[words[0]] = words[1]
        first_chip.data = data
    return first_chip.data


def drawn_parts(text):
    parts = tcl_dict(text, "drawn set")
    return {name: tcl_dict(value, f"drawn {name}") for name, value in parts.items()}


def resonance(name):
    found = tcl_dict(first_chip()[f"resonance_{name}"], "resonance")
    return float(found["frequency"]), float(found["q"])


# Deck

def capacitors(name, part, plus, minus):
    lines = []
    for index in range(int(part["count"])):
        lines.append(f"x{name}_{index} {plus} {minus} cap_cmim w={part['width']} l={part['length']}")
    if "trim" in part:
        trim = tcl_dict(part["trim"], f"{name} trim")
        lines.append(f"x{name}_trim {plus} {minus} cap_cmim w={trim['width']} l={trim['length']}")
    return lines


def resistor(name, part, start, end):
    count = int(part["count"])
    nodes = [start] + [f"{name}_{index}" for index in range(1, count)] + [end]
    return [f"x{name}_{index} {nodes[index]} {nodes[index + 1]} 0 {part['device']} "
            f"w={part['width']} l={part['length']} m=1 b=0" for index in range(count)]


def deck(parts, corner, predicted):
    """One half of the stage: OA1 and the other half's output as ideal sources."""
    res, cap, temp = CORNERS[corner]
    low = predicted * (1.0 - WINDOW)
    high = predicted * (1.0 + WINDOW)
    lines = [
        f"drawn resonator half of {CHIP} at {corner}",
        f".lib {MODELS / 'cornerRES.lib'} {res}",
        f".lib {MODELS / 'cornerCAP.lib'} {cap}",
        f".temp {temp}",
        "vin in 0 dc 0 ac 1",
        f"rin in x {float(parts['Ri']['value'])!r}",
        f"eamp out 0 0 x {OPAMP_GAIN!r}",
        "eother other 0 0 out 1",
    ]
    lines += resistor("r1", parts["R1"], "out", "x")
    lines += capacitors("c1", parts["C1"], "out", "x")
    lines += resistor("r3", parts["R3"], "other", "m")
    lines += capacitors("c2", parts["C2"], "m", "x")
    lines += [
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        f"ac dec 20 10 {low!r}",
        "let response = v(out)",
        "wrdata coarse.dat response",
        f"ac lin {FINE_POINTS} {low!r} {high!r}",
        "let response = v(out)",
        "wrdata fine.dat response",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_ngspice(folder, text):
    executable = shutil.which("ngspice")
    if executable is None:
        raise MeasurementFailed("ngspice is not on the PATH")
    if not SPICEINIT.is_file():
        raise MeasurementFailed(f"cannot read {SPICEINIT}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run([executable, "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    complaints = [line.strip() for line in log.splitlines()
                  if "error" in line.lower() or "warning" in line.lower()]
    if result.returncode != 0 or complaints:
        raise MeasurementFailed(f"ngspice failed in {folder}: {complaints or result.returncode}")
    return [read_response(folder / name) for name in ("coarse.dat", "fine.dat")]


def read_response(path):
    if not path.is_file():
        raise MeasurementFailed(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementFailed(f"{path}:{number}: cannot read {line.strip()!r}")
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise MeasurementFailed(f"{path}:{number}: expected three finite columns: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasurementFailed(f"{path} holds no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# Measurement

def crossing(coarse, fine):
    """Frequency where the phase relative to the lowest frequency first reaches
    -90 or +90 degrees, and the Q from the phase slope there, Q = -(f/2) dphi/df.
    The crossing must fall in the fine sweep."""
    # Drop coarse points past the fine start, since a decade sweep can overshoot its stop
    keep = coarse[0] < fine[0][0]
    frequencies = np.concatenate([coarse[0][keep], fine[0]])
    response = np.concatenate([coarse[1][keep], fine[1]])
    if np.any(np.diff(frequencies) < 0):
        raise MeasurementFailed("the sweeps do not follow each other")
    phase = np.unwrap(np.angle(response / response[0]))
    beyond = np.nonzero(np.abs(phase) >= 0.5 * math.pi)[0]
    if len(beyond) == 0:
        raise MeasurementFailed("the phase reaches neither -90 nor +90 degrees")
    index = int(beyond[0])
    if index <= int(np.count_nonzero(keep)):
        raise MeasurementFailed(f"the phase crosses 90 degrees at {frequencies[index]:.1f} Hz, "
                                "outside the fine sweep")
    target = math.copysign(0.5 * math.pi, phase[index])
    below, above = phase[index - 1], phase[index]
    weight = (target - below) / (above - below)
    frequency = frequencies[index - 1] + weight * (frequencies[index] - frequencies[index - 1])
    slope = (above - below) / (frequencies[index] - frequencies[index - 1])
    return float(frequency), float(-0.5 * frequency * slope)


def measure(tmp_path, parts, corner, predicted):
    print(f"ngspice .ac of the drawn half at {corner}, "
          f"{parts['R1']['count']} R1 and {parts['R3']['count']} R3 segments")
    coarse, fine = run_ngspice(tmp_path / corner, deck(parts, corner, predicted))
    frequency, q = crossing(coarse, fine)
    print(f"{corner}: 90 degree crossing {frequency:.2f} Hz against {predicted:.2f} Hz "
          f"({100.0 * (frequency / predicted - 1.0):+.3f} %), Q {q:.1f}")
    return frequency, q


# Cases on the drawn first chip

@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    predicted, q = resonance("tt")
    print(f"Tcl: pole {predicted:.2f} Hz, passive Q {q:.1f} at tt")
    return measure(tmp_path_factory.mktemp("body_line"),
                   drawn_parts(first_chip()["drawn"]), "tt", predicted)


def test_tt_pole_matches_lines(tt):
    frequency, _ = tt
    predicted, _ = resonance("tt")
    assert abs(frequency / predicted - 1.0) < 0.005


def test_tt_q_positive_above_100(tt):
    _, q = tt
    assert q > 100


# Hold 1/Q, which the loss sets, rather than Q
def test_tt_q_matches_lines(tt):
    _, q = tt
    _, predicted = resonance("tt")
    assert abs(predicted / q - 1.0) < 0.05


# The line's conductance at f0 is below 1/R1 by about (w R Cb)^2/45, which R1's
# aim makes up, so the drawn pole lands on the loop filter's f0
def test_tt_pole_matches_loop_filter(tt):
    frequency, _ = tt
    f0 = float(first_chip()["f0"])
    print(f"loop filter f0 {f0:.2f} Hz, drawn {frequency:.2f} Hz "
          f"({100.0 * (frequency / f0 - 1.0):+.3f} %)")
    assert abs(frequency / f0 - 1.0) < 0.005


@pytest.fixture(scope="module")
def ff_hot(tmp_path_factory):
    predicted, q = resonance("ff_hot")
    print(f"Tcl: pole {predicted:.2f} Hz, passive Q {q:.1f} at ff_hot")
    return measure(tmp_path_factory.mktemp("body_line"),
                   drawn_parts(first_chip()["drawn"]), "ff_hot", predicted)


def test_ff_hot_pole_matches_lines(ff_hot):
    frequency, _ = ff_hot
    predicted, _ = resonance("ff_hot")
    assert abs(frequency / predicted - 1.0) < 0.005


def test_ff_hot_q_matches_lines(ff_hot):
    _, q = ff_hot
    _, predicted = resonance("ff_hot")
    assert abs(predicted / q - 1.0) < 0.05


# C1 cancels a body capacitance that the kit holds at every corner with a MIM
# capacitor that moves by -10 % at ff, which leaves the passive Q near -39.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="ammos:miss:passive_q_corners")
def test_ff_hot_q_positive_above_100(ff_hot):
    _, q = ff_hot
    assert q > 100


# At a Q near -4 the phase crossing lies well away from the pole's natural
# frequency, so only the sign of Q is held.
def test_uncorrected_q_negative(tmp_path):
    predicted, q = resonance("uncorrected")
    print(f"Tcl: pole {predicted:.2f} Hz, passive Q {q:.2f} with C1 aimed without the lines")
    _, measured = measure(tmp_path, drawn_parts(first_chip()["uncorrected"]), "tt", predicted)
    assert measured < 0


# Passive Q with the lines at every corner, from the Tcl pole alone
@pytest.mark.parametrize("corner", [
    "tt", "sf", "fs",
    *[pytest.param(corner, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                   reason="ammos:miss:passive_q_corners"))
      for corner in ("ss_cold", "ss_hot", "ff_cold", "ff_hot")],
])
def test_corner_q_positive_above_100(corner):
    frequency, q = resonance(corner)
    print(f"{corner}: pole {frequency:.1f} Hz, passive Q {q:.1f} with the lines")
    assert q > 100


# Cases on the measurement itself

def resonator(frequencies, f0, q, gain=-200.0):
    ratio = np.asarray(frequencies) / f0
    return gain / (1.0 - ratio ** 2 + 1j * ratio / q)


def sweeps(f0, q, center=None):
    center = center or f0
    coarse = np.geomspace(10.0, center * (1.0 - WINDOW), 60)
    fine = np.linspace(center * (1.0 - WINDOW), center * (1.0 + WINDOW), FINE_POINTS)
    return (coarse, resonator(coarse, f0, q)), (fine, resonator(fine, f0, q))


@pytest.mark.parametrize("q", [1000.0, 150.0, -40.0, -4.0])
def test_measurement_of_known_resonators(q):
    frequency, measured = crossing(*sweeps(15000.0, q))
    print(f"Q {q:g}: measured {frequency:.3f} Hz, Q {measured:.2f}")
    assert abs(frequency / 15000.0 - 1.0) < 1e-4
    assert abs(measured / q - 1.0) < 1e-3


def test_measurement_outside_fine_sweep_fails():
    with pytest.raises(MeasurementFailed, match="outside the fine sweep"):
        crossing(*sweeps(15000.0, 500.0, center=20000.0))


def test_measurement_without_crossing_fails():
    coarse = np.geomspace(10.0, 1000.0, 30)
    fine = np.linspace(1000.0, 1100.0, 11)
    with pytest.raises(MeasurementFailed, match="neither"):
        crossing((coarse, resonator(coarse, 15000.0, 100.0)), (fine, resonator(fine, 15000.0, 100.0)))


@pytest.mark.parametrize("text, phrase", [
    ("", "holds no data"),
    ("1.0e3 2.0\n", "three finite columns"),
    ("1.0e3 2.0 nan\n", "three finite columns"),
    ("1.0e3 2.0 3.0x\n", "cannot read"),
])
def test_garbled_response_fails(tmp_path, text, phrase):
    path = tmp_path / "fine.dat"
    path.write_text(text)
    with pytest.raises(MeasurementFailed, match=phrase):
        read_response(path)


def test_missing_response_fails(tmp_path):
    with pytest.raises(MeasurementFailed, match="missing"):
        read_response(tmp_path / "fine.dat")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementFailed, match="ngspice is not on the PATH"):
        run_ngspice(tmp_path / "run", "* empty\n.end\n")
