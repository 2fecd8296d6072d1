#!/usr/bin/env python3
# Loop-filter coefficients of mems_mic_20k

import argparse
import copy
import math
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np
from scipy import optimize
from scipy.stats import qmc

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modulator  # noqa: E402

HOME = Path(__file__).resolve().parents[2]
BASE_SPEC = HOME / "specs" / "mems_mic_20k.spec"
UNIT_TABLE = HOME / "kit" / "sg13g2" / "units.tcl"

# Design choices
#
# The script places the NTF's real pole, its complex pair and g1 (the
# resonator's pole frequency, which puts the NTF's in-band zero pair at
# exp(+-j sqrt(g1))) for the largest quantization margin at the worst corner,
# scored on the lossy loop with OA1 as sized at every corner. The thermal
# floor is held for the search at its value for the round's sizing, so the
# search finds the least in-band quantization noise at the worst corner.
# Every constraint is checked after ELD compensation at the spec's delay.
#
# The stage split needs n1^2 / (4 n2 n0) of at least 1.1, because the root r0
# then moves by 1.16 % for a 1 % error in n2 n0, while at 1.05 it moves by
# 1.8 % and at 1.01 by 4.5 %.
#
# Every closed-loop pole must stay inside radius 0.97, at every corner of the
# network and at time constants uniformly 0.7 and 1.3 times typical, which
# cover the RC spread of either resistor device with cap_cmim (rppd 0.80 to
# 1.22, with the width variation of a 0.5 um strip 0.76 to 1.30). OA1 is taken
# as at tt for the two factors, which scale the capacitors alone. Every
# candidate is held to the same radius, so that they compare on equal terms.
#
# The peak |NTF| over all frequencies must stay at most 4.0, at every corner
# and both factors, with the lossy OA1. A bound at typical alone lets the
# fast corners and the 0.7 factor raise the peak far past it. The first
# chip's earlier coefficients, with a peak of 2.13 at tt, reach 3.95 at
# ff_cold and 11.8 at the 0.7 factor with rppd. With rppd the best NTF has a
# worst margin of -0.33 dB at a bound of 3.0, where only the larger root
# meets every constraint, 2.53 dB (larger root) and
# 2.81 dB (smaller root) at 4.0, and 4.13 and 4.72 dB at 5.0. Its quantizer
# input at the 0.7 factor rises with the bound, from 7.32 LSB at 3.0 to
# 7.56 and 7.51 LSB at 4.0 and 7.84 and 7.97 LSB at 5.0. 4.0 therefore keeps
# about half a step of room inside the time-domain bound below, where 5.0
# keeps none.
#
# The loop runs in the time domain at -1 dBFS, at 1 kHz and at 20 kHz, at
# every corner and both factors, with the 15-level quantizer, the NRZ DAC
# after the loop delay and the lossy OA1, for 8192 samples (2.7 periods at
# 1 kHz). The quantizer input must stay within 8 LSB, half a step past the
# outer level, so that the quantization error stays within one step. The
# 0.7 factor, beyond the spread of either device, is what comes near it. At
# the corners of rppd the results stay within 7.5 LSB, where the error
# stays within half a step as the margin assumes. The first chip's earlier
# coefficients reach 10.6 LSB at the 0.7 factor with the larger root and run
# away there with the smaller one.
#
# The input noise of Ri, R1, R3 and OA1, summed as the predict step sums
# them, must stay at most the spec's total.
#
# The resonator's zero fz must lie at least 3 times above the band edge.
# Below fz the resonator's gain is set by r0, and r0 also divides OA2's own
# noise and errors down at the input. The smaller root put fz at 3.8 times
# the band edge with the first chip's earlier coefficients, and the search
# for the smaller root ends on this bound at a peak of 4.0.
#
# R4 is held at the value the loopfilter step gives it, and C4 = Ts/(K b R4)
# absorbs b. The ELD capacitors Ca1 = Ca2 = a0c C4 must then still be
# drawable, at least the passives step's smallest cap_cmim (1.3 um2, about
# 2.1 fF).

RATIO_FLOOR = 1.1
RADIUS = 0.97
PEAK_BOUND = 4.0
INPUT_BOUND = 8.0
INPUT_DBFS = -1.0
INPUT_HZ = (1e3, 20e3)
RUN_SAMPLES = 8192
TIME_CONSTANT_FACTORS = (0.7, 1.3)
FZ_FACTOR = 3.0
CA_LEAST = 2.1e-15

