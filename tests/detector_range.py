# Linear range of one degenerated CMFB detector pair

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import second_simulation as second
from second_simulation import ngspice_run
from second_simulation import CheckFailed, dictionary, entry, number, read_file

ROOT = Path(__file__).resolve().parents[1]
LINEARITY = 0.8
TOLERANCE = 0.2
STEP = 0.5e-3
LEAST_ROWS = 21

# Pins of the pair M11, M12 and its half tails M15, M21 as ota1 draws them
PINS = {
    "XMB2": ("IBIAS", "IBIAS", "VSS", "VSS"),
    "XM11": ("cmfb", "SENSEP", "cta", "VSS"),
    "XM12": ("cmr", "VCM", "cra", "VSS"),
    "XM15": ("cta", "IBIAS", "VSS", "VSS"),
    "XM21": ("cra", "IBIAS", "VSS", "VSS"),
}
LINE_START = "cta"
LINE_END = "cra"

# Sizing's drain voltages and tail current at a corner
#
# tclsh reading stdin reports an error and goes on with the next command, so
# the script is wrapped in catch.
SIZING_SCRIPT = r"""
if {[catch {
    lappend auto_path [file join $::env(AMMOS_HOME) ammos]
    package require ammos
    if {[info commands ::ammos::gmid::read] eq ""} {
        source [file join $::env(AMMOS_HOME) ammos gmid.tcl]
    }
    set sizing [::ammos::build::read_data [file join $::env(AMMOS_CHIP) sizing.tcl]]
    set point [::ammos::ota::operating_point [dict get $sizing sizes] [::ammos::gmid::read] $::env(AMMOS_CORNER)]
    puts [list cmfb [dict get $point nodes cmfb] cmr [dict get $point nodes cmr] \
        cmtail [dict get $point currents cmtail]]
}]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0
"""


def report(message):
    print(f"detector range: {message}", flush=True)


# Inputs from the build

def sizing_ranges(path):
    """The detector range of every corner in sizing.tcl, V differential at the outputs."""
    detector = dictionary(entry(read_file(path), "detector", f"{path}"), f"{path} detector")
    corners = dictionary(entry(detector, "corners", f"{path} detector"), f"{path} detector corners")
    if not corners:
        raise CheckFailed(f"{path} gives no detector range per corner")
    result = {}
    for corner, text in corners.items():
        value = number(text, f"{corner} detector range")
        if not value > 0:
            raise CheckFailed(f"the detector range at {corner} is {value}, not above 0")
        result[corner] = value
    return result


def sizing_point(build, corner):
    """The sizing's drain voltages of the pair and its tail current at a corner."""
    environment = dict(os.environ, AMMOS_HOME=str(ROOT), AMMOS_CHIP=str(build), AMMOS_CORNER=corner)
    report(f"running tclsh for the sizing's operating point at {corner}")
    run = subprocess.run(["tclsh"], input=SIZING_SCRIPT, capture_output=True, text=True,
                         env=environment, cwd=ROOT)
    if run.returncode:
        raise CheckFailed(f"tclsh failed ({run.returncode}): {run.stderr.strip()}")
    values = dictionary(run.stdout.strip(), "the sizing's operating point")
    return {key: number(entry(values, key, "the sizing's operating point"), key)
            for key in ("cmfb", "cmr", "cmtail")}


def pair_lines(netlist_text):
    """The pair's devices, the bias diode and the line between the half tails, from the ota1 subcircuit."""
    lines = {}
    segments = []
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        name = fields[0]
        if name in PINS:
            if name in lines:
                raise CheckFailed(f"the ota1 netlist gives {name} twice")
            if tuple(fields[1:5]) != PINS[name] or len(fields) < 6 or fields[5] != "sg13_lv_nmos":
                raise CheckFailed(f"{name} is not drawn as expected: {line.strip()!r}")
            lines[name] = line.strip()
        elif re.fullmatch(r"XRDA\d+", name):
            if len(fields) < 5 or fields[4] != "rppd":
                raise CheckFailed(f"{name} is not an rppd segment: {line.strip()!r}")
            segments.append((fields[1], fields[2], line.strip()))
    missing = [name for name in PINS if name not in lines]
    if missing:
        raise CheckFailed(f"the ota1 netlist has no {', '.join(missing)}")

    # Walk the line from one source to the other
    chain, node = [], LINE_START
    remaining = list(segments)
    while node != LINE_END:
        following = [segment for segment in remaining if segment[0] == node]
        if len(following) != 1:
            raise CheckFailed(f"the RDA line does not run from {LINE_START} to {LINE_END}; it stops at {node}")
        remaining.remove(following[0])
        chain.append(following[0][2])
        node = following[0][1]
    if remaining:
        raise CheckFailed(f"the RDA line has segments off its chain: {remaining[0][2]!r}")
    return [lines[name] for name in PINS] + chain


def deck(corner, conditions, devices, bias, output_cm, point, extent):
    """DC sweep of the pair's input with its drains held at the sizing's voltages."""
    device_text = "\n".join(devices)
    bias_text = "\n".join(bias)
    return f"""\
degenerated detector pair of ota1 at {corner}
.lib cornerMOSlv.lib {conditions['mos']}
.lib cornerRES.lib {conditions['res']}
.lib cornerCAP.lib {conditions['cap']}
.temp {conditions['temperature']!r}

* supplies and references
vdd VDD 0 {conditions['vdd']!r}
vss VSS 0 0
vcm VCM 0 {output_cm!r}
{bias_text}

* the pair, its half tails, the line and the bias diode as drawn
{device_text}

* drains held at the sizing's voltages
vda cmfb 0 {point['cmfb']!r}
vdb cmr 0 {point['cmr']!r}

* input of the pair, half the differential output
vin SENSEP VCM 0

.control
set num_threads=1
set numdgt=12
op
let tail = -i(vda) - i(vdb)
echo "tail = $&tail"
dc vin {-extent!r} {extent!r} {STEP!r}
let steer = (i(vdb) - i(vda)) / 2
wrdata steer.dat steer
.endc
.end
"""


