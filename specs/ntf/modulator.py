# Modulator loop of the resonator and integrator

import math
import numbers
from pathlib import Path

import numpy as np
from scipy.linalg import expm

NAMES = ("a1", "a2", "a3", "g1")
ROOTS = ("larger", "smaller")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs")
LEVELS = 15
TOP = (LEVELS - 1) // 2
BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15

# Simpson intervals, as the predict step uses them
NTF_INTERVALS = 4000
NOISE_INTERVALS = 2000

# Peak search grid over 0 to pi
PEAK_POINTS = 1025

# Quantizer input past which a time-domain run counts as diverged, in LSB
RUNAWAY = 1e3


class NotRealisable(ValueError):
    pass


# Checked numbers

def read_number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    return value


def read_coefficients(coefficients):
    if not isinstance(coefficients, dict):
        raise ValueError(f"coefficients must be a dict of {' '.join(NAMES)}")
    unknown = sorted(set(coefficients) - set(NAMES))
    if unknown:
        raise ValueError(f"unknown coefficient {' '.join(map(str, unknown))}")
    missing = [name for name in NAMES if name not in coefficients]
    if missing:
        raise ValueError(f"missing coefficient {' '.join(missing)}")
    a1, a2, a3, g1 = (read_number(f"coefficient {name}", coefficients[name]) for name in NAMES)
    if g1 < 0.0:
        raise ValueError(f"coefficient g1 must not be negative: {g1}")
    return a1, a2, a3, g1


def read_delay(delay):
    delay = read_number("delay", delay)
    if not 0.0 <= delay <= 1.0:
        raise ValueError(f"delay must be 0 to 1 Ts: {delay}")
    return delay


def read_root(root):
    if root not in ROOTS:
        raise ValueError(f"root {root!r} is not a root of the stage split; allowed are "
                         f"{', '.join(ROOTS)}")
    return root


# Tcl data written by Ammos

def tcl_words(text):
    """Split a Tcl list of bare words and braced groups; quotes, backslashes and substitutions are refused."""
    if any(mark in text for mark in '"\\[]$;'):
        raise ValueError(f"cannot read Tcl list {text!r}")
    words, current, depth = [], [], 0
    for character in text:
        if character == "{":
            if depth:
                current.append(character)
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise ValueError(f"unbalanced braces in {text!r}")
            if depth:
                current.append(character)
            else:
                words.append("".join(current))
                current = []
        elif character.isspace() and not depth:
            if current:
                words.append("".join(current))
                current = []
        else:
            current.append(character)
    if depth:
        raise ValueError(f"unbalanced braces in {text!r}")
    if current:
        words.append("".join(current))
    return words


def tcl_dict(text, what):
    words = tcl_words(text)
    if len(words) % 2:
        raise ValueError(f"{what} is not a list of names and values: {text!r}")
    result = dict(zip(words[0::2], words[1::2]))
    if len(result) != len(words) // 2:
        raise ValueError(f"{what} names an entry twice: {text!r}")
    return result


