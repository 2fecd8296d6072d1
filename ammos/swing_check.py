#!/usr/bin/env python3
# OA1 under the loop's swing

import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Hold BLAS to one thread, because the loop model's matrices are small and the
# machine's cores are shared with the ngspice runs
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.linalg import expm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "specs" / "ntf"))
sys.path.insert(0, str(ROOT / "ammos"))
import modulator  # noqa: E402
import ngspice_run  # noqa: E402

# Limits of the verdict
CM_LIMIT = 0.030
MARGIN_LIMIT = 0.050

# The replay reaches this multiple of the design swing
SWING_FACTOR = 1.25

# The circuit's peak may stand this far above its aim before the replay is
# scaled again, because the replayed DAC sequence runs open loop and the
# circuit's resonator can ring past the model's
PEAK_TOLERANCE = 0.05
RESCALE_RUNS = 2

# Loop run, as the NTF script runs it
INPUT_DBFS = -1.0
LOW_HZ = 1e3
RUN_SAMPLES = 8192

# The loop's closed-loop poles lie within 0.92, so its start from rest has
# died away after SETTLE_SAMPLES. A band-edge input that starts at rest drives
# the ss_cold and ff_hot corners past their settled peak within the first 15
# samples, so the replay measures only the STRETCH_SAMPLES after the settling.
SETTLE_SAMPLES = 100
STRETCH_SAMPLES = 450

# Model output points per sample, and the PWL edge and largest ngspice step in Ts
POINTS = 16
EDGE_FRACTION = 0.02
STEP_FRACTION = 1.0 / 8.0

# wrdata prints 9 digits, so the last time may fall short of the stop time by this fraction
TIME_TOLERANCE = 1e-6

PARALLEL = 2
NGSPICE_TIMEOUT_S = 600
PORTS = ("INP", "INN", "OUTP", "OUTN", "SENSEP", "SENSEN", "VCM", "IBIAS", "VDD", "VSS")
PASSIVES = ("Ri", "R1", "R3", "C1", "C2", "R4", "Cf")
RESISTORS = ("Ri", "R1", "R3", "R4")
BIAS_ELEMENTS = ("vrb", "xrb", "bib")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
WAVEFORM = "swing.dat"


class CheckFailed(Exception):
    pass


