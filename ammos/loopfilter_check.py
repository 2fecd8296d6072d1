#!/usr/bin/env python3
# Loop-filter checks in ngspice

import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy import constants, signal

ROOT = Path(__file__).resolve().parents[1]
TABLE1_FIXTURE = ROOT / "tests" / "fixtures" / "table1.md"
TABLE1_NAME = "table1.md"
TABLE1_DOC = ROOT / "doc" / "reports" / TABLE1_NAME
REFERENCE_TITLE = ("A 106-dB A-Weighted DR Low-Power Continuous-Time "
                   "Sigma-Delta Modulator for MEMS Microphones")

PULSE_LIMIT = 1e-3
AC_LIMIT_PCT = 2.0
NOISE_LIMIT_PCT = 1.0

# The input path Ca1 equals the DAC path Ca2 (a0c1 = a0c2)
CA_LIMIT_PCT = 0.01

SAMPLES = 64
NOISE_TEMPERATURE_C = 27.0
NGSPICE_TIMEOUT_S = 600

# Gain of the ideal opamps. At 1e9 the finite gain alone leaves 1.5e-5 of
# pulse error at sample 64, at 1e12 about 1e-7.
OPAMP_GAIN = 1e12

# DAC pulse edges and the largest time step, as fractions of Ts
EDGE_FRACTION = 1e-6
STEP_FRACTION = 1e-3

# Points per decade of the resonator sweep, and its lowest frequency. The
# sweep starts far below fz so that the DC phase is taken where the zero
# adds nothing measurable.
AC_POINTS_PER_DECADE = 2000
AC_START_HZ = 1e-3
AC_STOP_HZ = 1e7

# The zero frequency is read from the phase at a tenth of the pole frequency
ZERO_PROBE_RATIO = 0.1

COEFFICIENTS = ("a1", "a2", "a3", "g1")
ROOTS = ("larger", "smaller")
RESONATOR_PARTS = ("Ri", "R1", "R3", "C1", "C2")
FILTER_PARTS = RESONATOR_PARTS + ("C4", "Cf", "R4", "Ca2")
TABLE1_PARTS = ("Ri", "R1", "R3", "R4", "C1", "C2", "Cf", "C4")
PREDICTIONS = ("f0", "fz", "gdc")

UNIT_SCALE = {"Ohm": 1.0, "kOhm": 1e3, "MOhm": 1e6, "fF": 1e-15, "pF": 1e-12,
              "nF": 1e-9}


class CheckFailed(Exception):
    pass


def report(message):
    print(f"loopfilter_check: {message}", flush=True)


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


# Tcl data files

def tcl_words(text):
    words = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return words

        if text[position] == "{":
            depth = 0
            start = position
            while position < len(text):
                character = text[position]
                if character == "\\":
                    position += 2
                    continue
                if character == "{":
                    depth += 1
                elif character == "}":
                    depth -= 1
                    if depth == 0:
                        break
                position += 1
            if depth != 0:
                raise ValueError("unbalanced braces")
            words.append(text[start + 1:position])
            position += 1
        elif text[position] == '"':
            end = position + 1
            while end < len(text) and text[end] != '"':
                end += 2 if text[end] == "\\" else 1
            if end >= len(text):
                raise ValueError("unbalanced quotes")
            words.append(text[position + 1:end])
            position = end + 1
        else:
            start = position
            while position < len(text) and not text[position].isspace():
                if text[position] in '{}"':
                    raise ValueError(f"stray {text[position]!r}")
                position += 1
            words.append(text[start:position])
            continue

        if position < len(text) and not text[position].isspace():
            raise ValueError("characters after a closing brace or quote")


def read_data(path):
    path = Path(path)
    if not path.is_file():
        raise CheckFailed(f"{path} is missing")
    data = {}
    with open(path, encoding="utf-8") as stream:
        for number, line in enumerate(stream, 1):
            stripped = line.strip()
            if not stripped or stripped.startswith("#"):
                continue
            try:
                words = tcl_words(stripped)
            except ValueError as error:
                raise CheckFailed(f"{path}:{number}: cannot read line ({error})")
            if len(words) != 2:
                raise CheckFailed(f"{path}:{number}: cannot read line, expected a key "
                                  f"and one value: {stripped}")
            key, value = words
            if key in data:
                raise CheckFailed(f"{path}:{number}: duplicate key {key}")
            data[key] = value
    return data


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CheckFailed(f"{where} is not a number: {text!r}")
    if not math.isfinite(value):
        raise CheckFailed(f"{where} is not finite: {text!r}")
    return value