# The search works 0.1 % inside every bound, so that rounding the
# coefficients to the printed digits cannot take them past one.
GUARD = 1e-3
DIGITS = 5

# The search starts a local search from the best STARTS of SAMPLES Sobol
# points, ranked by their constraint violation and then by their margin. A
# constraint counts as met within TOLERANCE, far inside the guard. The search
# leaves the time-domain run out, because the quantizer makes it a step
# function of the coefficients, and the result must then pass it.
SEED = 9
SAMPLES = 1024
STARTS = 8
TOLERANCE = 1e-6

# Rounds with the sizing before the script gives up. The worst margin is flat
# to about 1e-4 dB over the last printed digit of a1, so a round keeps the
# last round's coefficients unless its own result gains more than KEEP_DB on
# them with the new sizing. The rounds then end on a repeated line.
ROUNDS = 6
KEEP_DB = 0.01

# A result that fails the time-domain run is searched again with the peak
# bound 2 % lower, at most 10 times, because the peak is what drives the
# quantizer past its range at the 0.7 factor.
TIGHTENING = 0.02
TIGHTENINGS = 10

# Parameters: the real pole, the other two as the roots of z^2 - sum z +
# product (a complex pair or two real poles), and the NTF's zero pair at
# position times the band edge. The zero may lie above the band at
# typical, so that it falls inside the band at the slow corners.
PARAMETER_BOUNDS = ((0.0, 0.99), (-1.98, 1.98), (-0.98, 0.98), (0.4, 1.5))

# Ammos' read, loopfilter and size steps for a candidate, in a folder of its own
SIZING_STEPS = r"""
    set spec [::ammos::spec::read $::env(AMMOS_SPEC)]
    ::ammos::build::step_read $folder $spec
    ::ammos::build::step_loopfilter $folder $spec

    # Put the named device's corner factors in place of the build's
    if {$::env(AMMOS_FACTORS) ne ""} {
        set path [file join $folder loopfilter.tcl]
        set data [::ammos::build::read_data $path]
        set f0 [dict get $data predictions f0]
        dict for {corner ratios} $::env(AMMOS_FACTORS) {
            lassign $ratios resistor capacitor
            set product [expr {$resistor * $capacitor}]
            dict set data corners $corner [dict create f0 [expr {$f0 / $product}] \
                ratio [expr {1.0 / $product}] resistor $resistor capacitor $capacitor]
        }
        set text "# Loop filter with the corner factors of $::env(AMMOS_DEVICE), written by mems_mic_20k.py\n"
        dict for {key value} $data {
            append text [list $key $value] \n
        }
        ::ammos::build::write_file $path $text
    }

    ::ammos::build::step_size $folder $spec
"""

# OA1's model at every corner and its noise at tt, from a folder's sizing
MODELS = r"""
    set sizing [::ammos::build::read_data [file join $folder sizing.tcl]]
    set loopfilter [::ammos::build::read_data [file join $folder loopfilter.tcl]]
    set tables [::ammos::gmid::read]
    foreach corner $::env(AMMOS_CORNERS) {
        set model [::ammos::ota::model [dict get $sizing sizes] $loopfilter $tables $corner]
        set line {}
        foreach key {a0 gbw p2 p3 zero cin} {
            if {[dict exists $model $key]} {
                lappend line $key [dict get $model $key]
            }
        }
        puts [list $corner $line]
        if {$corner eq "tt"} {
            puts [list noise [dict get $model noise]]
        }
    }
"""


def tcl_program(body):
    # Wrap the body in catch, because tclsh reading stdin reports an error and goes on.
    return ("if {[catch {\n    lappend auto_path [file join $::env(AMMOS_HOME) ammos]\n"
            "    package require ammos\n    set folder $::env(AMMOS_FOLDER)\n" + body
            + "}]} {\n    puts stderr $::errorInfo\n    exit 1\n}\nexit 0\n")


def run_ammos(body, folder, **environment):
    run = subprocess.run(["tclsh"], input=tcl_program(body), capture_output=True, text=True,
                         cwd=HOME, env=dict(os.environ, AMMOS_HOME=str(HOME), AMMOS_FOLDER=str(folder),
                                            AMMOS_CORNERS=" ".join(modulator.CORNERS), **environment))
    if run.returncode:
        raise Refused(f"Ammos refused the candidate in {folder}: {run.stderr.strip()}")
    return run.stdout