def read_data(path):
    """Read a build file of 'key value' lines, as Ammos writes them."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    data = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = tcl_words(line)
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: cannot read line {line!r}")
        if words[0] in data:
            raise ValueError(f"{path}:{number}: {words[0]} is given twice")
        data[words[0]] = words[1]
    return data


def entry(data, key, what):
    if key not in data:
        raise ValueError(f"{what} has no {key}")
    return data[key]


def decimal(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{what} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} = {text!r} is not finite")
    return value


def positive(text, what):
    value = decimal(text, what)
    if value <= 0.0:
        raise ValueError(f"{what} = {text!r} must be above 0")
    return value


# Spec entries the loop needs

class Spec:
    def __init__(self, data, where="spec"):
        band = tcl_words(entry(data, "band", where))
        if len(band) != 2:
            raise ValueError(f"{where} band {band!r} is not two frequencies")
        self.band = tuple(decimal(value, f"{where} band") for value in band)
        if not 0.0 < self.band[0] < self.band[1]:
            raise ValueError(f"{where} band {self.band} must have 0 < low < high")
        self.osr = positive(entry(data, "osr", where), f"{where} osr")
        self.delay = read_delay(decimal(entry(data, "delay", where), f"{where} delay"))
        self.scale = positive(entry(data, "scale", where), f"{where} scale")
        noise = tcl_dict(entry(data, "noise", where), f"{where} noise")
        self.resistor_noise = positive(entry(noise, "resistor", f"{where} noise"), "noise resistor")
        self.total_noise = positive(entry(noise, "total", f"{where} noise"), "noise total")
        self.full_scale = positive(entry(data, "full_scale", where), f"{where} full_scale")
        self.required_margin = decimal(entry(data, "quantization_margin", where),
                                       f"{where} quantization_margin")
        self.split = read_root(entry(data, "split", where))
        loop = tcl_dict(entry(data, "loopfilter", where), f"{where} loopfilter")
        self.coefficients = {name: decimal(entry(loop, name, f"{where} loopfilter"), name)
                             for name in NAMES}
        self.ts = 1.0 / (2.0 * self.band[1] * self.osr)


# Closed-form state space of the ideal filter
#
# States are y0, y0' and y0'' of 1/(s (s^2 + g1)) driven by the DAC pulse,
# so the output is n0 y0 + n1 y0' + n2 y0''. Time is in units of Ts.

def sinc(x):
    return np.sinc(x / math.pi)


def cubic_kernel(x):
    # Use the series for small x because x - sin(x) cancels there.
    if abs(x) < 0.1:
        x2 = x * x
        return 1/6 - x2/120 + x2**2/5040 - x2**3/362880 + x2**4/39916800
    return (x - math.sin(x)) / x**3


def transition(g1, t):
    w = math.sqrt(g1)
    sine = t * sinc(w * t)
    cosine = math.cos(w * t)
    versine = 0.5 * t * t * sinc(0.5 * w * t) ** 2
    return np.array([[1.0, sine, versine],
                     [0.0, cosine, sine],
                     [0.0, -g1 * sine, cosine]])


def pulse_state(g1, t):
    w = math.sqrt(g1)
    return np.array([t**3 * cubic_kernel(w * t),
                     0.5 * t * t * sinc(0.5 * w * t) ** 2,
                     t * sinc(w * t)])


def output_row(numerator):
    n2, n1, n0 = numerator
    return np.array([n0, n1, n2])


def prototype_numerator(a1, a2, a3, g1):
    return a1, a2, a1 * g1 + a3


def delayed_states(g1, delay, count):
    step = transition(g1, 1.0)
    first = pulse_state(g1, 1.0 - delay)
    state = step @ first + pulse_state(g1, 1.0) - first
    states = [first]
    for _ in range(count - 1):
        states.append(state)
        state = step @ state
    return np.array(states)


def pulse_response(numerator, g1, delay=0.0, direct=0.0, count=64):
    """Samples 1..count of the response to a unit NRZ pulse on [delay, 1 + delay)."""
    samples = delayed_states(g1, delay, count) @ output_row(numerator)
    samples[0] += direct
    return samples


# ELD compensation

def compensate(coefficients, delay):
    a1, a2, a3, g1 = read_coefficients(coefficients)
    delay = read_delay(delay)

    target = pulse_response(prototype_numerator(a1, a2, a3, g1), g1, 0.0, 0.0, 4)

    system = np.zeros((4, 4))
    system[:, :3] = delayed_states(g1, delay, 4)[:, ::-1]
    system[0, 3] = 1.0
    n2, n1, n0, a0c = (float(value) for value in np.linalg.solve(system, target))
    return {"a0c": a0c, "n2": n2, "n1": n1, "n0": n0}


def taylor_compensation(coefficients, delay):
    a1, a2, a3, g1 = read_coefficients(coefficients)
    t = read_delay(delay)
    a1c = a1 + a2 * t + a3 * t * t / 2
    return {"a0c": a1 * t + a2 * t * t / 2 + a3 * t**3 / 6,
            "n2": a1c,
            "n1": a2 + a3 * t,
            "n0": a3 + a1c * g1}


def discriminant_ratio(compensated):
    return compensated["n1"] ** 2 / (4.0 * compensated["n2"] * compensated["n0"])


# Resonator and integrator split

def split_stages(n2, n1, n0, root, margin=1.0):
    """r1, r0 and b with r0 the named root of r0^2 - n1 r0 + n2 n0 = 0; r1 b is the other."""
    root = read_root(root)
    n2, n1, n0 = (read_number(name, value)
                  for name, value in (("n2", n2), ("n1", n1), ("n0", n0)))
    if n2 <= 0.0 or n1 <= 0.0 or n0 <= 0.0:
        raise NotRealisable(f"n2, n1, n0 must be positive: {n2} {n1} {n0}")
    ratio = n1 * n1 / (4.0 * n2 * n0)
    if ratio < 1.0:
        raise NotRealisable(
            f"n1^2 / (4 n2 n0) = {ratio:.4f} is below 1, so r0 has no real "
            "root and the filter is not realisable as resonator plus integrator")
    if ratio < margin:
        raise NotRealisable(
            f"n1^2 / (4 n2 n0) = {ratio:.4f} is below the margin {margin}, "
            "so the filter is not realisable as resonator plus integrator "
            "with that margin")

    larger = 0.5 * n1 * (1.0 + math.sqrt(1.0 - 1.0 / ratio))
    r0 = larger if root == "larger" else n2 * n0 / larger
    return {"r1": n2, "r0": r0, "b": n0 / r0, "ratio": ratio}


# NTF of the ideal loop

def loop_denominator(g1):
    return np.polymul([1.0, -1.0], [1.0, -2.0 * math.cos(math.sqrt(g1)), 1.0])


def ideal_ntf(poles, g1, z):
    return np.polyval(loop_denominator(g1), z) / np.polyval(np.real(np.poly(poles)), z)


def prototype_coefficients(poles, g1):
    # Expand (P - D) / D in powers of 1/z to get the loop's first samples.
    denominator = loop_denominator(g1)
    numerator = np.real(np.poly(poles)) - denominator
    target = np.zeros(3)
    for n in range(3):
        target[n] = numerator[n + 1] - sum(denominator[j] * target[n - j]
                                           for j in range(1, n + 1))

    columns = [pulse_response(prototype_numerator(*unit, g1), g1, count=3)
               for unit in np.eye(3)]
    a1, a2, a3 = np.linalg.solve(np.array(columns).T, target)
    return {"a1": a1, "a2": a2, "a3": a3, "g1": g1}


def ntf_poles(coefficients):
    a1, a2, a3, g1 = read_coefficients(coefficients)
    denominator = loop_denominator(g1)
    samples = pulse_response(prototype_numerator(a1, a2, a3, g1), g1, count=3)
    numerator = np.zeros(4)
    for n in range(3):
        numerator[n + 1] = samples[n] + sum(denominator[j] * samples[n - j]
                                            for j in range(1, n + 1))
    return np.roots(denominator + numerator)


def closed_loop_poles(compensated, g1, delay, time_constant=1.0):
    """Poles of the ideal loop with the delayed DAC, every RC time constant scaled."""
    missing = [name for name in ("a0c", "n2", "n1", "n0") if name not in compensated]
    if missing:
        raise ValueError(f"missing coefficient {' '.join(missing)}")
    a0c, n2, n1, n0 = (read_number(name, compensated[name])
                       for name in ("a0c", "n2", "n1", "n0"))
    g1 = read_number("g1", g1)
    delay = read_delay(delay)
    scale = read_number("time_constant", time_constant)
    if g1 < 0.0 or scale <= 0.0:
        raise ValueError(f"g1 and the time-constant scale must be positive: {g1} {scale}")

    # Scale every RC time constant, the capacitor ratio a0c stays
    n2 = n2 / scale
    n1 = n1 / scale**2
    n0 = n0 / scale**3
    g1 = g1 / scale**2

    # Carry the previous DAC value as a fourth state
    row = output_row((n2, n1, n0))
    late = pulse_state(g1, 1.0 - delay)
    early = pulse_state(g1, 1.0) - late
    loop = np.zeros((4, 4))
    loop[:3, :3] = transition(g1, 1.0) - np.outer(late, row)
    loop[:3, 3] = late * a0c - early
    loop[3, :3] = row
    loop[3, 3] = -a0c
    return np.linalg.eigvals(loop)


# Components, as the loopfilter step maps them

def network(spec, coefficients, root, r4):
    """Compensated coefficients, stages, components per side and predictions.

    R4 is held at the value given and C4 takes R4 C4 = Ts/(K b), so Cf = K C4
    and Ca1 = Ca2 = a0c C4 follow.
    """
    compensated = compensate(coefficients, spec.delay)
    stages = split_stages(compensated["n2"], compensated["n1"], compensated["n0"], root)
    r1, r0, b = stages["r1"], stages["r0"], stages["b"]
    g1 = read_number("g1", coefficients["g1"])
    r4 = read_number("R4", r4)
    if g1 <= 0.0 or r0 <= 0.0 or r4 <= 0.0:
        raise NotRealisable(f"g1 = {g1}, r0 = {r0} and R4 = {r4} must be above 0")
    ts, scale = spec.ts, spec.scale

    bandwidth = spec.band[1] - spec.band[0]
    ri = spec.resistor_noise ** 2 / (8.0 * BOLTZMANN * TEMPERATURE * bandwidth)
    r1_ohm = ri * r0 / (g1 * scale)
    r3 = r1_ohm / (r0 * r0 / (r1 * r1 * g1) + 1.0)
    c2 = ts * r1 / (r0 * r3)
    c1 = c2 * (r1_ohm - r3) / r1_ohm
    c4 = ts / (scale * b * r4)
    components = {"Ri": ri, "R1": r1_ohm, "R3": r3, "C1": c1, "C2": c2,
                  "R4": r4, "C4": c4, "Cf": scale * c4, "Ca": compensated["a0c"] * c4}
    predictions = {"f0": math.sqrt(g1) / (2.0 * math.pi * ts),
                   "fz": r0 / (2.0 * math.pi * r1 * ts),
                   "gdc": r0 / (g1 * scale)}
    return {"compensated": compensated, "stages": stages, "components": components,
            "predictions": predictions, "ts": ts, "delay": spec.delay, "scale": scale,
            "b": b, "a0c": compensated["a0c"], "root": root}


# OA1

def opamp_states(model, ts):
    """OA1's differential gain A(s) as state space, in time units of Ts.

    Ammos' model already holds the chip's load on the outputs (R1, R4, Cf and
    the wiring), so the gain is taken as it stands.
    """
    dc = model["a0"]
    dominant = 2.0 * math.pi * model["gbw"] / model["a0"]
    poles = [-dominant * ts]
    for key in ("p2", "p3"):
        if key in model:
            poles.append(-2.0 * math.pi * model[key] * ts)
    zeros = []
    if "zero" in model:
        zeros.append(-2.0 * math.pi * model["zero"] * ts)

    # Realise dc prod(1 - s/z) / prod(1 - s/p) in controllable canonical form
    gain = dc * np.prod(-np.array(poles)) / np.prod(-np.array(zeros))
    denominator = np.poly(poles)
    numerator = gain * np.atleast_1d(np.poly(zeros))
    n = len(poles)
    a = np.zeros((n, n))
    a[:-1, 1:] = np.eye(n - 1)
    a[-1, :] = -denominator[:0:-1]
    b = np.zeros(n)
    b[-1] = 1.0
    c = np.zeros(n)
    c[:len(numerator)] = numerator[::-1]
    return a, b, c


def stage(loop_network, resistor, capacitor, model):
    """K times the resonator's transfer as (A, B, C) in time units of Ts; model None is an ideal OA1.

    The half circuit has input e at Ri, virtual ground x, output y, C1
    voltage y - x and the R3-C2 branch from the opposite output -y. The
    states are OA1's own, the C1 voltage and the C2 voltage.
    """
    parts = loop_network["components"]
    ts, scale = loop_network["ts"], loop_network["scale"]
    gi = 1.0 / (parts["Ri"] * resistor)
    g1 = 1.0 / (parts["R1"] * resistor)
    g3 = 1.0 / (parts["R3"] * resistor)
    c1 = parts["C1"] * capacitor / ts
    c2 = parts["C2"] * capacitor / ts

    # Hold x at 0 for an ideal OA1
    if model is None:
        left = np.array([[c1, c2], [0.0, c2]])
        right = np.array([[-g1, 0.0], [-g3, -g3]])
        drive = np.array([-gi, 0.0])
        return np.linalg.solve(left, right), np.linalg.solve(left, drive), np.array([-scale, 0.0])

    amp_a, amp_b, amp_c = opamp_states(model, ts)
    n = len(amp_a)
    ci = model["cin"] / ts
    left = np.zeros((n + 2, n + 2))
    right = np.zeros((n + 2, n + 2))
    drive = np.zeros(n + 2)

    # Drive OA1 by -x, with x = y - vC1
    left[:n, :n] = np.eye(n)
    right[:n, :n] = amp_a - np.outer(amp_b, amp_c)
    right[:n, n] = amp_b

    # Sum the currents into x
    left[n, :n] = -ci * amp_c
    left[n, n] = c1 + ci
    left[n, n + 1] = c2
    right[n, :n] = gi * amp_c
    right[n, n] = -(gi + g1)
    drive[n] = -gi

    # Feed R3 and C2 from -y
    left[n + 1, n + 1] = c2
    right[n + 1, :n] = -2.0 * g3 * amp_c
    right[n + 1, n] = g3
    right[n + 1, n + 1] = -g3

    output = np.zeros(n + 2)
    output[:n] = -scale * amp_c
    return np.linalg.solve(left, right), np.linalg.solve(left, drive), output


# Discrete loop
#
# The stage feeds the integrator/adder (u + b)/u, with b scaled by the RC
# product, and the quantizer input adds a0c times the input and the previous
# DAC value. The NRZ DAC is delayed by the loop delay, so a DAC value covers
# the last 1 - delay of its own period and the first delay of the next.

class Loop:
    def __init__(self, loop_network, resistor=1.0, capacitor=1.0, model=None):
        a, b, c = stage(loop_network, resistor, capacitor, model)
        n = len(a)
        self.a = np.zeros((n + 1, n + 1))
        self.a[:n, :n] = a
        self.a[n, :n] = c
        self.b = np.append(b, 0.0)
        self.c = np.append(c, loop_network["b"] / (resistor * capacitor))
        self.a0c = loop_network["a0c"]
        self.size = n + 1

        # Discretise with the held input
        self.transition = expm(self.a)
        self.whole = self.held(1.0)
        self.late = self.held(1.0 - loop_network["delay"])
        self.early = self.whole - self.late
        self._modes = None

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

    def modes(self):
        # Diagonalise once, so that the NTF costs one division per mode and frequency.
        if self._modes is None:
            values, vectors = np.linalg.eig(self.transition)
            if np.linalg.cond(vectors) > 1e10:
                raise ValueError("the loop's transition matrix is too close to defective "
                                 "to diagonalise")
            inverse = np.linalg.inv(vectors)
            row = self.c @ vectors
            self._modes = (values, row * (inverse @ self.late), row * (inverse @ self.early))
        return self._modes

    def ntf(self, omega):
        values, late, early = self.modes()
        z = np.exp(1j * np.atleast_1d(omega))
        poles = 1.0 / (z[:, None] - values)
        gain = poles @ late + (poles @ early + self.a0c) / z
        return 1.0 / (1.0 + gain)

    def ntf_power(self, omega):
        return np.abs(self.ntf(omega)) ** 2

    def peak(self):
        """Peak |NTF| over 0 to pi, refined twice on finer grids around the largest point."""
        grid = np.linspace(0.0, math.pi, PEAK_POINTS)[1:]
        for _ in range(3):
            magnitude = np.abs(self.ntf(grid))
            i = int(np.argmax(magnitude))
            low, high = grid[max(i - 1, 0)], grid[min(i + 1, len(grid) - 1)]
            grid = np.linspace(low, high, 33)
        return float(np.max(magnitude))

    def inband_integral(self, low, high, intervals=NTF_INTERVALS):
        """Integral of |NTF|^2 over w from low to high, by Simpson's rule."""
        omega = np.linspace(low, high, intervals + 1)
        weights = np.ones(intervals + 1)
        weights[1:-1:2] = 4.0
        weights[2:-1:2] = 2.0
        return float(np.dot(weights, self.ntf_power(omega)) * (high - low) / intervals / 3.0)