def number(data, key, path):
    if key not in data:
        raise CheckFailed(f"{path} has no entry {key}")
    return to_number(data[key], f"{path}: {key}")


def table(data, key, names, path):
    if key not in data:
        raise CheckFailed(f"{path} has no entry {key}")
    try:
        words = tcl_words(data[key])
    except ValueError as error:
        raise CheckFailed(f"{path}: {key} is garbled ({error})")
    if len(words) % 2:
        raise CheckFailed(f"{path}: {key} does not hold name and value pairs")
    pairs = dict(zip(words[::2], words[1::2]))
    missing = [name for name in names if name not in pairs]
    if missing:
        raise CheckFailed(f"{path}: {key} has no {' '.join(missing)}")
    return {name: to_number(pairs[name], f"{path}: {key} {name}") for name in names}


def positive(values, what):
    for name, value in values.items():
        if value <= 0.0:
            raise CheckFailed(f"{what} {name} must be above 0: {value}")
    return values


def nearly_equal(a, b, tolerance=1e-9):
    return abs(a - b) <= tolerance * max(abs(a), abs(b))


class Build:
    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise CheckFailed(f"build folder {self.folder} is missing")
        self.loopfilter_path = self.folder / "loopfilter.tcl"
        self.spec_path = self.folder / "spec.tcl"
        self.loopfilter = read_data(self.loopfilter_path)
        self._spec = None

    @property
    def spec(self):
        if self._spec is None:
            self._spec = read_data(self.spec_path)
        return self._spec

    def components(self, names):
        values = table(self.loopfilter, "components", names, self.loopfilter_path)
        return positive(values, "component")

    def predictions(self):
        values = table(self.loopfilter, "predictions", PREDICTIONS, self.loopfilter_path)
        return positive(values, "prediction")

    def band(self):
        key = "band"
        if key not in self.spec:
            raise CheckFailed(f"{self.spec_path} has no entry {key}")
        try:
            words = tcl_words(self.spec[key])
        except ValueError as error:
            raise CheckFailed(f"{self.spec_path}: band is garbled ({error})")
        if len(words) != 2:
            raise CheckFailed(f"{self.spec_path}: band must be low and high: {self.spec[key]}")
        low, high = (to_number(word, f"{self.spec_path}: band") for word in words)
        if not 0.0 < low < high:
            raise CheckFailed(f"{self.spec_path}: band must have 0 < low < high: {low} {high}")
        return low, high

    def timing(self):
        # Take Ts, the delay and the coefficients from the spec, and require
        # loopfilter.tcl to carry the same, so a wrong copy there can't pass.
        low, high = self.band()
        osr = number(self.spec, "osr", self.spec_path)
        delay = number(self.spec, "delay", self.spec_path)
        coefficients = table(self.spec, "loopfilter", COEFFICIENTS, self.spec_path)
        if osr <= 0.0:
            raise CheckFailed(f"{self.spec_path}: osr must be above 0: {osr}")
        if not 0.0 <= delay <= 1.0:
            raise CheckFailed(f"{self.spec_path}: delay must be 0 to 1 Ts: {delay}")
        if coefficients["g1"] <= 0.0:
            raise CheckFailed(f"{self.spec_path}: g1 must be above 0: {coefficients['g1']}")
        ts = 1.0 / (2.0 * high * osr)

        path = self.loopfilter_path
        stated = {"ts": number(self.loopfilter, "ts", path),
                  "delay": number(self.loopfilter, "delay", path)}
        stated.update(table(self.loopfilter, "coefficients", COEFFICIENTS, path))
        expected = {"ts": ts, "delay": delay, **coefficients}
        for name, value in expected.items():
            if not nearly_equal(stated[name], value):
                raise CheckFailed(f"{path}: {name} {stated[name]:.9g} disagrees with "
                                  f"the spec ({value:.9g})")
        return ts, delay, coefficients

    def split(self):
        if "split" not in self.spec:
            raise CheckFailed(f"{self.spec_path} has no entry split")
        root = self.spec["split"]
        if root not in ROOTS:
            raise CheckFailed(f"{self.spec_path}: split must be {' or '.join(ROOTS)}: {root!r}")
        return root