def models_of(folder):
    """OA1's model at every corner and its noise at tt, from the sizing in a build folder."""
    return read_models(run_ammos(MODELS, folder))


class Refused(ValueError):
    pass


def say(text):
    print(text, flush=True)


# Coefficients

def coefficients_of(parameters, osr):
    real, total, product, position = parameters
    poles = np.concatenate(([real], np.roots([1.0, -total, product])))
    g1 = (math.pi * position / osr) ** 2
    return modulator.prototype_coefficients(poles, g1)


def rounded(coefficients, digits=DIGITS):
    return {name: float(f"{coefficients[name]:.{digits}g}") for name in modulator.NAMES}


def spec_line(coefficients, digits=DIGITS):
    values = " ".join(f"{name} {coefficients[name]:.{digits}g}" for name in modulator.NAMES)
    return f"loopfilter {{{values}}}"


# Corner factors of a resistor device from the kit's unit table
#
# rppd is drawn 0.5 um wide. rhigh's R1 and R3 are 1 um wide, as the
# passives step draws them. The capacitor factor is cap_cmim's area ratio.

DEVICE_WIDTHS = {"rppd": 0.5e-6, "rhigh": 1e-6}


def unit_factors(device, path=UNIT_TABLE):
    if device not in DEVICE_WIDTHS:
        raise Refused(f"device {device!r} is not a network resistor; allowed are "
                      f"{', '.join(DEVICE_WIDTHS)}")
    rates, areas = {}, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(words) < 2:
            raise Refused(f"{where}: cannot read {line.strip()!r}")
        if words[1] == device:
            if len(words) != 7:
                raise Refused(f"{where}: a resistor line has 7 words (corner, device, width, rate, "
                              f"ends, body rate, body ends), not {len(words)}")
            if abs(modulator.decimal(words[2], where) / DEVICE_WIDTHS[device] - 1.0) < 1e-9:
                rates[words[0]] = modulator.positive(words[3], f"{where} rate")
        elif words[1] == "cap_cmim":
            if len(words) != 4:
                raise Refused(f"{where}: a cap_cmim line has 4 words, not {len(words)}")
            areas[words[0]] = modulator.positive(words[2], f"{where} area")
    missing = [corner for corner in modulator.CORNERS if corner not in rates or corner not in areas]
    if missing:
        raise Refused(f"{path} has no {device} or cap_cmim entry at {' '.join(missing)}")
    return {corner: (rates[corner] / rates["tt"], areas[corner] / areas["tt"])
            for corner in modulator.CORNERS}


# Sizing round in Ammos

class Setting:
    """What a round's sizing fixes: the spec, OA1 per corner, R4 and the corner factors."""

    def __init__(self, spec, models, opamp_noise, r4, factors, root, label):
        self.spec = spec
        self.models = models
        self.opamp_noise = opamp_noise
        self.r4 = r4
        self.factors = factors
        self.root = root
        self.label = label
        self.conditions = [(corner, *factors[corner], models[corner]) for corner in modulator.CORNERS]
        self.conditions += [(f"x{factor:g}", 1.0, factor, models["tt"])
                            for factor in TIME_CONSTANT_FACTORS]
        self.thermal = None