def quantization_noise(spec, loop):
    """In-band quantization noise referred to the input, white over 0 to fs/2."""
    low, high = (2.0 * math.pi * f * spec.ts for f in spec.band)
    step = 2.0 * math.sqrt(2.0) * spec.full_scale / (LEVELS - 1)
    return math.sqrt(step ** 2 / 12.0 * loop.inband_integral(low, high) / math.pi)


# Input noise terms, as the predict step sums them

def log_simpson(function, low, high, intervals=NOISE_INTERVALS):
    frequency = np.exp(np.linspace(math.log(low), math.log(high), intervals + 1))
    weights = np.ones(intervals + 1)
    weights[1:-1:2] = 4.0
    weights[2:-1:2] = 2.0
    step = (math.log(high) - math.log(low)) / intervals
    return float(np.sum(weights * frequency * function(frequency)) * step / 3.0)


def noise_terms(spec, components, opamp_noise):
    """Input-referred noise over the band at 27 C, V rms, differential."""
    low, high = spec.band
    ri, r1, r3, c1, c2 = (components[name] for name in ("Ri", "R1", "R3", "C1", "C2"))
    thermal, flicker, rms = (opamp_noise[name] for name in ("thermal", "kf_eff", "rms"))
    if thermal < 0.0 or flicker < 0.0 or thermal + flicker == 0.0 or rms <= 0.0:
        raise ValueError(f"OA1 noise thermal {thermal}, kf_eff {flicker} and rms {rms} "
                         "are out of range")
    density = 4.0 * BOLTZMANN * TEMPERATURE
    bandwidth = high - low

    def series_power(f):
        omega = 2.0 * math.pi * f
        return (omega * c2) ** 2 / (1.0 + (omega * r3 * c2) ** 2)

    def opamp_density(f):
        return thermal + flicker / f

    def shaped_density(f):
        omega = 2.0 * math.pi * f
        branch = 1j * omega * c2 / (1.0 + 1j * omega * r3 * c2)
        gain = np.abs(1.0 + ri * (1.0 / r1 + 1j * omega * c1 + branch)) ** 2
        return opamp_density(f) * gain

    terms = {"Ri": math.sqrt(2.0 * density * ri * bandwidth),
             "R1": math.sqrt(2.0 * density / r1 * ri * ri * bandwidth),
             "R3": math.sqrt(2.0 * density * r3 * ri * ri * log_simpson(series_power, low, high))}
    terms["OA1"] = rms * math.sqrt(log_simpson(shaped_density, low, high)
                                   / log_simpson(opamp_density, low, high))
    terms["total"] = math.sqrt(sum(terms[name] ** 2 for name in ("Ri", "OA1", "R1", "R3")))
    return terms