# Drawn values

def drawn_components(build, names):
    """Drawn totals from the drawn entry, less any line share, or None when there is none."""
    path = build.loopfilter_path
    if "drawn" not in build.loopfilter:
        return None
    try:
        words = tcl_words(build.loopfilter["drawn"])
    except ValueError as error:
        raise CheckFailed(f"{path}: drawn is garbled ({error})")
    if len(words) % 2:
        raise CheckFailed(f"{path}: drawn does not hold name and value pairs")
    parts = dict(zip(words[::2], words[1::2]))

    values = {}
    for name in names:
        if name not in parts:
            raise CheckFailed(f"{path}: drawn has no {name}")
        try:
            fields = tcl_words(parts[name])
        except ValueError as error:
            raise CheckFailed(f"{path}: drawn {name} is garbled ({error})")
        if len(fields) % 2:
            raise CheckFailed(f"{path}: drawn {name} does not hold name and value pairs")
        fields = dict(zip(fields[::2], fields[1::2]))
        if "value" not in fields:
            raise CheckFailed(f"{path}: drawn {name} has no value")
        values[name] = to_number(fields["value"], f"{path}: drawn {name} value")
        # The deck draws R1 as one lumped resistor, so C1 loses the share that
        # stands for R1's segmented line
        if "line" in fields:
            values[name] -= to_number(fields["line"], f"{path}: drawn {name} line")
    return positive(values, "drawn component")


# ngspice

def ngspice_path():
    path = shutil.which("ngspice")
    if path is None:
        raise CheckFailed("ngspice is not on PATH")
    return path


def run_ngspice(folder, name, deck, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck, encoding="utf-8")

    executable = ngspice_path()
    report(f"running ngspice on {deck_path}")
    start = time.monotonic()

    # Skip every .spiceinit, because the decks use no kit models and a user's
    # own settings must not change the result.
    try:
        result = subprocess.run([executable, "-b", "-n", deck_path.name], cwd=folder,
                                capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckFailed(f"ngspice on {deck_path} did not finish in {NGSPICE_TIMEOUT_S} s")
    except OSError as error:
        raise CheckFailed(f"cannot run ngspice: {error}")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log, encoding="utf-8")
    report(f"ngspice finished in {time.monotonic() - start:.2f} s")

    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else "no message"
        raise CheckFailed(f"ngspice failed on {deck_path} (exit {result.returncode}): "
                          f"{first}; see {folder / (name + '.log')}")
    for output in outputs:
        if not (folder / output).is_file():
            raise CheckFailed(f"ngspice wrote no {folder / output}")
    return log


