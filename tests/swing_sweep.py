# OA1 under the design swing

import math
import re
from pathlib import Path

import second_simulation as second
from second_simulation import ngspice_run
from second_simulation import CheckFailed, dictionary, entry, number, read_file

SWING_FACTOR = 1.25
CM_LIMIT = 20e-3
HEADROOM = 50e-3
POINTS = ("rest", "plus", "minus")
STEPS = 10
DEVICE = re.compile(r"^X(M\w+)\s.*\s(sg13_lv_[np]mos)\s", re.MULTILINE)
LINE = re.compile(r"^(rest|plus|minus)\s+(\S+)\s*=\s*(\S+)\s*$")


def report(message):
    print(f"swing sweep: {message}", flush=True)


def design_swing(path):
    """The design swing in predict.tcl, in V differential peak."""
    value = number(entry(read_file(path), "design_swing", f"{path}"), "design_swing")
    if not value > 0:
        raise CheckFailed(f"design_swing = {value} is not above 0")
    return value


def devices(netlist_text):
    """MOS instances of the ota1 netlist and their kit models, in netlist order."""
    found = DEVICE.findall(netlist_text)
    if not found:
        raise CheckFailed("the ota1 netlist holds no MOS devices")
    return found


def deck(corner, conditions, netlist, parts, bias, input_cm, output_cm, differential, mos):
    """DC deck that holds OA1's outputs at rest and sweeps them to plus and minus the differential by feedback."""
    saves = ["save v(OUTP) v(OUTN) v(VCM)"]
    for name, model in mos:
        handle = f"@n.xdut.x{name.lower()}.n{model}"
        saves.append(f"save {handle}[vds] {handle}[vdss]")
    blocks = []
    for end, points in ((differential, (("rest", 0), ("plus", STEPS))), (-differential, (("minus", STEPS),))):
        blocks.append(f"dc vdiff 0 {end!r} {end / STEPS!r}")
        for label, index in points:
            blocks += [f"let cm = (v(OUTP)[{index}] + v(OUTN)[{index}]) / 2 - v(VCM)[{index}]",
                       f"let dif = v(OUTP)[{index}] - v(OUTN)[{index}]",
                       f"echo \"{label} cm = $&cm\"", f"echo \"{label} dif = $&dif\""]
            for name, model in mos:
                handle = f"@n.xdut.x{name.lower()}.n{model}"
                blocks += [f"let margin = abs({handle}[vds][{index}]) - abs({handle}[vdss][{index}])",
                           f"echo \"{label} {name} = $&margin\""]
    bias_text = "\n".join(bias)
    body = "\n".join(saves + blocks)
    return f"""\
ota1 under a differential output swing at {corner}
.lib cornerMOSlv.lib {conditions['mos']}
.lib cornerRES.lib {conditions['res']}
.lib cornerCAP.lib {conditions['cap']}
.temp {conditions['temperature']!r}
.include {netlist}

* supplies and references
vdd VDD 0 {conditions['vdd']!r}
vss VSS 0 0
vcm VCM 0 {output_cm!r}
vic cmin 0 {input_cm!r}
{bias_text}

xdut INP INN OUTP OUTN OUTP OUTN VCM IBIAS VDD VSS ota1

* the chip's resistive load at the corner
r1p OUTP cmin {parts['R1']!r}
r1n OUTN cmin {parts['R1']!r}
r4p OUTP cmin {parts['R4']!r}
r4n OUTN cmin {parts['R4']!r}

* hold OUTP - OUTN at v(dref) through the inputs
vdiff dref 0 0
bfp INP cmin v = 0.5 * (v(OUTN) - v(OUTP) + v(dref))
bfn INN cmin v = 0.5 * (v(OUTP) - v(OUTN) - v(dref))

* Start at the common modes and walk to each extreme in steps, because a
* fresh operating point at an extreme falls back to gmin stepping. Shunt
* every node with 1 TOhm, because gmin stepping can otherwise meet a singular
* matrix inside a chain of rppd segments.
.nodeset v(OUTP)={output_cm!r} v(OUTN)={output_cm!r} v(INP)={input_cm!r} v(INN)={input_cm!r}
.option itl1=2000 rshunt=1e12

.control
set num_threads=1
set numdgt=8
{body}
.endc
.end
"""