# Time-domain run

def simulate(loops, amplitude, cycles, samples):
    """Run every loop with a 15-level mid-tread quantizer and a held sine input, in LSB.

    CYCLES is the input frequency in cycles per sample. Returns the largest
    quantizer input of each loop and whether it ran away. Loops of unequal
    order are padded with idle states.
    """
    count = len(loops)
    size = max(loop.size for loop in loops)
    transition = np.zeros((count, size, size))
    whole, late, early, row = (np.zeros((count, size)) for _ in range(4))
    direct = np.array([loop.a0c for loop in loops])
    for i, loop in enumerate(loops):
        n = loop.size
        transition[i, :n, :n] = loop.transition
        whole[i, :n] = loop.whole
        late[i, :n] = loop.late
        early[i, :n] = loop.early
        row[i, :n] = loop.c

    drive = amplitude * np.sin(2.0 * math.pi * np.outer(cycles, np.arange(samples)))
    state = np.zeros((count, size))
    previous = np.zeros(count)
    largest = np.zeros(count)
    for k in range(samples):
        level = np.einsum("ij,ij->i", row, state) + direct * (drive[:, k] - previous)
        largest = np.maximum(largest, np.abs(level))
        if not np.all(largest < RUNAWAY):
            break
        code = np.clip(np.rint(level), -TOP, TOP)
        state = (np.einsum("ijk,ik->ij", transition, state) + whole * drive[:, k, None]
                 - early * previous[:, None] - late * code[:, None])
        previous = code
    largest = np.where(np.isfinite(largest), largest, np.inf)
    return largest, ~(largest < RUNAWAY)