def read_columns(path, columns):
    rows = []
    with open(path, encoding="utf-8") as stream:
        for number, line in enumerate(stream, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != columns:
                raise CheckFailed(f"{path}:{number}: cannot parse ngspice output, "
                                  f"expected {columns} columns: {line.strip()}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise CheckFailed(f"{path}:{number}: cannot parse ngspice output: "
                                  f"{line.strip()}")
            if not all(math.isfinite(value) for value in row):
                raise CheckFailed(f"{path}:{number}: ngspice output is not finite: "
                                  f"{line.strip()}")
            rows.append(row)
    if not rows:
        raise CheckFailed(f"{path} holds no data")
    return np.array(rows)


def control(*lines):
    body = "\n".join(("set num_threads=1", "set numdgt=15") + lines)
    return f".control\n{body}\n.endc\n.end\n"


# Circuits

def resonator(parts, inputs, outputs):
    """Differential resonator on an ideal opamp, inverting by (R1/Ri)."""
    inp, inn = inputs
    outp, outn = outputs
    value = {name: repr(parts[name]) for name in RESONATOR_PARTS}
    return f"""\
* resonator
rip {inp} xp {value['Ri']}
rin {inn} xn {value['Ri']}
r1p {outp} xp {value['R1']}
c1p {outp} xp {value['C1']}
r1n {outn} xn {value['R1']}
c1n {outn} xn {value['C1']}
r3p {outp} mp {value['R3']}
c2p mp xn {value['C2']}
r3n {outn} mn {value['R3']}
c2n mn xp {value['C2']}
e1p {outp} 0 xn xp {OPAMP_GAIN / 2!r}
e1n {outn} 0 xp xn {OPAMP_GAIN / 2!r}
"""


def filter_deck(parts, ts, delay):
    edge = EDGE_FRACTION * ts
    rise = ts * (1.0 + delay)
    fall = rise + ts

    def drive(level):
        points = [0.0, 0.0, rise - edge, 0.0, rise, level,
                  fall - edge, level, fall, 0.0]
        return " ".join(repr(point) for point in points)

    value = {name: repr(parts[name]) for name in FILTER_PARTS}
    stop = (SAMPLES + 2) * ts
    return f"""\
pulse response of the compensated loop filter
* DAC pulse of one Ts and unit differential amplitude, starting at (1 + delay) Ts
* so that sample k is taken at (k + 1) Ts. Each edge ends on its nominal time, so a
* sample on an edge (a delay of a whole Ts) sees the new DAC value, as the
* discrete-time model does. Both edges move by the same 1e-6 Ts, so the area stays Ts.
vdp dacp 0 pwl({drive(0.5)})
vdn dacn 0 pwl({drive(-0.5)})

* clock breakpoints put a time point on every sample instant
vclock clock 0 pulse(0 1 0 {ts / 2!r} {ts / 2!r} 0 {ts!r})
rclock clock 0 1k

{resonator(parts, ("dacp", "dacn"), ("rp", "rn"))}
* integrator and adder
r4p rp zp {value['R4']}
cfp rp zp {value['Cf']}
r4n rn zn {value['R4']}
cfn rn zn {value['Cf']}
c4p outp zp {value['C4']}
c4n outn zn {value['C4']}
e2p outp 0 zn zp {OPAMP_GAIN / 2!r}
e2n outn 0 zp zn {OPAMP_GAIN / 2!r}

* The resonator and the integrator both invert, so the DAC reaches the output
* with a positive sign. The direct path Ca2 must add with the same sign, so it
* is cross-connected: the DAC's minus side drives OA2's plus virtual ground.
cap dacn zp {value['Ca2']}
can dacp zn {value['Ca2']}

.options reltol=1e-6 abstol=1e-15 vntol=1e-12 chgtol=1e-20
""" + control(f"tran {ts!r} {stop!r} 0 {STEP_FRACTION * ts!r}",
              "let output = v(outp) - v(outn)",
              "linearize output",
              "wrdata samples.dat output")


def resonator_deck(parts):
    return f"""\
resonator on an ideal opamp
vdp inp 0 dc 0 ac 0.5
vdn inn 0 dc 0 ac -0.5

{resonator(parts, ("inp", "inn"), ("outp", "outn"))}
""" + control(f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ!r} {AC_STOP_HZ!r}",
              "let response = v(outp) - v(outn)",
              "wrdata response.dat response")


def noise_deck(resistance, band):
    low, high = band
    return f"""\
input resistor noise
* Both input resistors in series across the differential output, open circuit
vin inp 0 dc 0 ac 1
rip inp outp {resistance!r}
rin outn 0 {resistance!r}

.options temp={NOISE_TEMPERATURE_C!r} tnom={NOISE_TEMPERATURE_C!r}
""" + control(f"noise v(outp,outn) vin dec 100 {low!r} {high!r}",
              "setplot noise2",
              "let total = onoise_total",
              "wrdata total.dat total")


# Discrete-time target

def zoh_target(coefficients, count=SAMPLES):
    """Samples 1..count of the prototype's response to an undelayed unit NRZ pulse."""
    a1, a2, a3, g1 = (coefficients[name] for name in COEFFICIENTS)
    model = signal.tf2ss([a1, a2, a1 * g1 + a3], [1.0, 0.0, g1, 0.0])
    discrete = signal.cont2discrete(model, 1.0, method="zoh")
    _, (response,) = signal.dimpulse(discrete, n=count + 1)
    return np.asarray(response)[1:, 0]


def simulated_samples(path, ts, count=SAMPLES):
    data = read_columns(path, 2)
    times, values = data[:, 0], data[:, 1]
    samples = []
    for k in range(1, count + 1):
        instant = (k + 1) * ts
        index = int(np.argmin(np.abs(times - instant)))
        if abs(times[index] - instant) > 1e-6 * ts:
            raise CheckFailed(f"{path} has no sample at {instant:.6g} s")
        samples.append(values[index])
    return np.array(samples)


# Comparisons