def report(message):
    print(f"swing_check: {message}", flush=True)


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CheckFailed(f"{what} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CheckFailed(f"{what} = {text!r} is not finite")
    return value


def positive(text, what):
    value = number(text, what)
    if value <= 0.0:
        raise CheckFailed(f"{what} = {text!r} is not above 0")
    return value


def entry(data, key, what):
    if key not in data:
        raise CheckFailed(f"{what} has no {key}")
    return data[key]


def dictionary(text, what):
    try:
        return modulator.tcl_dict(text, what)
    except ValueError as error:
        raise CheckFailed(str(error)) from None


def read_file(path):
    try:
        return modulator.read_data(path)
    except FileNotFoundError as error:
        raise CheckFailed(f"{error}; build the chip first") from None
    except ValueError as error:
        raise CheckFailed(str(error)) from None


def agrees(mine, theirs):
    return abs(mine - theirs) <= 1e-9 * max(abs(mine), abs(theirs))


# Build folder

def subcircuit_devices(path):
    """MOS instances of ota1 in the schematic netlist, as (name, model); the ports must be OA1's."""
    lines = Path(path).read_text().splitlines()
    header = [line.split() for line in lines if line.lower().startswith(".subckt ota1 ")]
    if len(header) != 1:
        raise CheckFailed(f"{path} does not define ota1 exactly once")
    ports = tuple(word.upper() for word in header[0][2:])
    if ports != PORTS:
        raise CheckFailed(f"{path}: ota1 has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    devices = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[5].lower() in MOS_MODELS:
            devices.append((words[0].upper(), words[5].lower()))
    return devices


def bias_lines(path):
    """The ota_ac bench's IBIAS lines, which track an rppd reference at the corner."""
    if not Path(path).is_file():
        raise CheckFailed(f"{path} is missing; build the chip first")
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in BIAS_ELEMENTS:
            if words[0].lower() in found:
                raise CheckFailed(f"{path} gives {words[0]} twice")
            found[words[0].lower()] = line.strip()
    for name in BIAS_ELEMENTS:
        if name not in found:
            raise CheckFailed(f"{path} has no {name}, so IBIAS cannot follow it")
    return [found[name] for name in BIAS_ELEMENTS]


class Build:
    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise CheckFailed(f"build folder {self.folder} is missing")

        # Spec
        data = read_file(self.folder / "spec.tcl")
        try:
            self.spec = modulator.Spec(data, f"{self.folder}/spec.tcl")
        except ValueError as error:
            raise CheckFailed(str(error)) from None
        self.input_cm = positive(entry(data, "input_cm", "spec.tcl"), "input_cm")
        self.output_cm = positive(entry(data, "output_cm", "spec.tcl"), "output_cm")
        self.step = 2.0 * math.sqrt(2.0) * self.spec.full_scale / (modulator.LEVELS - 1)

        # Loop filter, held to the spec
        loopfilter = read_file(self.folder / "loopfilter.tcl")
        for key, value in (("ts", self.spec.ts), ("delay", self.spec.delay), ("scale", self.spec.scale)):
            stated = number(entry(loopfilter, key, "loopfilter.tcl"), f"loopfilter.tcl {key}")
            if not agrees(stated, value):
                raise CheckFailed(f"loopfilter.tcl {key} {stated!r} disagrees with the spec ({value!r})")
        components = dictionary(entry(loopfilter, "components", "loopfilter.tcl"), "components")
        self.components = {name: positive(entry(components, name, "components"), name)
                           for name in PASSIVES}
        corners = dictionary(entry(loopfilter, "corners", "loopfilter.tcl"), "loopfilter corners")
        self.ratios = {}
        for corner in modulator.CORNERS:
            ratios = dictionary(entry(corners, corner, "loopfilter corners"), f"corner {corner}")
            self.ratios[corner] = tuple(positive(entry(ratios, key, f"corner {corner}"), f"{corner} {key}")
                                        for key in ("resistor", "capacitor"))

        # Hold the coefficient module's mapping to Ammos'
        try:
            self.network = modulator.network(self.spec, self.spec.coefficients, self.spec.split,
                                             self.components["R4"])
        except ValueError as error:
            raise CheckFailed(f"the loop model refuses the spec: {error}") from None
        for name in ("Ri", "R1", "R3", "C1", "C2"):
            mine = self.network["components"][name]
            if not agrees(mine, self.components[name]):
                raise CheckFailed(f"the loop model's {name} = {mine:.9g} disagrees with "
                                  f"loopfilter.tcl ({self.components[name]:.9g})")

        # Design swing, once the predict step writes it
        prediction = read_file(self.folder / "predict.tcl")
        self.design_swing = None
        if "design_swing" in prediction:
            self.design_swing = positive(prediction["design_swing"], "predict.tcl design_swing")

        # OA1 and its bias
        self.netlist = self.folder / "ota1.spice"
        if not self.netlist.is_file():
            raise CheckFailed(f"{self.netlist} is missing; build the chip first")
        self.devices = subcircuit_devices(self.netlist)
        self.bias = bias_lines(self.folder / "benches" / "ota_ac.sp")

    def passives(self, corner):
        resistor, capacitor = self.ratios[corner]
        return {name: value * (resistor if name in RESISTORS else capacitor)
                for name, value in self.components.items()}


# OA1's model and the corner conditions from Ammos
#
# tclsh reading stdin reports an error and goes on with the next command, so
# the script is wrapped in catch.
AMMOS_SCRIPT = r"""
if {[catch {
    lappend auto_path [file join $::env(AMMOS_HOME) ammos]
    package require ammos
    source [file join $::env(AMMOS_HOME) kit sg13g2 gmid sweep.tcl]
    source [file join $::env(AMMOS_HOME) kit sg13g2 units sweep.tcl]
    set folder $::env(AMMOS_CHIP)
    set spec [::ammos::build::read_data [file join $folder spec.tcl]]
    if {$::env(AMMOS_MODELS)} {
        set loopfilter [::ammos::build::read_data [file join $folder loopfilter.tcl]]
        set sizing [::ammos::build::read_data [file join $folder sizing.tcl]]
        set tables [::ammos::gmid::read]
    }
    puts [list corners $::ammos::resonator::corner_names]
    foreach corner $::ammos::resonator::corner_names {
        set line {}
        if {$::env(AMMOS_MODELS)} {
            set model [::ammos::ota::model [dict get $sizing sizes] $loopfilter $tables $corner]
            foreach key {a0 gbw p2 p3 zero cin gout} {
                if {[dict exists $model $key]} {
                    lappend line $key [dict get $model $key]
                }
            }
            foreach {device key} {M5 gds M7 gds M7 gm M9 gds} {
                lappend line $device.$key [dict get $model devices $device $key]
            }
        }
        set mos [::ammos::gmid::sweep::corner $corner]
        lassign [::ammos::units::conditions $corner] res cap temperature
        puts [list $corner [list model $line mos [lindex $mos 0] res $res cap $cap \
            temperature $temperature mos_temperature [lindex $mos 1] \
            model_temperature [dict get $::ammos::ota::corners $corner temperature] \
            vdd [::ammos::ota::supply [dict get $spec vdd] $corner]]]
    }
}]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0
"""

MODEL_KEYS = ("a0", "gbw", "cin", "M5.gds", "M7.gds", "M7.gm", "M9.gds")


def ammos_corners(folder, models=True):
    """Kit sections, temperature, supply and (with models) OA1's model at every corner."""
    environment = dict(os.environ, AMMOS_HOME=str(ROOT), AMMOS_CHIP=str(folder),
                       AMMOS_MODELS="1" if models else "0")
    report(f"running tclsh for the corner conditions{' and OA1' if models else ''}")
    try:
        run = subprocess.run(["tclsh"], input=AMMOS_SCRIPT, capture_output=True, text=True,
                             env=environment, cwd=ROOT)
    except OSError as error:
        raise CheckFailed(f"cannot run tclsh: {error}") from None
    if run.returncode:
        raise CheckFailed(f"tclsh failed ({run.returncode}): {run.stderr.strip()}")
    lines = {}
    for line in run.stdout.splitlines():
        try:
            pair = modulator.tcl_words(line)
        except ValueError as error:
            raise CheckFailed(str(error)) from None
        if len(pair) != 2:
            raise CheckFailed(f"cannot read tclsh line {line!r}")
        lines[pair[0]] = pair[1]
    names = tuple(modulator.tcl_words(entry(lines, "corners", "tclsh output")))
    if names != modulator.CORNERS:
        raise CheckFailed(f"Ammos names the corners {' '.join(names)}, the loop model "
                          f"{' '.join(modulator.CORNERS)}")

    result = {}
    for corner in names:
        what = f"conditions of {corner}"
        values = dictionary(entry(lines, corner, "tclsh output"), what)
        temperatures = {number(entry(values, key, what), f"{corner} {key}")
                        for key in ("temperature", "mos_temperature", "model_temperature")}
        if len(temperatures) != 1:
            raise CheckFailed(f"the kit tables and OA1's model disagree on the temperature at {corner}")
        model = {key: number(value, f"OA1 {key} at {corner}")
                 for key, value in dictionary(entry(values, "model", what), what).items()}
        if models:
            for key in MODEL_KEYS:
                entry(model, key, f"OA1's model at {corner}")
        result[corner] = {"model": model if models else None,
                          "mos": entry(values, "mos", what), "res": entry(values, "res", what),
                          "cap": entry(values, "cap", what), "temperature": temperatures.pop(),
                          "vdd": positive(entry(values, "vdd", what), f"{corner} vdd")}
    return result


# Loop model

def corner_loop(build, corner, model):
    """The loop model at a corner and the row that reads the stage output from its states."""
    resistor, capacitor = build.ratios[corner]
    loop = modulator.Loop(build.network, resistor, capacitor, model)
    _, _, row = modulator.stage(build.network, resistor, capacitor, model)
    return loop, np.append(row, 0.0)


def sine(amplitude, hz, ts, samples):
    return amplitude * np.sin(2.0 * math.pi * hz * ts * np.arange(samples))


def record(loop, drive):
    """DAC codes and quantizer inputs of the closed loop, stepped as modulator.simulate steps it."""
    state = np.zeros(loop.size)
    previous = 0.0
    codes = np.zeros(len(drive))
    levels = np.zeros(len(drive))
    for k, value in enumerate(drive):
        level = loop.c @ state + loop.a0c * (value - previous)
        if not abs(level) < modulator.RUNAWAY:
            raise CheckFailed(f"the loop runs away at sample {k} (quantizer input {level:.3g} LSB)")
        code = float(np.clip(np.rint(level), -modulator.TOP, modulator.TOP))
        state = loop.transition @ state + loop.whole * value - loop.early * previous - loop.late * code
        codes[k], levels[k] = code, level
        previous = code
    return codes, levels


def response(loop, row, drive, codes, delay, points=POINTS):
    """Stage output at points per sample for a given input and DAC sequence, in LSB times K.

    Sample k covers [k, k + 1) Ts with the input held and the DAC at the
    previous code until the delay and at code k after it.
    """
    count = len(drive)
    states = np.zeros((count, loop.size))
    previous = np.concatenate(([0.0], codes[:-1]))
    state = np.zeros(loop.size)
    for k in range(count):
        states[k] = state
        state = (loop.transition @ state + loop.whole * drive[k] - loop.early * previous[k]
                 - loop.late * codes[k])

    output = np.zeros((count, points))
    for j in range(points):
        fraction = j / points
        free = states @ (row @ expm(loop.a * fraction))
        held = row @ loop.held(fraction)
        if fraction <= delay:
            output[:, j] = free + held * (drive - previous)
        else:
            late = row @ loop.held(fraction - delay)
            output[:, j] = free + held * drive - (held - late) * previous - late * codes
    return output.reshape(-1)


class Plan:
    """The band-edge and 1 kHz runs of the loop model at one corner, in volts with the model's sign."""

    def __init__(self, build, corner, model):
        self.corner = corner
        self.loop, self.row = corner_loop(build, corner, model)
        spec = build.spec
        amplitude = modulator.TOP * 10.0 ** (INPUT_DBFS / 20.0)
        self.volts = build.step / spec.scale
        self.peaks = {}
        for hz in (LOW_HZ, spec.band[1]):
            drive = sine(amplitude, hz, spec.ts, RUN_SAMPLES)
            codes, _ = record(self.loop, drive)
            output = response(self.loop, self.row, drive, codes, spec.delay)
            self.peaks[hz] = float(np.max(np.abs(output[SETTLE_SAMPLES * POINTS:]))) * self.volts
            if hz == spec.band[1]:
                count = SETTLE_SAMPLES + STRETCH_SAMPLES
                self.drive, self.codes = drive[:count], codes[:count]
                self.output = output[:count * POINTS] * self.volts
        self.stretch_peak = float(np.max(np.abs(self.output[SETTLE_SAMPLES * POINTS:])))

    @property
    def peak(self):
        return max(self.peaks.values())


# PWL sources

def staircase(edges, width, initial=0.0):
    """PWL points of a signal that starts at initial and steps at each (time, value), centred on the edge."""
    points = [(0.0, initial)]
    level = initial
    for when, value in edges:
        if value == level:
            continue
        start = when - 0.5 * width
        if start > points[-1][0]:
            points.append((start, level))
        end = max(when + 0.5 * width, points[-1][0] + 0.5 * width)
        points.append((end, value))
        level = value
    return points


def pwl(points):
    pairs = [f"{float(when)!r} {float(value)!r}" for when, value in points]
    lines = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "pwl(\n+ " + "\n+ ".join(lines) + ")"


class Replay:
    """The loop's input and DAC sequence scaled so that OA1's outputs reach the target swing."""

    def __init__(self, build, plan, target, trim=1.0):
        self.corner = plan.corner
        self.ts = build.spec.ts
        self.samples = len(plan.drive)
        self.start = SETTLE_SAMPLES * self.ts
        self.stop = self.samples * self.ts
        self.scale = trim * target / plan.stretch_peak
        self.target = target
        self.trim = trim
        width = EDGE_FRACTION * self.ts
        volts = self.scale * build.step
        ri = build.passives(plan.corner)["Ri"]

        # Hold the input over each sample and switch the DAC after the delay
        inputs = [(k * self.ts, 0.5 * volts * value) for k, value in enumerate(plan.drive)]
        dac = [((k + build.spec.delay) * self.ts, 0.5 * volts * code / ri)
               for k, code in enumerate(plan.codes)]
        cm = build.input_cm
        self.sources = {
            "vdp inp 0": staircase([(t, cm + v) for t, v in inputs], width, cm),
            "vdn inn 0": staircase([(t, cm - v) for t, v in inputs], width, cm),
            "idp 0 xp": staircase([(t, -i) for t, i in dac], width),
            "idn 0 xn": staircase([(t, i) for t, i in dac], width),
        }

        # The stage inverts, so OUTP - OUTN is the negative of the model's output
        self.times = np.arange(len(plan.output)) * self.ts / POINTS
        self.expected = -self.scale * plan.output


# Deck

def probe_names(devices):
    names = []
    for name, model in devices:
        instance = f"@n.xdut.{name.lower()}.n{model}"
        names += [f"{instance}[vds]", f"{instance}[vdss]"]
    return names


def deck(build, corner, conditions, replay, netlist):
    parts = {name: repr(value) for name, value in build.passives(corner).items()}
    output_cm, input_cm = repr(build.output_cm), repr(build.input_cm)
    sources = "\n".join(f"{name} {pwl(points)}" for name, points in replay.sources.items())
    vectors = " ".join(["v(OUTP)", "v(OUTN)"] + probe_names(build.devices))
    bias = "\n".join(build.bias)
    return f"""\
OA1 under the loop's swing at {corner}
.lib cornerMOSlv.lib {conditions['mos']}
.lib cornerRES.lib {conditions['res']}
.lib cornerCAP.lib {conditions['cap']}
.temp {conditions['temperature']!r}
.include {netlist}

* supplies and references
vdd VDD 0 {conditions['vdd']!r}
vss VSS 0 0
vcm VCM 0 {output_cm}
vvirtual virtual 0 {output_cm}
{bias}

* input through Ri and DAC currents into the summing nodes, {replay.samples} samples
{sources}

* OA1 with its sense ports on the outputs
xdut xn xp OUTP OUTN OUTP OUTN VCM IBIAS VDD VSS ota1

* resonator at the corner
rip inp xp {parts['Ri']}
rin inn xn {parts['Ri']}
r1p OUTP xp {parts['R1']}
c1p OUTP xp {parts['C1']}
r1n OUTN xn {parts['R1']}
c1n OUTN xn {parts['C1']}
r3p OUTP mp {parts['R3']}
c2p mp xn {parts['C2']}
r3n OUTN mn {parts['R3']}
c2n mn xp {parts['C2']}

* integrator's R4 and Cf to OA2's virtual ground
r4p OUTP virtual {parts['R4']}
cfp OUTP virtual {parts['Cf']}
r4n OUTN virtual {parts['R4']}
cfn OUTN virtual {parts['Cf']}

* start the operating point at the common modes and give Newton more iterations, since
* at ff_cold the closed loop otherwise falls back to gmin and source stepping, which warn
.nodeset v(OUTP)={output_cm} v(OUTN)={output_cm} v(mp)={output_cm} v(mn)={output_cm}
+ v(xp)={input_cm} v(xn)={input_cm}
.option itl1=2000

* 1 TOhm from every node to ground, because gmin stepping otherwise meets a
* singular matrix inside the rppd segment chains of the cascode leg at tt
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran {replay.ts * STEP_FRACTION!r} {replay.stop!r} 0 {replay.ts * STEP_FRACTION!r}
wrdata {WAVEFORM} {vectors}
.endc
.end
"""


# ngspice

def run_ngspice(folder, text):
    """Run a deck in its own folder with the kit's .spiceinit and return the waveform file."""
    ngspice_run.run(folder, "swing.sp", text, CheckFailed, report, NGSPICE_TIMEOUT_S)
    output = Path(folder) / WAVEFORM
    if not output.is_file():
        raise CheckFailed(f"ngspice wrote no {output}")
    return output


def read_waveform(path, names, stop):
    """Columns of a wrdata file with a header, by name; it must run from 0 to stop."""
    path = Path(path)
    if not path.is_file():
        raise CheckFailed(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise CheckFailed(f"{path} is empty")
    expected = ["time"] + list(names)
    header = lines[0].split()
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise CheckFailed(f"{path}: the header names {' '.join(header[:4])} ..., "
                          f"not the {len(expected)} vectors of the deck")
    rows = [line.split() for line in lines[1:]]
    for index, fields in enumerate(rows, 2):
        if len(fields) != len(expected):
            raise CheckFailed(f"{path}:{index}: {len(fields)} columns, not {len(expected)}")
    if len(rows) < 2:
        raise CheckFailed(f"{path} holds {len(rows)} rows, too few for a transient")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for index, fields in enumerate(rows, 2):
            for field in fields:
                number(field, f"{path}:{index}")
        raise
    if not np.all(np.isfinite(data)):
        index = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0]) + 2
        raise CheckFailed(f"{path}:{index}: a value is not finite")
    times = data[:, 0]
    if times[0] != 0.0 or np.any(np.diff(times) < 0.0):
        raise CheckFailed(f"{path}: the time column must start at 0 and never fall")
    if not times[-1] >= stop * (1.0 - TIME_TOLERANCE):
        raise CheckFailed(f"{path} ends at {times[-1]:.6g} s, before the stop time {stop:.6g} s")
    return {name: data[:, column] for column, name in enumerate(expected)}


# Figures

def window(times, values, start, stop):
    """Values from start to stop, with both ends interpolated."""
    if stop > times[-1] and stop <= times[-1] * (1.0 + TIME_TOLERANCE):
        stop = times[-1]
    if not times[0] <= start < stop <= times[-1]:
        raise CheckFailed(f"the stretch {start:.6g} to {stop:.6g} s lies outside the waveform")
    inside = (times > start) & (times < stop)
    ends = np.interp([start, stop], times, values)
    return (np.concatenate(([start], times[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


class CommonMode:
    """Output common-mode error against output_cm over the stretch: highest, lowest and time average."""

    def __init__(self, times, outp, outn, output_cm, start, stop):
        moments, error = window(times, 0.5 * (np.asarray(outp) + np.asarray(outn)) - output_cm,
                                start, stop)
        self.highest = float(np.max(error))
        self.lowest = float(np.min(error))
        self.average = float(np.sum(0.5 * (error[1:] + error[:-1]) * np.diff(moments)) / (stop - start))

    @property
    def worst(self):
        return self.highest if abs(self.highest) >= abs(self.lowest) else self.lowest

    def passes(self, limit=CM_LIMIT):
        # NaN compares false, so an undecided figure fails
        return abs(self.highest) <= limit and abs(self.lowest) <= limit


def least_margin(times, columns, devices, start, stop):
    """The device with the least |Vds| - |vdsat| over the stretch, and that margin."""
    if not devices:
        raise CheckFailed("the netlist holds no MOS device to check")
    names = probe_names(devices)
    least = None
    for index, (name, _) in enumerate(devices):
        drain, saturation = names[2 * index], names[2 * index + 1]
        _, margin = window(times, np.abs(columns[drain]) - np.abs(columns[saturation]), start, stop)
        value = float(np.min(margin))
        if not math.isfinite(value):
            raise CheckFailed(f"the saturation margin of {name} is not finite")
        if least is None or value < least[1]:
            least = (name, value)
    return least


def deviation(times, difference, replay):
    """RMS of the circuit's differential output less the loop model's, over the RMS of the model's."""
    inside = (replay.times >= replay.start) & (replay.times <= replay.stop)
    if not np.any(inside):
        raise CheckFailed("the loop model has no point in the stretch")
    expected = replay.expected[inside]
    found = np.interp(replay.times[inside], times, difference)
    return float(np.sqrt(np.mean((found - expected) ** 2) / np.mean(expected ** 2)))


class Result:
    def __init__(self, replay, common_mode, margin, peak, deviation):
        self.corner = replay.corner
        self.replay = replay
        self.common_mode = common_mode
        self.device, self.margin = margin
        self.peak = peak
        self.deviation = deviation

    def failures(self, cm_limit=CM_LIMIT, margin_limit=MARGIN_LIMIT):
        found = []
        if not self.common_mode.passes(cm_limit):
            found.append(f"output CM error {self.common_mode.worst * 1e3:+.1f} mV is beyond "
                         f"{cm_limit * 1e3:g} mV")
        if not self.margin >= margin_limit:
            found.append(f"{self.device} keeps {self.margin * 1e3:.1f} mV of saturation margin, "
                         f"below {margin_limit * 1e3:g} mV")
        return found

    def line(self):
        cm = self.common_mode
        verdict = "FAIL" if self.failures() else "PASS"
        return (f"{self.corner}: output CM error {cm.highest * 1e3:+.1f} mV highest, "
                f"{cm.lowest * 1e3:+.1f} mV lowest, {cm.average * 1e3:+.2f} mV average; least "
                f"saturation margin {self.margin * 1e3:.1f} mV ({self.device}); differential peak "
                f"{self.peak:.4f} V for {self.replay.target:.4f} V aimed, "
                f"{self.deviation * 100:.1f} % rms off the loop model; {verdict}")


def measure(build, replay, path):
    names = ["v(OUTP)", "v(OUTN)"] + probe_names(build.devices)
    columns = read_waveform(path, names, replay.stop)
    times = columns["time"]
    common_mode = CommonMode(times, columns["v(OUTP)"], columns["v(OUTN)"], build.output_cm,
                             replay.start, replay.stop)
    margin = least_margin(times, columns, build.devices, replay.start, replay.stop)
    difference = columns["v(OUTP)"] - columns["v(OUTN)"]
    _, stretch = window(times, difference, replay.start, replay.stop)
    return Result(replay, common_mode, margin, float(np.max(np.abs(stretch))),
                  deviation(times, difference, replay))


# Bench

def design_swing(build, plans):
    if build.design_swing is not None:
        report(f"design swing {build.design_swing:.4f} V from predict.tcl")
        return build.design_swing

    # Take the largest settled peak of the loop model until predict.tcl
    # carries design_swing, which the predict step is to write.
    corner, hz = max(((corner, hz) for corner in plans for hz in plans[corner].peaks),
                     key=lambda pair: plans[pair[0]].peaks[pair[1]])
    swing = plans[corner].peaks[hz]
    report(f"design swing {swing:.4f} V from the loop model ({corner}, {hz * 1e-3:g} kHz); "
           "predict.tcl has no design_swing")
    return swing


def peak_in_band(peak, target):
    return target <= peak <= target * (1.0 + PEAK_TOLERANCE)


def run_corner(build, corner, conditions, plan, target, folder):
    """Replay at one corner, scaling again while the circuit's peak misses its band."""
    trim = 1.0
    for run in range(1 + RESCALE_RUNS):
        replay = Replay(build, plan, target, trim)
        text = deck(build, corner, conditions, replay, build.netlist.resolve())
        result = measure(build, replay, run_ngspice(Path(folder) / corner, text))
        if peak_in_band(result.peak, target):
            report(result.line())
            return result

        # Aim the next run at the middle of the band
        trim *= target * (1.0 + 0.5 * PEAK_TOLERANCE) / result.peak
        report(f"{corner}: differential peak {result.peak:.4f} V is outside {target:.4f} to "
               f"{target * (1.0 + PEAK_TOLERANCE):.4f} V, so this run is not judged; scaling the "
               f"replay by {trim:.4f}")
    raise CheckFailed(f"the differential peak at {corner} stayed outside {target:.4f} to "
                      f"{target * (1.0 + PEAK_TOLERANCE):.4f} V after {1 + RESCALE_RUNS} runs "
                      f"(last {result.peak:.4f} V)")


def bench(folder, corners=modulator.CORNERS, work=None):
    """Replay the loop at every named corner; returns the results and the loop runs by corner."""
    build = Build(folder)
    work = Path(work) if work else build.folder / "checks" / "swing"
    conditions = ammos_corners(build.folder)

    # Run the loop at every corner while the design swing comes from it
    began = time.monotonic()
    plans = {}
    for corner in (corners if build.design_swing is not None else modulator.CORNERS):
        plans[corner] = Plan(build, corner, conditions[corner]["model"])
        peaks = ", ".join(f"{hz * 1e-3:g} kHz {peak:.4f} V" for hz, peak in plans[corner].peaks.items())
        report(f"{corner}: loop model's settled peak {peaks}")
    report(f"loop model ran in {time.monotonic() - began:.1f} s")
    target = SWING_FACTOR * design_swing(build, plans)

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {corner: pool.submit(run_corner, build, corner, conditions[corner], plans[corner],
                                    target, work)
                for corner in corners}
        results = {}
        for corner, job in jobs.items():
            try:
                results[corner] = job.result()
            except CheckFailed as error:
                results[corner] = error
    return results, plans


def main(argv=None):
    parser = argparse.ArgumentParser(description="OA1 under the loop's swing")
    parser.add_argument("build", help="build folder, for example build/mems_mic_20k")
    parser.add_argument("--corner", action="append", choices=modulator.CORNERS,
                        help="run this corner only; may be given again (default every corner)")
    arguments = parser.parse_args(argv)

    began = time.monotonic()
    corners = tuple(dict.fromkeys(arguments.corner)) if arguments.corner else modulator.CORNERS
    try:
        results, _ = bench(arguments.build, corners)
    except CheckFailed as error:
        print(f"FAIL swing: {error}", flush=True)
        return 1
    except Exception as error:
        print(f"FAIL swing: crashed: {type(error).__name__}: {error}", flush=True)
        return 1

    print("corner   CM highest  CM lowest  CM average  least margin  device  verdict", flush=True)
    failed = False
    for corner, result in results.items():
        if isinstance(result, CheckFailed):
            print(f"{corner:8s} FAIL: {result}", flush=True)
            failed = True
            continue
        cm = result.common_mode
        verdict = "FAIL" if result.failures() else "PASS"
        failed |= verdict == "FAIL"
        print(f"{corner:8s} {cm.highest * 1e3:+8.1f} mV {cm.lowest * 1e3:+7.1f} mV "
              f"{cm.average * 1e3:+8.2f} mV {result.margin * 1e3:9.1f} mV  {result.device:6s}  {verdict}",
              flush=True)
    print(f"{'FAIL' if failed else 'PASS'} swing ({time.monotonic() - began:.1f} s)", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