def parse(text, names):
    """Per point: cm, dif and every device's margin; every value must be there exactly once."""
    points = {label: {} for label in POINTS}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        label, key, value = match.groups()
        if key in points[label]:
            raise CheckFailed(f"ngspice printed {label} {key} twice")
        points[label][key] = number(value, f"{label} {key}")
    for label in POINTS:
        for key in ("cm", "dif") + tuple(names):
            if key not in points[label]:
                raise CheckFailed(f"ngspice printed no {label} {key}")
    return points


def worst_cm(points):
    """The point and CM error of largest magnitude at the swing's extremes; a tie keeps the first."""
    label = max(("plus", "minus"), key=lambda name: abs(points[name]["cm"]))
    return label, points[label]["cm"]


def least_margin(points, names):
    """The point, device and margin of the least |Vds| - vdsat over every point; a tie keeps the first."""
    best = None
    for label in POINTS:
        for name in names:
            value = points[label][name]
            if best is None or value < best[2]:
                best = (label, name, value)
    if best is None:
        raise CheckFailed("no devices to judge")
    return best


def judge(points, names, differential):
    """Figures of one corner and whether each meets its limit; a value that is not finite fails."""
    for label in POINTS:
        for key in ("cm", "dif") + tuple(names):
            if not math.isfinite(points[label][key]):
                raise CheckFailed(f"{label} {key} = {points[label][key]} is not finite")
    for label, wanted in zip(("plus", "minus"), (differential, -differential)):
        if not abs(points[label]["dif"] - wanted) <= 0.01 * abs(differential):
            raise CheckFailed(f"the {label} point reached {points[label]['dif']:.4f} V against {wanted:.4f} V")
    where, error = worst_cm(points)
    point, device, margin = least_margin(points, names)
    return {"cm_rest": points["rest"]["cm"], "cm_worst": error, "cm_where": where,
            "margin": margin, "margin_device": device, "margin_where": point,
            "cm_ok": abs(error) <= CM_LIMIT, "margin_ok": margin >= HEADROOM}


def run(folder, text):
    """Run a deck in its own folder with the kit's .spiceinit; any warning or error fails."""
    return ngspice_run.run(folder, "swing.sp", text, CheckFailed, report, 300)


def measure(build, corner, folder, conditions, swing=None):
    """Judge OA1 of a build at one corner under SWING_FACTOR times the design swing."""
    build = Path(build)
    spec = read_file(build / "spec.tcl")
    loopfilter = read_file(build / "loopfilter.tcl")
    netlist = build / "ota1.spice"
    if not netlist.is_file():
        raise CheckFailed(f"{netlist} is missing; build the chip first")
    if swing is None:
        swing = design_swing(build / "predict.tcl")
    differential = SWING_FACTOR * swing
    mos = devices(netlist.read_text())
    names = [name for name, _ in mos]
    text = deck(corner, entry(conditions, corner, "corner conditions"), netlist.resolve(),
                second.passives_at(loopfilter, corner), second.bias_lines(build / "benches" / "ota_ac.sp"),
                number(entry(spec, "input_cm", "spec.tcl"), "input_cm"),
                number(entry(spec, "output_cm", "spec.tcl"), "output_cm"), differential, mos)
    figures = judge(parse(run(folder, text), names), names, differential)
    figures["differential"] = differential
    report(f"{corner}: {differential:.3f} V differential, CM error {figures['cm_rest'] * 1e3:+.1f} mV at rest "
           f"and {figures['cm_worst'] * 1e3:+.1f} mV at {figures['cm_where']} (limit {CM_LIMIT * 1e3:g} mV), "
           f"least margin {figures['margin'] * 1e3:.0f} mV ({figures['margin_device']} at "
           f"{figures['margin_where']}, limit {HEADROOM * 1e3:g} mV)")
    return figures