def largest_difference(measured, target):
    measured = np.asarray(measured, dtype=float)
    target = np.asarray(target, dtype=float)
    if measured.shape != target.shape or measured.size == 0:
        raise CheckFailed(f"sample counts differ: {measured.size} against {target.size}")
    differences = np.abs(measured - target)
    index = int(np.argmax(differences))
    return float(differences[index]), index + 1


def within(value, limit):
    return math.isfinite(value) and abs(value) <= limit


def root_holds(root, resonator_zero, integrator_zero):
    """The larger root puts the resonator's zero at or above the integrator's, the smaller at or below."""
    if root == "larger":
        return resonator_zero >= integrator_zero
    return resonator_zero <= integrator_zero


def percent_error(measured, predicted):
    if predicted == 0.0 or not math.isfinite(predicted):
        raise CheckFailed(f"prediction must be finite and nonzero: {predicted}")
    return 100.0 * (measured / predicted - 1.0)


def relative_phase(frequencies, response):
    """Phase in degrees relative to the lowest frequency, wrapped to (-180, 180]."""
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0.0):
        raise CheckFailed("frequencies must rise")
    if response[0] == 0.0:
        raise CheckFailed("the response is zero at the lowest frequency")
    return np.degrees(np.angle(response / response[0]))


def pole_frequency(frequencies, response):
    """First frequency where the phase, relative to DC, reaches -90 degrees."""
    phase = relative_phase(frequencies, response)
    reached = np.nonzero(phase <= -90.0)[0]
    if reached.size == 0:
        raise CheckFailed("the phase never reaches -90 degrees relative to DC")
    i = int(reached[0])
    fraction = (phase[i - 1] + 90.0) / (phase[i - 1] - phase[i])
    return float(frequencies[i - 1] + fraction * (frequencies[i] - frequencies[i - 1]))


def zero_frequency(frequencies, response, pole):
    """fz from the phase below the pole, where it is atan(f/fz) when lossless."""
    phase = relative_phase(frequencies, response)
    i = int(np.argmin(np.abs(frequencies - ZERO_PROBE_RATIO * pole)))
    angle = math.radians(phase[i])
    if not 0.0 < angle < math.pi / 2:
        raise CheckFailed(f"phase {phase[i]:.4g} degrees at {frequencies[i]:.4g} Hz "
                          "gives no zero frequency")
    return float(frequencies[i] / math.tan(angle))


def resistor_noise(resistance, band, temperature_c=NOISE_TEMPERATURE_C):
    """Differential rms noise of two resistors over the band, in V."""
    low, high = band
    kelvin = temperature_c + constants.zero_Celsius
    return math.sqrt(8.0 * constants.k * kelvin * resistance * (high - low))


# Checks

class Result:
    def __init__(self):
        self.failures = []

    def limit(self, name, value, limit, unit=""):
        if not within(value, limit):
            self.failures.append(f"{name} {value:.4g}{unit} is beyond {limit:g}{unit}")


def check_pulse(build):
    result = Result()
    ts, delay, coefficients = build.timing()
    parts = build.components(FILTER_PARTS)
    root = build.split()
    report(f"pulse: Ts {ts:.6g} s, delay {delay:g} Ts, {root} root, {SAMPLES} samples")

    target = zoh_target(coefficients)
    folder = build.folder / "checks" / "pulse"
    run_ngspice(folder, "pulse", filter_deck(parts, ts, delay), ["samples.dat"])
    error, sample = largest_difference(simulated_samples(folder / "samples.dat", ts), target)
    figure("pulse_max_error", error, 4)
    figure("pulse_max_error_sample", sample)
    result.limit("pulse_max_error", error, PULSE_LIMIT)

    # Hold the stage split to the spec's root
    #
    # The two zeros of the filter are r0/r1 = Ts/(R3 C2) in the resonator and
    # b = Ts/(R4 Cf) in the integrator, and the root decides which is which.
    resonator_zero = 1.0 / (2.0 * math.pi * parts["R3"] * parts["C2"])
    integrator_zero = 1.0 / (2.0 * math.pi * parts["R4"] * parts["Cf"])
    figure("resonator_zero_hz", resonator_zero)
    figure("integrator_zero_hz", integrator_zero)
    if not root_holds(root, resonator_zero, integrator_zero):
        side = "below" if root == "larger" else "above"
        result.failures.append(f"split {root}: the resonator's zero {resonator_zero:.6g} Hz lies "
                               f"{side} the integrator's zero {integrator_zero:.6g} Hz")

    # Hold the input path to the DAC path, which the deck checks
    paths = build.components(("Ca1", "Ca2"))
    error = percent_error(paths["Ca1"], paths["Ca2"])
    figure("ca1_ca2_error_pct", error, 4)
    result.limit("ca1_ca2_error_pct", error, CA_LIMIT_PCT, " %")

    drawn = drawn_components(build, FILTER_PARTS)
    if drawn is None:
        print("pulse_max_error_drawn: no drawn values", flush=True)
        return result
    report("pulse: same deck on the drawn values, reported only")
    folder = build.folder / "checks" / "pulse_drawn"
    run_ngspice(folder, "pulse", filter_deck(drawn, ts, delay), ["samples.dat"])
    error, sample = largest_difference(simulated_samples(folder / "samples.dat", ts), target)
    figure("pulse_max_error_drawn", error, 4)
    figure("pulse_max_error_drawn_sample", sample)
    return result


