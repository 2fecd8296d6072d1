# Resonator loop figures in scipy

import math
import os
import subprocess
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, optimize, signal
from scipy.linalg import expm

from tcl_data import read_data, tcl_dict, tcl_words

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("AMMOS_BUILD") or ROOT / "build") / "mems_mic_20k"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs")
LEVELS = 15
MODEL_KEYS = ("a0", "gbw", "p2", "p3", "zero", "cin")

POLE_LIMIT = 0.002
MARGIN_LIMIT_DB = 0.1
FREQUENCY_LIMIT_PCT = 0.5
SIMULATION_LIMIT_DB = 1.5

SAMPLES = 2 ** 15
LONG_SAMPLES = 2 ** 17
INPUT_DBFS = -6.0
INPUT_HZ = 1e3

PENDING = ROOT / "signoff" / "pending"
MISS = "ammos:miss:"


def listed_miss(name, path=PENDING):
    """A strict xfail mark when signoff/pending lists the case as a miss, else no mark."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    names = {line.split()[0] for line in path.read_text().splitlines() if line.strip()}
    if MISS + name in names:
        return [pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISS + name)]
    return []


def miss_mark(name):
    def apply(function):
        for mark in listed_miss(name):
            function = mark(function)
        return function
    return apply


def entry(data, key, what):
    if key not in data:
        raise ValueError(f"{what} has no {key}")
    return data[key]


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{what} = {text!r} is not a number") from None


def numbers(data, keys, what):
    return [number(entry(data, key, what), f"{what} {key}") for key in keys]


# Build folder

class Chip:
    def __init__(self, folder):
        print(f"reading spec.tcl, loopfilter.tcl, sizing.tcl and predict.tcl in {folder}")
        self.spec = read_data(folder / "spec.tcl")
        self.loopfilter = read_data(folder / "loopfilter.tcl")
        self.sizing = read_data(folder / "sizing.tcl")
        self.prediction = read_data(folder / "predict.tcl")
        if "sizes" not in self.sizing:
            raise ValueError(f"{folder}/sizing.tcl has no sizes")

        # Loop filter
        loopfilter = self.loopfilter
        self.ts, self.delay, self.scale = numbers(loopfilter, ("ts", "delay", "scale"), "loopfilter")
        self.components = dict(zip(("Ri", "R1", "R3", "C1", "C2"), numbers(
            tcl_dict(entry(loopfilter, "components", "loopfilter"), "components"),
            ("Ri", "R1", "R3", "C1", "C2"), "components")))
        (self.b,) = numbers(tcl_dict(entry(loopfilter, "stages", "loopfilter"), "stages"), ("b",), "stages")
        (self.a0c,) = numbers(tcl_dict(entry(loopfilter, "compensated", "loopfilter"), "compensated"),
                              ("a0c",), "compensated")
        corners = tcl_dict(entry(loopfilter, "corners", "loopfilter"), "corners")
        self.ratios = {}
        for corner in CORNERS:
            ratios = tcl_dict(entry(corners, corner, "loopfilter corners"), f"corner {corner}")
            self.ratios[corner] = tuple(numbers(ratios, ("resistor", "capacitor"), f"corner {corner}"))

        # Spec
        self.full_scale = number(entry(self.spec, "full_scale", "spec"), "full_scale")
        band = tcl_words(entry(self.spec, "band", "spec"))
        if len(band) != 2:
            raise ValueError(f"spec band {band!r} is not two frequencies")
        self.band = tuple(number(value, "band") for value in band)

        # Prediction
        noise = tcl_dict(entry(self.prediction, "noise", "predict.tcl"), "noise")
        (self.thermal,) = numbers(noise, ("total",), "predict.tcl noise")
        figures = tcl_dict(entry(self.prediction, "corners", "predict.tcl"), "predict.tcl corners")
        self.figures = {}
        for corner in CORNERS:
            values = tcl_dict(entry(figures, corner, "predict.tcl corners"), f"predict.tcl {corner}")
            self.figures[corner] = dict(zip(
                ("pole_frequency", "largest_pole", "margin_db", "quantization_noise"),
                numbers(values, ("pole_frequency", "largest_pole", "margin_db", "quantization_noise"),
                        f"predict.tcl {corner}")))


# OA1's model is an input here, so Ammos itself gives it, and so does the
# ideal-OA1 noise that the time-domain run is held to. The script is wrapped in
# catch because tclsh reading stdin reports an error and goes on with the next
# command.
AMMOS_SCRIPT = r"""
if {[catch {
    lappend auto_path [file join $::env(AMMOS_HOME) ammos]
    package require ammos
    set folder $::env(AMMOS_CHIP)
    set spec [::ammos::build::read_data [file join $folder spec.tcl]]
    set loopfilter [::ammos::build::read_data [file join $folder loopfilter.tcl]]
    set sizing [::ammos::build::read_data [file join $folder sizing.tcl]]
    set tables [::ammos::gmid::read]
    foreach corner $::env(AMMOS_CORNERS) {
        set model [::ammos::ota::model [dict get $sizing sizes] $loopfilter $tables $corner]
        set line {}
        foreach key $::env(AMMOS_KEYS) {
            if {[dict exists $model $key]} {
                lappend line $key [dict get $model $key]
            }
        }
        puts [list $corner $line]
    }
    set ideal [::ammos::resonator::quantization $spec $loopfilter {a0 1e9 gbw 1e18 cin 0} tt 1.0]
    puts [list ideal_noise [dict get $ideal noise]]
}]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0
"""


def ammos_inputs(folder):
    """Run Ammos for OA1's model at every corner and the ideal-OA1 noise at tt."""
    environment = dict(os.environ, AMMOS_HOME=str(ROOT), AMMOS_CHIP=str(folder),
                       AMMOS_CORNERS=" ".join(CORNERS), AMMOS_KEYS=" ".join(MODEL_KEYS))
    print(f"running tclsh for OA1's model at {len(CORNERS)} corners")
    run = subprocess.run(["tclsh"], input=AMMOS_SCRIPT, capture_output=True, text=True,
                         env=environment, cwd=ROOT)
    if run.returncode:
        raise RuntimeError(f"tclsh failed ({run.returncode}): {run.stderr.strip()}")
    lines = {}
    for line in run.stdout.splitlines():
        words = tcl_words(line)
        if len(words) != 2:
            raise ValueError(f"cannot read tclsh line {line!r}")
        lines[words[0]] = words[1]
    models = {}
    for corner in CORNERS:
        values = tcl_dict(entry(lines, corner, "tclsh output"), f"OA1 model at {corner}")
        models[corner] = {key: number(value, f"OA1 {key} at {corner}") for key, value in values.items()}
        for key in ("a0", "gbw", "cin"):
            entry(models[corner], key, f"OA1 model at {corner}")
    ideal_noise = number(entry(lines, "ideal_noise", "tclsh output"), "ideal_noise")
    return models, ideal_noise


@lru_cache(maxsize=None)
def chip():
    return Chip(BUILD)


@lru_cache(maxsize=None)
def inputs():
    return ammos_inputs(BUILD)


# Stage from its nodal equations
#
# Time is in units of Ts. The differential half circuit has input e at Ri,
# virtual ground x, output y, C1 voltage y - x and the R3-C2 branch from the
# opposite output -y. States are OA1's own, the C1 voltage and the C2 voltage.

def opamp_states(model, ts):
    """OA1's differential gain as state space; y = -A x. The model already holds the chip's load."""
    dominant = 2.0 * math.pi * model["gbw"] / model["a0"]
    dc = model["a0"]
    poles = [-dominant * ts]
    for key in ("p2", "p3"):
        if key in model:
            poles.append(-2.0 * math.pi * model[key] * ts)
    zeros = []
    if "zero" in model:
        zeros.append(-2.0 * math.pi * model["zero"] * ts)
    if len(zeros) >= len(poles):
        raise ValueError("OA1's model must have more poles than zeros")
    gain = dc * np.prod(-np.array(poles)) / np.prod(-np.array(zeros))
    a, b, c, _ = signal.zpk2ss(zeros, poles, gain)
    return np.real(a), np.real(b[:, 0]), np.real(c[0])


def stage(data, corner, model):
    """K times the stage's transfer as (A, B, C); model None is an ideal OA1 and corner None the exact values."""
    resistor, capacitor = (1.0, 1.0) if corner is None else data.ratios[corner]
    parts = data.components
    gi = 1.0 / (parts["Ri"] * resistor)
    g1 = 1.0 / (parts["R1"] * resistor)
    g3 = 1.0 / (parts["R3"] * resistor)
    c1 = parts["C1"] * capacitor / data.ts
    c2 = parts["C2"] * capacitor / data.ts

    # Ideal OA1 holds x at 0
    if model is None:
        left = np.array([[c1, c2], [0.0, c2]])
        right = np.array([[-g1, 0.0], [-g3, -g3]])
        drive = np.array([-gi, 0.0])
        a = np.linalg.solve(left, right)
        return a, np.linalg.solve(left, drive), np.array([-data.scale, 0.0])

    # Set up left q' = right q + drive e, with x = y - vC1
    amp_a, amp_b, amp_c = opamp_states(model, data.ts)
    n = len(amp_a)
    ci = model["cin"] / data.ts
    left = np.zeros((n + 2, n + 2))
    right = np.zeros((n + 2, n + 2))
    drive = np.zeros(n + 2)

    # OA1 driven by -x
    left[:n, :n] = np.eye(n)
    right[:n, :n] = amp_a - np.outer(amp_b, amp_c)
    right[:n, n] = amp_b

    # Currents into x
    left[n, :n] = -ci * amp_c
    left[n, n] = c1 + ci
    left[n, n + 1] = c2
    right[n, :n] = gi * amp_c
    right[n, n] = -(gi + g1)
    drive[n] = -gi

    # R3 and C2 from -y
    left[n + 1, n + 1] = c2
    right[n + 1, :n] = -2.0 * g3 * amp_c
    right[n + 1, n] = g3
    right[n + 1, n + 1] = -g3

    output = np.zeros(n + 2)
    output[:n] = -data.scale * amp_c
    return np.linalg.solve(left, right), np.linalg.solve(left, drive), output


def response(states, omega):
    a, b, c = states
    return np.array([c @ np.linalg.solve(1j * w * np.eye(len(a)) - a, b) for w in np.atleast_1d(omega)])


def pole_frequency(data, corner, model):
    """First frequency at which the stage's phase, relative to DC, reaches -90 degrees."""
    states = stage(data, corner, model)
    dc = response(states, 0.0)[0]
    if not dc.real > 0 or abs(dc.imag) > 1e-9 * abs(dc):
        raise ValueError(f"the stage's DC gain {dc} is not positive")
    f0 = 1.0 / (2.0 * math.pi * math.sqrt(data.components["R1"] * data.components["R3"]
                                          * data.components["C1"] * data.components["C2"]))
    omega = 2.0 * math.pi * f0 * data.ts * np.logspace(-2, 1, 3001)
    phase = np.unwrap(np.angle(response(states, omega)))
    below = np.nonzero(phase <= -0.5 * math.pi)[0]
    if not len(below) or below[0] == 0:
        raise ValueError(f"no -90 degree crossing between {f0 / 100:.4g} and {f0 * 10:.4g} Hz")
    k = below[0]

    # Refine between the two grid points
    def distance(w):
        return phase[k - 1] + np.angle(response(states, w)[0] / response(states, omega[k - 1])[0]) + 0.5 * math.pi
    crossing = optimize.brentq(distance, omega[k - 1], omega[k], xtol=1e-14, rtol=1e-13)
    return crossing / (2.0 * math.pi * data.ts)


# Modulator loop
#
# The stage feeds the integrator/adder (u + b)/u, with b scaled by the corner's
# RC product, and the quantizer input adds a0c times the DAC. The NRZ DAC is
# delayed by the loop delay, so a DAC value covers the last 1 - delay of its
# own period and the first delay of the next.

class Loop:
    def __init__(self, data, corner, model):
        a, b, c = stage(data, corner, model)
        resistor, capacitor = (1.0, 1.0) if corner is None else data.ratios[corner]
        n = len(a)
        self.a = np.zeros((n + 1, n + 1))
        self.a[:n, :n] = a
        self.a[n, :n] = c
        self.b = np.append(b, 0.0)
        self.c = np.append(c, data.b / (resistor * capacitor))
        self.a0c = data.a0c
        self.size = n + 1

        # Discretise with the held input
        self.transition = expm(self.a)
        self.whole = self.held(1.0)
        self.late = self.held(1.0 - data.delay)
        self.early = self.whole - self.late

    def held(self, t):
        augmented = np.zeros((self.size + 1, self.size + 1))
        augmented[:self.size, :self.size] = self.a * t
        augmented[:self.size, self.size] = self.b * t
        return expm(augmented)[:self.size, self.size]

    def closed(self):
        """Closed loop on the states and the previous DAC value, with unit quantizer gain."""
        n = self.size
        matrix = np.zeros((n + 1, n + 1))
        matrix[:n, :n] = self.transition - np.outer(self.late, self.c)
        matrix[:n, n] = self.late * self.a0c - self.early
        matrix[n, :n] = self.c
        matrix[n, n] = -self.a0c
        return matrix

    def largest_pole(self):
        return float(np.max(np.abs(np.linalg.eigvals(self.closed()))))

    def ntf_power(self, omega):
        z = np.exp(1j * omega)
        gain = self.c @ np.linalg.solve(z * np.eye(self.size) - self.transition,
                                        self.late + self.early / z) + self.a0c / z
        return abs(1.0 / (1.0 + gain)) ** 2


def quantization_noise(data, loop, full_scale=None):
    """In-band quantization noise referred to the input, white over 0 to fs/2."""
    full_scale = data.full_scale if full_scale is None else full_scale
    low, high = (2.0 * math.pi * f * data.ts for f in data.band)
    value, error = integrate.quad(loop.ntf_power, low, high, limit=500, epsabs=0.0, epsrel=1e-9)
    if not error <= 1e-6 * value:
        raise ValueError(f"the NTF integral did not converge ({value:.4g} +- {error:.2g})")
    step = 2.0 * math.sqrt(2.0) * full_scale / (LEVELS - 1)
    return math.sqrt(step ** 2 / 12.0 * value / math.pi)


def margin(data, corner, model, full_scale=None):
    loop = Loop(data, corner, model)
    largest = loop.largest_pole()
    if largest >= 1.0:
        return largest, math.inf, -math.inf
    noise = quantization_noise(data, loop, full_scale)
    return largest, noise, 20.0 * math.log10(data.thermal / noise)


# Agreement rules

def poles_agree(mine, theirs):
    return abs(mine - theirs) <= POLE_LIMIT and (mine < 1.0) == (theirs < 1.0)


def margins_agree(mine, theirs):
    """An unstable loop has a margin of -Inf, which must be -Inf in both."""
    if math.isnan(mine) or math.isnan(theirs) or mine == math.inf or theirs == math.inf:
        return False
    if mine == -math.inf or theirs == -math.inf:
        return mine == theirs
    return abs(mine - theirs) <= MARGIN_LIMIT_DB


def frequencies_agree(mine, theirs):
    return theirs > 0 and abs(mine / theirs - 1.0) * 100.0 <= FREQUENCY_LIMIT_PCT


# Corner figures

@pytest.mark.parametrize("corner", CORNERS)
def test_largest_pole(corner):
    data = chip()
    models, _ = inputs()
    mine = Loop(data, corner, models[corner]).largest_pole()
    theirs = data.figures[corner]["largest_pole"]
    print(f"{corner}: largest closed-loop pole scipy {mine:.5f}, Ammos {theirs:.5f}, "
          f"difference {mine - theirs:+.5f} (limit {POLE_LIMIT})")
    assert poles_agree(mine, theirs)


@pytest.mark.parametrize("corner", CORNERS)
def test_margin(corner):
    data = chip()
    models, _ = inputs()
    _, noise, mine = margin(data, corner, models[corner])
    theirs = data.figures[corner]["margin_db"]
    print(f"{corner}: quantization noise scipy {noise * 1e6:.4f} uV, "
          f"Ammos {data.figures[corner]['quantization_noise'] * 1e6:.4f} uV; "
          f"margin scipy {mine:.3f} dB, Ammos {theirs:.3f} dB (limit {MARGIN_LIMIT_DB} dB)")
    assert margins_agree(mine, theirs)


@pytest.mark.parametrize("corner", CORNERS)
def test_pole_frequency(corner):
    data = chip()
    models, _ = inputs()
    mine = pole_frequency(data, corner, models[corner])
    theirs = data.figures[corner]["pole_frequency"]
    print(f"{corner}: pole frequency scipy {mine:.2f} Hz, Ammos {theirs:.2f} Hz, "
          f"difference {(mine / theirs - 1.0) * 100.0:+.4f} % (limit {FREQUENCY_LIMIT_PCT} %)")
    assert frequencies_agree(mine, theirs)


def test_doubled_full_scale_disagrees():
    data = chip()
    models, _ = inputs()
    _, _, right = margin(data, "tt", models["tt"])
    _, _, wrong = margin(data, "tt", models["tt"], full_scale=2.0 * data.full_scale)
    theirs = data.figures["tt"]["margin_db"]
    print(f"tt: margin with the full scale doubled {wrong:.3f} dB, {right - wrong:.2f} dB below "
          f"the right one; Ammos {theirs:.3f} dB")
    assert abs(right - wrong - 20.0 * math.log10(2.0)) < 0.01
    assert not margins_agree(wrong, theirs)


# Time-domain run of the ideal resonator at typical

def simulate(data, samples=SAMPLES):
    """Run the modulator with a 15-level mid-tread quantizer; returns the DAC codes and the input bin."""
    loop = Loop(data, None, None)
    top = (LEVELS - 1) // 2
    rate = 1.0 / data.ts
    cycles = round(INPUT_HZ / rate * samples)
    if cycles % 2 == 0:
        cycles += 1
    amplitude = top * 10.0 ** (INPUT_DBFS / 20.0)
    drive = amplitude * np.sin(2.0 * math.pi * cycles / samples * np.arange(samples))

    # Hold the input over each period and the DAC across the delayed edge
    transition, whole, late, early = loop.transition, loop.whole, loop.late, loop.early
    row, direct = loop.c, loop.a0c
    state = np.zeros(loop.size)
    previous = 0.0
    codes = np.empty(samples)
    for k in range(samples):
        level = row @ state + direct * (drive[k] - previous)
        code = min(max(round(level), -top), top)
        state = transition @ state + whole * drive[k] - early * previous - late * code
        codes[k] = previous = code
    return codes, cycles


def inband_noise(data, codes, cycles):
    """In-band noise of the codes, in volts, from a Blackman-Harris windowed FFT without the input's bins."""
    samples = len(codes)
    window = signal.windows.blackmanharris(samples, sym=False)
    power = 2.0 * np.abs(np.fft.rfft(codes * window)) ** 2 / (samples * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(samples, data.ts)
    band = (frequency >= data.band[0]) & (frequency <= data.band[1])
    band &= np.abs(np.arange(len(power)) - cycles) > 5
    step = 2.0 * math.sqrt(2.0) * data.full_scale / (LEVELS - 1)
    return math.sqrt(np.sum(power[band])) * step


@miss_mark("time_domain_ideal_tt")
def test_time_domain_ideal_tt():
    time_domain_case(SAMPLES)


def test_time_domain_ideal_tt_long():
    time_domain_case(LONG_SAMPLES)


def time_domain_case(samples):
    data = chip()
    _, theirs = inputs()
    codes, cycles = simulate(data, samples)
    mine = inband_noise(data, codes, cycles)
    _, formula, _ = margin(data, None, None)
    difference = 20.0 * math.log10(mine / theirs)
    print(f"ideal resonator at tt, {len(codes)} samples, input {INPUT_DBFS:g} dBFS at "
          f"{cycles / len(codes) / data.ts:.1f} Hz, codes {codes.min():g} to {codes.max():g}")
    print(f"in-band quantization noise simulated {mine * 1e6:.3f} uV, Ammos {theirs * 1e6:.3f} uV, "
          f"scipy NTF {formula * 1e6:.3f} uV; difference {difference:+.2f} dB (limit {SIMULATION_LIMIT_DB} dB)")
    assert abs(difference) <= SIMULATION_LIMIT_DB


# The rules and the readers themselves

def test_pole_limit_cases():
    assert poles_agree(0.8675, 0.8675 + 0.0019)
    assert poles_agree(0.8675 + 0.0019, 0.8675)
    assert not poles_agree(0.8675, 0.8675 + 0.0021)
    assert not poles_agree(0.8675 + 0.0021, 0.8675)
    assert not poles_agree(0.9995, 1.0005)
    assert not poles_agree(1.0005, 0.9995)
    assert poles_agree(1.109, 1.110)
    assert not poles_agree(float("nan"), 0.8675)
    assert not poles_agree(0.8675, float("nan"))


def test_margin_limit_cases():
    assert margins_agree(11.18, 11.27)
    assert margins_agree(11.27, 11.18)
    assert not margins_agree(11.18, 11.29)
    assert not margins_agree(11.29, 11.18)
    assert margins_agree(-math.inf, -math.inf)
    assert not margins_agree(-math.inf, -1.8)
    assert not margins_agree(-1.8, -math.inf)
    assert not margins_agree(float("nan"), 11.18)
    assert not margins_agree(11.18, float("nan"))
    assert not margins_agree(math.inf, math.inf)


def test_frequency_limit_cases():
    assert frequencies_agree(15165.0 * 1.0049, 15165.0)
    assert frequencies_agree(15165.0 * 0.9951, 15165.0)
    assert not frequencies_agree(15165.0 * 1.0051, 15165.0)
    assert not frequencies_agree(15165.0 * 0.9949, 15165.0)
    assert not frequencies_agree(15165.0, float("nan"))
    assert not frequencies_agree(float("nan"), 15165.0)
    assert not frequencies_agree(15165.0, 0.0)


def test_ideal_stage_is_the_lossless_resonator():
    data = chip()
    parts = data.components
    states = stage(data, None, None)
    for f in (1e3, 15e3, 100e3):
        s = 2j * math.pi * f
        target = data.scale * parts["R1"] / parts["Ri"] * (1 + s * parts["R3"] * parts["C2"]) / (
            1 + s * (parts["R1"] * parts["C1"] + parts["R3"] * parts["C2"] - parts["R1"] * parts["C2"])
            + s ** 2 * parts["R1"] * parts["R3"] * parts["C1"] * parts["C2"])
        found = response(states, 2.0 * math.pi * f * data.ts)[0]
        print(f"ideal stage at {f:g} Hz: {abs(found):.6g} against {abs(target):.6g}")
        assert abs(found / target - 1.0) < 1e-9


def test_large_gain_approaches_the_ideal_stage():
    data = chip()
    fast = {"a0": 1e7, "gbw": 1e13, "cin": 1e-12}
    for f in (1e3, 5e3, 50e3):
        omega = 2.0 * math.pi * f * data.ts
        ratio = response(stage(data, "tt", fast), omega)[0] / response(stage(data, "tt", None), omega)[0]
        print(f"fast OA1 over ideal at {f:g} Hz: {abs(ratio):.6f}")
        assert abs(ratio - 1.0) < 1e-3


def copy_build(tmp_path):
    folder = tmp_path / "mems_mic_20k"
    folder.mkdir()
    for name in ("spec.tcl", "loopfilter.tcl", "sizing.tcl", "predict.tcl"):
        (folder / name).write_text((BUILD / name).read_text())
    return folder


@pytest.mark.parametrize("name", ["spec.tcl", "loopfilter.tcl", "sizing.tcl", "predict.tcl"])
def test_missing_file_fails(tmp_path, name):
    folder = copy_build(tmp_path)
    (folder / name).unlink()
    with pytest.raises(FileNotFoundError):
        Chip(folder)


@pytest.mark.parametrize("name, old, new", [
    ("predict.tcl", "largest_pole 0.", "largest_pole x0."),
    ("predict.tcl", "corners {tt {", "corners {tt {{"),
    ("loopfilter.tcl", "ss_cold {f0", "ss_hot_missing {f0"),
    ("loopfilter.tcl", "delay 0.5", "delay 0.5 Ts"),
    ("spec.tcl", "full_scale 1.0", "full_scale \"1.0\""),
    ("predict.tcl", "noise {Ri", "noises {Ri"),
])
def test_garbled_input_fails(tmp_path, name, old, new):
    folder = copy_build(tmp_path)
    path = folder / name
    text = path.read_text()
    assert old in text, f"{old!r} not in {name}"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        Chip(folder)


def test_ammos_run_without_sizing_fails(tmp_path):
    folder = copy_build(tmp_path)
    (folder / "sizing.tcl").unlink()
    with pytest.raises(RuntimeError):
        ammos_inputs(folder)