def run(folder, text):
    """Run a deck in its own folder with the kit's .spiceinit; any warning or error fails."""
    stdout = ngspice_run.run(folder, "detector.sp", text, CheckFailed, report, 300)
    folder = Path(folder)
    output = folder / "steer.dat"
    if not output.is_file():
        raise CheckFailed(f"ngspice wrote no {output}")
    match = re.search(r"^tail = (\S+)\s*$", stdout, re.MULTILINE)
    if not match:
        raise CheckFailed("ngspice printed no tail current")
    return output, number(match.group(1), "tail current")


def read_sweep(path):
    """Input voltages and steering currents from wrdata's two columns."""
    rows = []
    for index, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise CheckFailed(f"{path}:{index}: expected input and current: {line.strip()!r}")
        rows.append([number(field, f"{path}:{index}") for field in fields])
    if len(rows) < LEAST_ROWS:
        raise CheckFailed(f"{path} holds {len(rows)} rows, fewer than {LEAST_ROWS}")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


# Measurement

def linear_edges(inputs, currents, linearity=LINEARITY):
    """Pair inputs below and above rest at which the incremental gm falls to linearity times its gm at rest.

    The gm is the slope of the steering current (half the difference of the
    drain currents) against the pair's input, by central differences. Each
    edge is interpolated linearly between the points around it.
    """
    inputs = np.asarray(inputs, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if inputs.shape != currents.shape or inputs.ndim != 1 or len(inputs) < LEAST_ROWS:
        raise CheckFailed(f"the sweep needs at least {LEAST_ROWS} points with one current each")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(currents)):
        raise CheckFailed("the sweep holds a value that is not finite")
    if np.any(np.diff(inputs) <= 0):
        raise CheckFailed("the sweep's input must rise")
    if not inputs[0] < 0 < inputs[-1]:
        raise CheckFailed("the sweep must run through 0")
    gm = np.gradient(currents, inputs)
    rest = float(np.interp(0.0, inputs, gm))
    if not rest > 0:
        raise CheckFailed(f"the pair's gm at rest is {rest}, not above 0")
    ratio = gm / rest
    edges = {}
    for side, order in (("plus", np.nonzero(inputs > 0)[0]), ("minus", np.nonzero(inputs < 0)[0][::-1])):
        previous = int(np.argmin(np.abs(inputs)))
        edge = None
        for index in order:
            if ratio[index] <= linearity:
                fraction = (ratio[previous] - linearity) / (ratio[previous] - ratio[index])
                edge = inputs[previous] + fraction * (inputs[index] - inputs[previous])
                break
            previous = index
        if edge is None:
            raise CheckFailed(f"the pair's gm stays above {linearity} of its gm at rest on the {side} side "
                              f"of the sweep; sweep wider")
        edges[side] = abs(float(edge))
    return rest, edges


def error(measured, predicted):
    if not (math.isfinite(predicted) and predicted > 0):
        raise CheckFailed(f"the sizing's range {predicted} V is not above 0")
    if not math.isfinite(measured):
        raise CheckFailed(f"the measured range {measured} V is not finite")
    return measured / predicted - 1.0


def within(measured, predicted, tolerance=TOLERANCE):
    # NaN compares false, so an undecided error fails.
    return abs(error(measured, predicted)) <= tolerance


def measure(build, corner, folder, conditions):
    """Simulate the pair of a build at a corner; returns the figures and the sizing's range."""
    build = Path(build)
    spec = read_file(build / "spec.tcl")
    predicted = entry(sizing_ranges(build / "sizing.tcl"), corner, "sizing.tcl detector corners")
    netlist = build / "ota1.spice"
    if not netlist.is_file():
        raise CheckFailed(f"{netlist} is missing; build the chip first")
    point = sizing_point(build, corner)

    # Sweep half as far again as the sizing's range, which is twice the pair's edge
    extent = round(1.5 * predicted / STEP) * STEP
    text = deck(corner, entry(conditions, corner, "corner conditions"), pair_lines(netlist.read_text()),
                second.bias_lines(build / "benches" / "ota_ac.sp"),
                number(entry(spec, "output_cm", "spec.tcl"), "output_cm"), point, extent)
    path, tail = run(folder, text)
    rest, edges = linear_edges(*read_sweep(path))

    # The range is a differential output, and each pair sees half of it
    figures = {"rest_gm": rest, "tail": tail, "sizing_tail": 2.0 * point["cmtail"], "predicted": predicted,
               "plus": 2.0 * edges["plus"], "minus": 2.0 * edges["minus"]}
    report(f"{corner}: gm at rest {rest * 1e6:.3f} uS, tails {tail * 1e6:.3f} uA "
           f"(sizing {figures['sizing_tail'] * 1e6:.3f} uA), range {figures['plus']:.4f} V above rest and "
           f"{figures['minus']:.4f} V below, sizing {predicted:.4f} V "
           f"({100 * error(figures['plus'], predicted):+.1f} % and {100 * error(figures['minus'], predicted):+.1f} %)")
    return figures