def check_ac(build):
    result = Result()
    parts = build.components(RESONATOR_PARTS)
    predicted = build.predictions()
    report(f"ac: resonator from {AC_START_HZ:g} Hz to {AC_STOP_HZ:g} Hz")

    folder = build.folder / "checks" / "ac"
    run_ngspice(folder, "ac", resonator_deck(parts), ["response.dat"])
    data = read_columns(folder / "response.dat", 3)
    frequencies = data[:, 0]
    response = data[:, 1] + 1j * data[:, 2]

    measured = {"f0": pole_frequency(frequencies, response)}
    measured["fz"] = zero_frequency(frequencies, response, measured["f0"])
    measured["gdc"] = float(abs(response[0]))
    units = {"f0": "_hz", "fz": "_hz", "gdc": ""}
    for name in PREDICTIONS:
        figure(f"{name}{units[name]}", measured[name])
        figure(f"{name}_predicted{units[name]}", predicted[name])
        error = percent_error(measured[name], predicted[name])
        figure(f"{name}_error_pct", error, 4)
        result.limit(f"{name}_error_pct", error, AC_LIMIT_PCT, " %")
    return result


def check_noise(build):
    result = Result()
    resistance = build.components(("Ri",))["Ri"]
    band = build.band()
    report(f"noise: Ri {resistance:.6g} Ohm per side, {band[0]:g} Hz to {band[1]:g} Hz, "
           f"{NOISE_TEMPERATURE_C:g} C")

    expected = resistor_noise(resistance, band)
    folder = build.folder / "checks" / "noise"
    run_ngspice(folder, "noise", noise_deck(resistance, band), ["total.dat"])
    data = read_columns(folder / "total.dat", 2)
    if data.shape[0] != 1:
        raise CheckFailed(f"{folder / 'total.dat'} should hold one total, not {data.shape[0]}")
    simulated = float(data[0, 1])

    figure("ri_noise_uv", expected * 1e6)
    figure("ri_noise_ngspice_uv", simulated * 1e6)
    error = percent_error(simulated, expected)
    figure("ri_noise_error_pct", error, 4)
    result.limit("ri_noise_error_pct", error, NOISE_LIMIT_PCT, " %")

    # Hold the simulated noise to the spec's resistor budget too
    budget = table(build.spec, "noise", ("resistor",), build.spec_path)["resistor"]
    figure("ri_noise_budget_uv", budget * 1e6)
    error = percent_error(simulated, budget)
    figure("ri_noise_budget_error_pct", error, 4)
    result.limit("ri_noise_budget_error_pct", error, NOISE_LIMIT_PCT, " %")
    return result


# Table I

def read_table1(path):
    path = Path(path)
    if not path.is_file():
        raise CheckFailed(f"Table I fixture {path} is missing")
    rows = {}
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        line = line.strip()
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 3:
            raise CheckFailed(f"{path}:{number}: expected three cells: {line}")
        if cells[0] == "part" or set(cells[0]) <= set("-: "):
            continue
        name, text, unit = cells
        if name in rows:
            raise CheckFailed(f"{path}:{number}: {name} is listed twice")
        rows[name] = (to_number(text, f"{path}:{number}: {name}"), unit)

    values = {}
    for name in TABLE1_PARTS:
        if name not in rows:
            raise CheckFailed(f"{path} has no row for {name}")
        value, unit = rows[name]
        if unit not in UNIT_SCALE:
            raise CheckFailed(f"{path}: unknown unit {unit!r} for {name}")
        if value <= 0.0:
            raise CheckFailed(f"{path}: {name} must be above 0: {value}")
        values[name] = (value, unit)
    return values


