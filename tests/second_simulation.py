# Second simulation of the resonator pole

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from tcl_data import read_data, tcl_dict, tcl_words

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "ammos"))
import ngspice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMIT_PCT = 1.0
TARGET_DEG = -90.0

# The DC value of a real transfer is real, so its phase is 0 or 180 degrees.
# The sweep's first point only has to lie within START_LIMIT_DEG of it.
START_HZ = 0.1
START_LIMIT_DEG = 1.0
STOP_HZ = 1e6
POINTS_PER_DECADE = 2000

PASSIVES = ("Ri", "R1", "R3", "C1", "C2", "R4", "Cf")
RESISTORS = ("Ri", "R1", "R3", "R4")
BIAS_ELEMENTS = ("vrb", "xrb", "bib")


class CheckFailed(Exception):
    pass


def report(message):
    print(f"second simulation: {message}", flush=True)


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CheckFailed(f"{what} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CheckFailed(f"{what} = {text!r} is not finite")
    return value


def entry(data, key, what):
    if key not in data:
        raise CheckFailed(f"{what} has no {key}")
    return data[key]


def read_file(path):
    try:
        return read_data(Path(path))
    except FileNotFoundError as error:
        raise CheckFailed(str(error)) from None
    except ValueError as error:
        raise CheckFailed(f"{path}: {error}") from None


def dictionary(text, what):
    try:
        return tcl_dict(text, what)
    except ValueError as error:
        raise CheckFailed(str(error)) from None


def words(text):
    try:
        return tcl_words(text)
    except ValueError as error:
        raise CheckFailed(str(error)) from None


# Prediction

def predicted_frequencies(path, corners):
    """Pole frequency of every corner in predict.tcl; each corner must be there."""
    figures = dictionary(entry(read_file(path), "corners", f"{path}"), f"{path} corners")
    result = {}
    for corner in corners:
        values = dictionary(entry(figures, corner, f"{path} corners"), f"{path} {corner}")
        value = number(entry(values, "pole_frequency", f"{path} {corner}"), f"{corner} pole_frequency")
        if value <= 0:
            raise CheckFailed(f"{corner} pole_frequency = {value} is not above 0")
        result[corner] = value
    extra = sorted(set(figures) - set(corners))
    if extra:
        raise CheckFailed(f"{path} has corners that Ammos does not name: {', '.join(extra)}")
    return result


def fastest_corner(frequencies):
    """Corner with the highest predicted pole frequency; a tie is undecided."""
    if not frequencies:
        raise CheckFailed("no corners to choose from")
    ranked = sorted(frequencies.items(), key=lambda item: item[1], reverse=True)
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise CheckFailed(f"{ranked[0][0]} and {ranked[1][0]} tie at {ranked[0][1]} Hz")
    return ranked[0][0]


# Corner conditions from Ammos and its kit tables
#
# tclsh reading stdin reports an error and goes on with the next command, so
# the script is wrapped in catch.
CONDITIONS_SCRIPT = r"""
if {[catch {
    lappend auto_path [file join $::env(AMMOS_HOME) ammos]
    package require ammos
    source [file join $::env(AMMOS_HOME) kit sg13g2 gmid sweep.tcl]
    source [file join $::env(AMMOS_HOME) kit sg13g2 units sweep.tcl]
    set spec [::ammos::build::read_data [file join $::env(AMMOS_CHIP) spec.tcl]]
    puts [list corners $::ammos::resonator::corner_names]
    foreach corner $::ammos::resonator::corner_names {
        set mos [::ammos::gmid::sweep::corner $corner]
        lassign [::ammos::units::conditions $corner] res cap temperature
        puts [list $corner [list mos [lindex $mos 0] res $res cap $cap \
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


def corner_conditions(build):
    """Kit sections, temperature and supply of every corner that Ammos names, in its order."""
    environment = dict(os.environ, AMMOS_HOME=str(ROOT), AMMOS_CHIP=str(build))
    report("running tclsh for the corner conditions")
    run = subprocess.run(["tclsh"], input=CONDITIONS_SCRIPT, capture_output=True, text=True,
                         env=environment, cwd=ROOT)
    if run.returncode:
        raise CheckFailed(f"tclsh failed ({run.returncode}): {run.stderr.strip()}")
    lines = {}
    for line in run.stdout.splitlines():
        pair = words(line)
        if len(pair) != 2:
            raise CheckFailed(f"cannot read tclsh line {line!r}")
        lines[pair[0]] = pair[1]
    result = {}
    for corner in words(entry(lines, "corners", "tclsh output")):
        what = f"conditions of {corner}"
        values = dictionary(entry(lines, corner, "tclsh output"), what)
        temperatures = {number(entry(values, key, what), f"{corner} {key}")
                        for key in ("temperature", "mos_temperature", "model_temperature")}
        if len(temperatures) != 1:
            raise CheckFailed(f"the kit tables and OA1's model disagree on the temperature at {corner}")
        result[corner] = {"mos": entry(values, "mos", what), "res": entry(values, "res", what),
                          "cap": entry(values, "cap", what), "temperature": temperatures.pop(),
                          "vdd": number(entry(values, "vdd", what), f"{corner} vdd")}
    return result


# Bench inputs from the build

def passives_at(loopfilter, corner):
    """Loop-filter components scaled by the corner's resistor and capacitor ratios."""
    components = dictionary(entry(loopfilter, "components", "loopfilter.tcl"), "components")
    corners = dictionary(entry(loopfilter, "corners", "loopfilter.tcl"), "loopfilter corners")
    ratios = dictionary(entry(corners, corner, "loopfilter corners"), f"corner {corner}")
    resistor = number(entry(ratios, "resistor", f"corner {corner}"), f"{corner} resistor")
    capacitor = number(entry(ratios, "capacitor", f"corner {corner}"), f"{corner} capacitor")
    result = {}
    for name in PASSIVES:
        value = number(entry(components, name, "components"), name)
        if value <= 0 or resistor <= 0 or capacitor <= 0:
            raise CheckFailed(f"{name} = {value} at ratios {resistor}, {capacitor} is not above 0")
        result[name] = value * (resistor if name in RESISTORS else capacitor)
    return result


def bias_lines(bench):
    """The ota_ac bench's IBIAS lines, which track an rppd reference at the corner."""
    if not Path(bench).is_file():
        raise CheckFailed(f"{bench} is missing; build the chip first")
    found = {}
    for line in Path(bench).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in BIAS_ELEMENTS:
            if words[0].lower() in found:
                raise CheckFailed(f"{bench} gives {words[0]} twice")
            found[words[0].lower()] = line.strip()
    for name in BIAS_ELEMENTS:
        if name not in found:
            raise CheckFailed(f"{bench} has no {name}, so IBIAS cannot follow it")
    return [found[name] for name in BIAS_ELEMENTS]


def stage_deck(corner, conditions, netlist, parts, bias, input_cm, output_cm):
    value = {name: repr(parts[name]) for name in PASSIVES}
    bias_text = "\n".join(bias)
    return f"""\
resonator stage with ota1 at {corner}
.lib cornerMOSlv.lib {conditions['mos']}
.lib cornerRES.lib {conditions['res']}
.lib cornerCAP.lib {conditions['cap']}
.temp {conditions['temperature']!r}
.include {netlist}

* supplies and references
vdd VDD 0 {conditions['vdd']!r}
vss VSS 0 0
vcm VCM 0 {output_cm!r}
vvirtual virtual 0 {output_cm!r}
{bias_text}

* differential drive around the input common mode
vdp inp 0 dc {input_cm!r} ac 0.5
vdn inn 0 dc {input_cm!r} ac 0.5 180

* OA1 with its sense ports on the outputs
xdut xn xp OUTP OUTN OUTP OUTN VCM IBIAS VDD VSS ota1

* resonator passives at the corner
rip inp xp {value['Ri']}
rin inn xn {value['Ri']}
r1p OUTP xp {value['R1']}
c1p OUTP xp {value['C1']}
r1n OUTN xn {value['R1']}
c1n OUTN xn {value['C1']}
r3p OUTP mp {value['R3']}
c2p mp xn {value['C2']}
r3n OUTN mn {value['R3']}
c2n mn xp {value['C2']}

* the integrator's R4 and Cf to OA2's virtual ground
r4p OUTP virtual {value['R4']}
cfp OUTP virtual {value['Cf']}
r4n OUTN virtual {value['R4']}
cfn OUTN virtual {value['Cf']}

* start the operating point at the common modes and give Newton more iterations, since
* at ff_cold the closed loop otherwise falls back to gmin and source stepping, which warn
.nodeset v(OUTP)={output_cm!r} v(OUTN)={output_cm!r} v(mp)={output_cm!r} v(mn)={output_cm!r}
+ v(xp)={input_cm!r} v(xn)={input_cm!r}
.option itl1=2000

* 1 TOhm from every node to ground, because gmin stepping otherwise meets a
* singular matrix inside the rppd segment chains of OA1's cascode leg at tt
.option rshunt=1e12

.control
set num_threads=1
set numdgt=15
op
ac dec {POINTS_PER_DECADE} {START_HZ!r} {STOP_HZ!r}
let response = v(OUTP) - v(OUTN)
wrdata response.dat response
.endc
.end
"""


# ngspice

def run_ngspice(folder, deck):
    """Run a deck in its own folder with the kit's .spiceinit and return response.dat."""
    ngspice_run.run(folder, "stage.sp", deck, CheckFailed, report)
    output = Path(folder) / "response.dat"
    if not output.is_file():
        raise CheckFailed(f"ngspice wrote no {output}")
    return output


def read_response(path):
    """Frequencies and the complex response from wrdata's three columns."""
    rows = []
    for index, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise CheckFailed(f"{path}:{index}: expected frequency, real and imaginary: {line.strip()!r}")
        rows.append([number(field, f"{path}:{index}") for field in fields])
    if len(rows) < 2:
        raise CheckFailed(f"{path} holds {len(rows)} rows, too few for a sweep")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# Measurement

def crossing(frequencies, response):
    """First frequency at which the phase, relative to the DC phase, reaches -90 degrees.

    The DC phase is 0 or 180 degrees, whichever lies nearer the first point.
    The phase is unwrapped along the sweep and interpolated linearly in log f.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequencies.shape != response.shape or len(frequencies) < 2:
        raise CheckFailed("the sweep needs at least two points with one response each")
    if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(response)):
        raise CheckFailed("the sweep holds a value that is not finite")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise CheckFailed("the frequencies must be above 0 and rise")
    if np.any(response == 0):
        raise CheckFailed("the response is zero at a point of the sweep, so it has no phase")

    reference = 1.0 if response[0].real > 0 else -1.0
    start = math.degrees(abs(np.angle(response[0] * reference)))
    if not start < START_LIMIT_DEG:
        raise CheckFailed(f"the sweep starts {start:.3g} degrees away from a real DC value at "
                          f"{frequencies[0]:.4g} Hz; start it lower")
    phase = np.degrees(np.unwrap(np.angle(response * reference)))
    reached = np.nonzero(phase <= TARGET_DEG)[0]
    if reached.size == 0:
        raise CheckFailed(f"the phase never reaches {TARGET_DEG:g} degrees; it ends at {phase[-1]:.3f} "
                          f"degrees at {frequencies[-1]:.4g} Hz")
    index = int(reached[0])
    fraction = (phase[index - 1] - TARGET_DEG) / (phase[index - 1] - phase[index])
    low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
    return math.exp(low + fraction * (high - low))


def error_pct(measured, predicted):
    if not (math.isfinite(predicted) and predicted > 0):
        raise CheckFailed(f"the prediction {predicted} Hz is not a frequency above 0")
    return 100.0 * (measured / predicted - 1.0)


def within_limit(measured, predicted):
    # NaN compares false, so an undecided error fails.
    return abs(error_pct(measured, predicted)) <= LIMIT_PCT


def measure(build, corner, folder, conditions):
    """Run the stage at a corner; returns the ngspice crossing and predict.tcl's pole frequency."""
    build = Path(build)
    spec = read_file(build / "spec.tcl")
    loopfilter = read_file(build / "loopfilter.tcl")
    netlist = build / "ota1.spice"
    if not netlist.is_file():
        raise CheckFailed(f"{netlist} is missing; build the chip first")
    corners = tuple(conditions)
    predicted = predicted_frequencies(build / "predict.tcl", corners)[corner]

    parts = passives_at(loopfilter, corner)
    deck = stage_deck(corner, entry(conditions, corner, "corner conditions"), netlist.resolve(), parts,
                      bias_lines(build / "benches" / "ota_ac.sp"),
                      number(entry(spec, "input_cm", "spec.tcl"), "input_cm"),
                      number(entry(spec, "output_cm", "spec.tcl"), "output_cm"))
    measured = crossing(*read_response(run_ngspice(folder, deck)))
    return measured, predicted
