# Resonator benches on the stand-in cell

import os
import re
from pathlib import Path

import second_simulation as second
from second_simulation import ngspice_run
from second_simulation import CheckFailed

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "pole" / "resonator_standin.spice"

# C2 as the stand-in draws it, for the halved copy
C2_TEXT = "14.867021e-12"
NGSPICE_TIMEOUT_S = 600


def report(message):
    print(f"standin bench: {message}", flush=True)


def ratios(loopfilter, corner):
    """Resistor and capacitor ratios of the network at a corner."""
    corners = second.dictionary(second.entry(loopfilter, "corners", "loopfilter.tcl"), "loopfilter corners")
    values = second.dictionary(second.entry(corners, corner, "loopfilter corners"), f"corner {corner}")
    return tuple(second.number(second.entry(values, name, f"corner {corner}"), f"{corner} {name}")
                 for name in ("resistor", "capacitor"))


def standin_text(halve_c2=False):
    text = STANDIN.read_text()
    if not halve_c2:
        return text
    if text.count(C2_TEXT) != 2:
        raise CheckFailed(f"{STANDIN} does not give C2 as {C2_TEXT} on both sides")
    return text.replace(C2_TEXT, repr(float(C2_TEXT) / 2))


def deck(bench, corner, conditions, scale, netlist, standin):
    """The bench with the corner's models and the cells, in place of what signoff adds."""
    lines = Path(bench).read_text().splitlines()
    if not lines or lines[0].startswith("*"):
        raise CheckFailed(f"{bench} has no title line")
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = [
        f"* {Path(bench).stem} on the resonator stand-in at {corner}",
        f".lib {models / 'cornerMOSlv.lib'} {conditions['mos']}",
        f".lib {models / 'cornerRES.lib'} {conditions['res']}",
        f".lib {models / 'cornerCAP.lib'} {conditions['cap']}",
        f".temp {conditions['temperature']!r}",
        f".param vdd={conditions['vdd']!r} rscale={scale[0]!r} cscale={scale[1]!r}",
        f".include {Path(netlist).resolve()}",
        f".include {Path(standin).resolve()}",
    ]
    return "\n".join(header + lines[1:]) + "\n"


def run(folder, text):
    """Run a deck in a fresh folder with the kit's .spiceinit; every warning fails."""
    ngspice_run.run(folder, "run.sp", text, CheckFailed, report, NGSPICE_TIMEOUT_S)
    return Path(folder) / "run.log"


def figure_text(text, name):
    """The one value printed as 'name = number' in a text."""
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise CheckFailed(f"{name} is printed {len(values)} times")
    return second.number(values[0], name)


def figure(log, name):
    return figure_text(Path(log).read_text(), name)


def simulate(build, bench, corner, folder, conditions, halve_c2=False):
    """Run one bench of the build on the stand-in at a corner; returns the log."""
    build = Path(build)
    netlist = build / "ota1.spice"
    path = build / "benches" / f"{bench}.sp"
    for needed in (netlist, path):
        if not needed.is_file():
            raise CheckFailed(f"{needed} is missing; build the chip first")
    folder = Path(folder)
    scale = ratios(second.read_file(build / "loopfilter.tcl"), corner)
    folder.parent.mkdir(parents=True, exist_ok=True)
    standin = folder.parent / f"{folder.name}_standin.spice"
    standin.write_text(standin_text(halve_c2))
    text = deck(path, corner, second.entry(conditions, corner, "corner conditions"), scale, netlist, standin)
    return run(folder, text)