def spec_text(base, coefficients, root):
    lines = []
    for line in base.splitlines():
        key = line.split()[0] if line.split() else ""
        if key == "loopfilter":
            lines.append(spec_line(coefficients))
        elif key == "split":
            lines.append(f"split {root}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def read_models(text):
    models, opamp_noise = {}, None
    for line in text.splitlines():
        words = modulator.tcl_words(line)
        if len(words) != 2:
            raise Refused(f"cannot read the tclsh line {line!r}")
        name, body = words
        if name not in modulator.CORNERS and name != "noise":
            raise Refused(f"tclsh gave a line for {name!r}, which is neither a corner nor noise")
        values = modulator.tcl_dict(body, f"tclsh {name}")
        if name == "noise":
            opamp_noise = {key: modulator.decimal(modulator.entry(values, key, "OA1 noise"),
                                                  f"OA1 noise {key}")
                           for key in ("thermal", "kf_eff", "rms")}
        else:
            models[name] = {key: modulator.decimal(value, f"OA1 {key} at {name}")
                            for key, value in values.items()}
    for corner in modulator.CORNERS:
        model = modulator.entry(models, corner, "tclsh output")
        for key in ("a0", "gbw", "cin"):
            modulator.entry(model, key, f"OA1 model at {corner}")
    if opamp_noise is None:
        raise Refused("tclsh gave no OA1 noise at tt")
    return models, opamp_noise


def size(coefficients, root, folder, base, device=None):
    """Run Ammos' read, loopfilter and size steps for a candidate and read OA1 at every corner."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "mems_mic_20k.spec"
    path.write_text(spec_text(base, coefficients, root))
    factors = unit_factors(device) if device else None
    overrides = "" if factors is None else " ".join(
        f"{corner} {{{resistor!r} {capacitor!r}}}" for corner, (resistor, capacitor) in factors.items())
    start = time.monotonic()
    models, opamp_noise = read_models(run_ammos(SIZING_STEPS + MODELS, folder, AMMOS_SPEC=str(path),
                                                AMMOS_FACTORS=overrides, AMMOS_DEVICE=device or ""))
    setting = read_setting(folder, models, opamp_noise, device or "the build's device")
    if setting.spec.split != root:
        raise Refused(f"{folder}/spec.tcl has split {setting.spec.split}, not {root}")
    say(f"    sized OA1 in {time.monotonic() - start:.0f} s: a0 {models['tt']['a0']:.0f}, "
        f"gbw {models['tt']['gbw'] * 1e-6:.2f} MHz at tt; R4 {setting.r4 * 1e-6:.3f} MOhm; "
        f"factors of {setting.label}")
    return setting


def read_setting(folder, models, opamp_noise, label):
    """The spec, R4 and corner factors that Ammos wrote into a folder, with OA1 as given."""
    spec = modulator.Spec(modulator.read_data(folder / "spec.tcl"), f"{folder}/spec.tcl")
    loopfilter = modulator.read_data(folder / "loopfilter.tcl")
    components = modulator.tcl_dict(modulator.entry(loopfilter, "components", "loopfilter.tcl"),
                                    "components")
    corners = modulator.tcl_dict(modulator.entry(loopfilter, "corners", "loopfilter.tcl"), "corners")
    factors = {}
    for corner in modulator.CORNERS:
        ratios = modulator.tcl_dict(modulator.entry(corners, corner, "corners"), f"corner {corner}")
        factors[corner] = tuple(modulator.positive(modulator.entry(ratios, key, f"corner {corner}"),
                                                   f"corner {corner} {key}")
                                for key in ("resistor", "capacitor"))
    r4 = modulator.positive(modulator.entry(components, "R4", "components"), "R4")

    # Hold the script's own mapping to Ammos'
    mine = modulator.network(spec, spec.coefficients, spec.split, r4)["components"]
    for name in ("Ri", "R1", "R3", "C1", "C2"):
        theirs = modulator.positive(modulator.entry(components, name, "components"), name)
        if abs(mine[name] / theirs - 1.0) > 1e-9:
            raise Refused(f"the script's {name} = {mine[name]:.9g} disagrees with Ammos' "
                          f"{theirs:.9g} in {folder}/loopfilter.tcl")
    return Setting(spec, models, opamp_noise, r4, factors, spec.split, label)


# Figures of one candidate

class Figures:
    def __init__(self, coefficients, setting, run=True, thermal=None):
        self.coefficients = coefficients
        self.setting = setting
        spec = setting.spec
        self.network = None
        self.rows = {}
        self.runs = {}
        compensated = modulator.compensate(coefficients, spec.delay)
        self.ratio = modulator.discriminant_ratio(compensated)
        if not self.ratio >= 1.0 or min(compensated["n2"], compensated["n1"], compensated["n0"]) <= 0.0:
            return
        self.network = modulator.network(spec, coefficients, setting.root, setting.r4)
        self.noise = modulator.noise_terms(spec, self.network["components"], setting.opamp_noise)
        self.thermal = self.noise["total"] if thermal is None else thermal
        self.loops = {}
        for name, resistor, capacitor, model in setting.conditions:
            loop = modulator.Loop(self.network, resistor, capacitor, model)
            largest = loop.largest_pole()
            row = {"resistor": resistor, "capacitor": capacitor, "largest_pole": largest,
                   "peak": loop.peak()}
            if name in modulator.CORNERS:
                noise = modulator.quantization_noise(spec, loop) if largest < 1.0 else math.inf
                row["quantization_noise"] = noise
                row["margin"] = 20.0 * math.log10(self.thermal / noise) if largest < 1.0 else -math.inf
            self.rows[name] = row
            self.loops[name] = loop
        if run:
            self.run()

    def run(self):
        names = list(self.loops)
        loops = [self.loops[name] for name in names] * len(INPUT_HZ)
        cycles = np.repeat([hz * self.setting.spec.ts for hz in INPUT_HZ], len(names))
        amplitude = modulator.TOP * 10.0 ** (INPUT_DBFS / 20.0)
        largest, runaway = modulator.simulate(loops, amplitude, cycles, RUN_SAMPLES)
        for i, (hz, name) in enumerate((hz, name) for hz in INPUT_HZ for name in names):
            self.runs[name, hz] = (float(largest[i]), bool(runaway[i]))

    @property
    def realisable(self):
        return self.network is not None

    def worst(self, key, names=None):
        names = names or list(self.rows)
        return max(self.rows[name][key] for name in names)

    def worst_margin(self):
        return min(self.rows[name]["margin"] for name in modulator.CORNERS)

    def fz_factor(self):
        return self.network["predictions"]["fz"] / self.setting.spec.band[1]


class Bounds:
    def __init__(self, ratio=RATIO_FLOOR, radius=RADIUS, peak=PEAK_BOUND, quantizer=INPUT_BOUND,
                 fz=FZ_FACTOR, ca=CA_LEAST):
        self.ratio = ratio
        self.radius = radius
        self.peak = peak
        self.quantizer = quantizer
        self.fz = fz
        self.ca = ca

    def lowered(self):
        result = copy.copy(self)
        result.peak = self.peak * (1.0 - TIGHTENING)
        return result


def slack(figures, bounds, guard=0.0):
    """Each constraint as a slack, at least 0 when met; the time-domain one is None until it has run."""
    result = {"ratio": figures.ratio / (bounds.ratio * (1.0 + guard)) - 1.0}
    if not figures.realisable:
        result.update(radius=-1.0, peak=-1.0, noise=-1.0, fz=-1.0, ca=-1.0, quantizer=-1.0)
        return result
    shrink = 1.0 - guard
    result["radius"] = bounds.radius * shrink - figures.worst("largest_pole")
    result["peak"] = 1.0 - figures.worst("peak") / (bounds.peak * shrink)
    result["noise"] = 1.0 - figures.noise["total"] / (figures.setting.spec.total_noise * shrink)
    result["fz"] = figures.fz_factor() / (bounds.fz * (1.0 + guard)) - 1.0
    result["ca"] = figures.network["components"]["Ca"] / (bounds.ca * (1.0 + guard)) - 1.0
    result["quantizer"] = None
    if figures.runs:
        result["quantizer"] = 1.0 - max(value for value, _ in figures.runs.values()) \
            / (bounds.quantizer * shrink)
    return result


def violations(figures, bounds):
    """Every constraint that the figures miss, named with its figure and its bound."""
    spec = figures.setting.spec
    found = []
    if figures.ratio < bounds.ratio:
        found.append(f"n1^2 / (4 n2 n0) = {figures.ratio:.4f} is below {bounds.ratio:g}, "
                     "so the stage split is not realisable with its margin")
    if not figures.realisable:
        return found
    for name, row in figures.rows.items():
        if not row["largest_pole"] <= bounds.radius:
            found.append(f"largest closed-loop pole {row['largest_pole']:.4f} at {name} "
                         f"is outside radius {bounds.radius:g}")
        if not row["peak"] <= bounds.peak:
            found.append(f"peak |NTF| {row['peak']:.3f} at {name} is above {bounds.peak:g}")
    for (name, hz), (largest, runaway) in figures.runs.items():
        if runaway:
            found.append(f"the time-domain run at {name}, {hz * 1e-3:g} kHz, runs away")
        elif not largest <= bounds.quantizer:
            found.append(f"the quantizer input reaches {largest:.2f} LSB at {name}, "
                         f"{hz * 1e-3:g} kHz, beyond {bounds.quantizer:g} LSB")
    if not figures.noise["total"] <= spec.total_noise:
        found.append(f"the input noise {figures.noise['total'] * 1e6:.3f} uV is above the "
                     f"spec's total {spec.total_noise * 1e6:.3f} uV")
    if not figures.fz_factor() >= bounds.fz:
        found.append(f"fz is {figures.fz_factor():.2f} times the band edge, below {bounds.fz:g}")
    if not figures.network["components"]["Ca"] >= bounds.ca:
        found.append(f"Ca1 = Ca2 = {figures.network['components']['Ca'] * 1e15:.2f} fF with R4 held "
                     f"at {figures.setting.r4 * 1e-6:.3f} MOhm is below {bounds.ca * 1e15:.1f} fF")
    return found


# Search

class Problem:
    """The search's objective and constraints at a round's setting, each candidate evaluated once."""

    def __init__(self, setting, bounds):
        self.setting = setting
        self.bounds = bounds
        self.cache = {}
        self.evaluations = 0

    def figures(self, parameters):
        key = np.asarray(parameters, dtype=float).tobytes()
        if key not in self.cache:
            self.evaluations += 1
            coefficients = coefficients_of(parameters, self.setting.spec.osr)
            try:
                figures = Figures(coefficients, self.setting, run=False, thermal=self.setting.thermal)
                result = slack(figures, self.bounds, GUARD)
            except (modulator.NotRealisable, np.linalg.LinAlgError, ValueError):
                figures, result = None, None
            if len(self.cache) > 4096:
                self.cache.clear()
            self.cache[key] = (figures, result)
        return self.cache[key]

    def objective(self, parameters):
        figures, _ = self.figures(parameters)
        return worst_noise(figures, self.setting.thermal)

    def constraints(self, parameters):
        _, result = self.figures(parameters)
        if result is None:
            return np.full(6, -1.0)
        return np.array([max(result[name], -10.0)
                         for name in ("ratio", "radius", "peak", "noise", "fz", "ca")])


def worst_noise(figures, thermal):
    """The worst corner's quantization noise over the thermal floor, in dB."""
    if figures is None or not figures.realisable:
        return 100.0
    noise = max(figures.rows[name]["quantization_noise"] for name in modulator.CORNERS)
    return 20.0 * math.log10(noise / thermal) if math.isfinite(noise) else 100.0


def local(problem, start, step):
    """Local search from a start; returns the end point, its objective and its constraint violation."""
    result = optimize.minimize(
        problem.objective, start, method="COBYLA",
        constraints=({"type": "ineq", "fun": problem.constraints},),
        bounds=PARAMETER_BOUNDS, options={"rhobeg": step, "tol": 1e-8, "maxiter": 3000})
    violation = -float(np.sum(np.minimum(problem.constraints(result.x), 0.0)))
    return result.x, problem.objective(result.x), violation


def ranking(objective, violation):
    # Rank a candidate that meets the constraints by its objective, any other by its violation.
    return (0, objective) if violation <= TOLERANCE else (1, violation)


def search(setting, bounds):
    """Search the poles and g1 on every constraint but the time-domain run."""
    problem = Problem(setting, bounds)
    began = time.monotonic()
    low, high = np.array(PARAMETER_BOUNDS).T
    points = qmc.scale(qmc.Sobol(len(PARAMETER_BOUNDS), seed=SEED).random(SAMPLES), low, high)

    # Rank the samples
    ranked = []
    for point in points:
        violation = -float(np.sum(np.minimum(problem.constraints(point), 0.0)))
        ranked.append((violation, problem.objective(point), tuple(point)))
    ranked.sort()

    # Search locally from the best starts
    best = None
    for _, _, start in ranked[:STARTS]:
        parameters, objective, violation = local(problem, np.array(start), 0.05)
        if best is None or ranking(objective, violation) < ranking(*best[1:]):
            best = (parameters, objective, violation)
    parameters, objective, violation = best
    outcome = (f"worst margin {-objective:.2f} dB at the held floor" if violation <= TOLERANCE
               else f"no start meets every constraint (violation {violation:.3g})")
    say(f"    search: {problem.evaluations} candidates in {time.monotonic() - began:.0f} s, "
        + outcome)
    return parameters


def kept(previous, found, setting, bounds):
    """The last round's coefficients, if they still meet the bounds and the new ones gain too little."""
    old = Figures(previous, setting, run=False, thermal=setting.thermal)
    new = Figures(found, setting, run=False, thermal=setting.thermal)
    if not all(value >= 0.0 for name, value in slack(old, bounds).items() if name != "quantizer"):
        return found
    gain = worst_noise(old, setting.thermal) - worst_noise(new, setting.thermal)
    return previous if gain < KEEP_DB else found


# Rounds with the sizing

def timed_search(setting, limit):
    """Search, lowering the peak bound until the result passes the time-domain run."""
    for _ in range(TIGHTENINGS):
        found = rounded(coefficients_of(search(setting, limit), setting.spec.osr))
        missed = [line for line in violations(Figures(found, setting), limit)
                  if "time-domain" in line or "quantizer input" in line]
        if not missed:
            break
        limit = limit.lowered()
        say(f"    {missed[0]}; searching again with peak |NTF| at most {limit.peak:.4g}")
    return found, limit


def design(root, bounds, work, base, start, device=None):
    """Optimise for one root, resizing OA1 for each result until the coefficients repeat.

    Returns the figures, the number of rounds and the peak bound the search
    ended on.
    """
    say(f"Root {root}: optimising with OA1 sized for each candidate")
    coefficients = start
    limit = bounds
    for number in range(1, ROUNDS + 1):
        say(f"  round {number}: sizing OA1 for {spec_line(coefficients)}")
        setting = size(coefficients, root, work / f"{root}_{number}", base, device)
        setting.thermal = Figures(coefficients, setting, run=False).thermal
        found, limit = timed_search(setting, limit)
        missed = violations(Figures(found, setting), bounds)
        if missed:
            raise Refused(f"the best NTF for the {root} root misses: " + "; ".join(missed))
        if number > 1:
            found = kept(coefficients, found, setting, limit)
        say(f"    result {spec_line(found)}")
        if number > 1 and spec_line(found) == spec_line(coefficients):
            return Figures(found, setting), number, limit.peak
        coefficients = found
    raise Refused(f"the coefficients for the {root} root still changed after {ROUNDS} rounds "
                  f"with the sizing (last {spec_line(coefficients)})")


# Report

def report(figures, bounds, rounds, peak):
    setting = figures.setting
    spec = setting.spec
    if not figures.realisable:
        missed = violations(figures, bounds)
        say(f"Result for the {setting.root} root: {spec_line(figures.coefficients)} misses: "
            + "; ".join(missed))
        return missed
    network = figures.network
    coefficients = figures.coefficients
    predictions = network["predictions"]
    stages = network["stages"]
    parts = network["components"]
    poles = modulator.ntf_poles(coefficients)
    say(f"Result for the {setting.root} root, after {rounds} rounds, with the factors of "
        f"{setting.label}" + (f", searched with peak |NTF| at most {peak:.4g}"
                              if peak < bounds.peak else ""))
    say("  " + " ".join(f"{name} {coefficients[name]:.5g}" for name in modulator.NAMES))
    say("  NTF poles " + " ".join(f"{p:.5f}" for p in poles)
        + "  |p| " + " ".join(f"{abs(p):.5f}" for p in poles))
    say(f"  g1 {coefficients['g1']:.5g}, f0 {predictions['f0'] * 1e-3:.3f} kHz "
        f"({predictions['f0'] / spec.band[1]:.3f} of the band edge), fz "
        f"{predictions['fz'] * 1e-3:.1f} kHz ({figures.fz_factor():.2f} of the band edge), "
        f"G_DC {predictions['gdc']:.1f}")
    say("  " + " ".join(f"{name} {network['compensated'][name]:.5g}"
                        for name in ("a0c", "n2", "n1", "n0"))
        + ", " + " ".join(f"{name} {stages[name]:.5g}" for name in ("r1", "r0", "b"))
        + f", n1^2 / (4 n2 n0) {figures.ratio:.4f}")
    say(f"  R1 {parts['R1'] * 1e-6:.3f} MOhm, R3 {parts['R3'] * 1e-3:.2f} kOhm, C1 "
        f"{parts['C1'] * 1e12:.3f} pF, C2 {parts['C2'] * 1e12:.3f} pF; with R4 "
        f"{parts['R4'] * 1e-6:.3f} MOhm, C4 {parts['C4'] * 1e12:.3f} pF, Cf "
        f"{parts['Cf'] * 1e12:.3f} pF, Ca {parts['Ca'] * 1e15:.0f} fF")
    say("  input noise " + ", ".join(f"{name} {figures.noise[name] * 1e6:.3f}"
                                     for name in ("Ri", "OA1", "R1", "R3", "total"))
        + f" uV (spec total {spec.total_noise * 1e6:g} uV)")
    header = ("  condition  RC     f0 kHz  largest pole  peak |NTF|  margin dB  "
              + "  ".join(f"{hz * 1e-3:g} kHz LSB" for hz in INPUT_HZ))
    say(header)
    for name, row in figures.rows.items():
        product = row["resistor"] * row["capacitor"]
        margin = f"{row['margin']:9.2f}" if "margin" in row else "        -"
        runs = []
        for hz in INPUT_HZ:
            largest, runaway = figures.runs[name, hz]
            runs.append(f"{'runs away':>12}" if runaway else f"{largest:12.2f}")
        say(f"  {name:9s}  {product:.3f}  {predictions['f0'] / product * 1e-3:6.2f}  "
            f"{row['largest_pole']:12.4f}  {row['peak']:10.3f}  {margin}  " + "  ".join(runs))
    worst = min(modulator.CORNERS, key=lambda name: figures.rows[name]["margin"])
    say(f"  worst margin {figures.rows[worst]['margin']:.2f} dB at {worst}, against the spec's "
        f"{spec.required_margin:g} dB")
    missed = violations(figures, bounds)
    for line in missed:
        say(f"  misses: {line}")
    return missed


def spec_data(text):
    """Keys and values of a spec file's text, for the keys the loop needs."""
    data = {}
    for line in text.splitlines():
        words = modulator.tcl_words(line.split("#")[0]) if line.split("#")[0].strip() else []
        if len(words) == 2:
            data[words[0]] = words[1]
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop-filter coefficients of mems_mic_20k")
    parser.add_argument("--root", choices=modulator.ROOTS + ("both",), default="both",
                        help="root of the stage split to optimise for (default both)")
    parser.add_argument("--device", choices=sorted(DEVICE_WIDTHS),
                        help="take the corner factors of this resistor device from the kit's "
                             "unit table in place of the build's")
    parser.add_argument("--peak", type=float, default=PEAK_BOUND,
                        help=f"bound on the peak |NTF| (default {PEAK_BOUND})")
    parser.add_argument("--work", type=Path,
                        help="folder for the sizing rounds (default a new temporary folder)")
    arguments = parser.parse_args(argv)
    if not 1.0 < arguments.peak < 100.0:
        raise Refused(f"--peak {arguments.peak} is out of range; allowed is 1 to 100")

    began = time.monotonic()
    bounds = Bounds(peak=arguments.peak)
    base = BASE_SPEC.read_text()
    start = modulator.Spec(spec_data(base)).coefficients
    work = arguments.work or Path(tempfile.mkdtemp(prefix="ntf_mems_mic_20k."))
    roots = modulator.ROOTS if arguments.root == "both" else (arguments.root,)
    say(f"Optimising the NTF of {BASE_SPEC.name} for the worst-corner quantization margin, "
        f"peak |NTF| at most {bounds.peak:g}, radius {bounds.radius}, in {work}")

    results, refusals = {}, {}
    for root in roots:
        try:
            results[root] = design(root, bounds, work, base, start, arguments.device)
        except Refused as error:
            refusals[root] = str(error)
            say(f"  root {root} refused: {error}")
    passing = {}
    for root, (figures, rounds, peak) in results.items():
        missed = report(figures, bounds, rounds, peak)
        if missed:
            refusals[root] = "; ".join(missed)
        else:
            passing[root] = figures
    say(f"Run time {time.monotonic() - began:.0f} s")
    if not passing:
        raise Refused("no NTF meets every constraint"
                      + "".join(f"; {root} root: {refusals[root]}" for root in roots))

    chosen = max(passing, key=lambda root: passing[root].worst_margin())
    say(f"Chosen: the {chosen} root, worst margin {passing[chosen].worst_margin():.2f} dB")
    say("# Pasted from the output of specs/ntf/mems_mic_20k.py")
    say(spec_line(passing[chosen].coefficients))
    say(f"split       {chosen}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (Refused, modulator.NotRealisable) as error:
        print(f"mems_mic_20k.py: {error}", file=sys.stderr)
        sys.exit(1)