def display_command(build, output):
    def shown(path):
        return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path

    output = Path(output).resolve()
    if output == TABLE1_DOC:
        return "make table1-doc"
    folder = Path(build.folder).resolve()
    text = f".venv/bin/python ammos/loopfilter_check.py table1 {shown(folder)}"
    if output != folder / TABLE1_NAME:
        text += f" --output {shown(output)}"
    return text


def table1_text(build, parts, paper, output):
    scale = number(build.loopfilter, "scale", build.loopfilter_path)
    lines = [
        f"<!-- Written by Ammos (loop-filter checks); "
        f"`{display_command(build, output)}` rebuilds it -->",
        "# Table I comparison",
        "",
        f"The table sets the component values of this build (K = {scale:g}) beside "
        f'Table I of "{REFERENCE_TITLE}" (Section III-B), where K = 2. The build '
        "values are the mapped values before rounding to drawable units, and the "
        "ratio is the build value over the paper's value.",
        "",
        "| part | this build | Table I | ratio |",
        "| --- | --- | --- | --- |",
    ]
    for name in TABLE1_PARTS:
        value, unit = paper[name]
        unit_scale = UNIT_SCALE[unit]
        ratio = parts[name] / (value * unit_scale)
        lines.append(f"| {name} | {parts[name] / unit_scale:.3g} {unit} | {value:g} {unit} "
                     f"| {ratio:.2f} |")
    lines += [
        "",
        "The comparison gates nothing. The coefficients of this chip come from its own "
        "noise transfer function and were not tuned to Table I, so you should read a "
        "ratio away from 1 as a difference between the two designs, not as an error. "
        "Ri is set by the same noise budget in both designs.",
        "",
    ]
    return "\n".join(lines)


def check_table1(build, output=None, fixture=TABLE1_FIXTURE):
    result = Result()
    parts = build.components(TABLE1_PARTS)
    report(f"table1: reading {fixture}")
    paper = read_table1(fixture)
    for name in TABLE1_PARTS:
        value, unit = paper[name]
        figure(f"table1_ratio_{name}", parts[name] / (value * UNIT_SCALE[unit]), 4)

    # Write into the build unless told otherwise
    output = Path(output) if output else build.folder / TABLE1_NAME
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(table1_text(build, parts, paper, output), encoding="utf-8")
    report(f"table1: wrote {output}")
    return result


# Command line

CHECKS = {"pulse": check_pulse, "ac": check_ac, "noise": check_noise, "table1": check_table1}


def run_check(name, folder, arguments):
    start = time.monotonic()
    report(f"{name}: checking {folder}")
    try:
        build = Build(folder)
        if name == "table1":
            result = check_table1(build, arguments.output, arguments.fixture)
        else:
            result = CHECKS[name](build)
        failures = result.failures
    except CheckFailed as error:
        failures = [str(error)]
    except Exception as error:
        failures = [f"crashed: {type(error).__name__}: {error}"]
    elapsed = time.monotonic() - start
    if failures:
        for failure in failures:
            print(f"FAIL {name}: {failure}", flush=True)
        return False
    print(f"PASS {name} ({elapsed:.1f} s)", flush=True)
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop-filter checks in ngspice")
    parser.add_argument("check", choices=list(CHECKS) + ["report"])
    parser.add_argument("build", help="build folder, for example build/mems_mic_20k")
    parser.add_argument("--output",
                        help="where table1 writes its report (default: BUILD/table1.md)")
    parser.add_argument("--fixture", default=str(TABLE1_FIXTURE),
                        help="Table I as extracted from the reference text")
    arguments = parser.parse_args(argv)

    names = list(CHECKS) if arguments.check == "report" else [arguments.check]
    outcomes = {name: run_check(name, arguments.build, arguments) for name in names}
    if arguments.check == "report":
        for name, passed in outcomes.items():
            print(f"{name}: {'pass' if passed else 'FAIL'}", flush=True)
    return 0 if all(outcomes.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
