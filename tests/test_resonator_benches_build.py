# Pole and supply benches of the build on the stand-in resonator

import os
import subprocess
import sys
import tomllib
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

import second_simulation as second
import standin_bench as standin

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("AMMOS_BUILD") or ROOT / "build") / "mems_mic_20k"
CHECKS = BUILD / "checks" / "resonator_benches"
LIMITS = ROOT / "signoff" / "resonator.limits.toml"
CORNERS = ("tt", "ff_cold")

# The second simulation draws the exact values and a finer sweep
SECOND_LIMIT_PCT = 0.5

# The sizing's supply current, raised by the bench's 5 %
SUPPLY_LIMIT_PCT = 2.0

# With C2 halved, the crossing lies within this of the ideal-opamp value
HALVED_LIMIT_PCT = 10.0


@lru_cache(maxsize=None)
def conditions():
    return second.corner_conditions(BUILD)


def row(name):
    rows = [entry for entry in tomllib.loads(LIMITS.read_text()).get("spec", []) if entry.get("name") == name]
    assert len(rows) == 1, f"{LIMITS} must hold one {name} row"
    return rows[0]


def pole_error(log, corner):
    """f0_error_pct as the post script prints it for this log and corner."""
    environment = dict(os.environ, SIGNOFF_CORNER=corner)
    result = subprocess.run([sys.executable, str(ROOT / "ammos" / "pole_check.py"), str(BUILD / "predict.tcl"),
                             "--log", str(log)], capture_output=True, text=True, env=environment, cwd=ROOT)
    print(result.stdout.strip(), result.stderr.strip())
    assert result.returncode == 0
    return standin.figure_text(result.stdout, "f0_error_pct")


# Supply current of the sized OA1 at each corner, from its model
SUPPLY_SCRIPT = r"""
if {[catch {
    lappend auto_path [file join $::env(AMMOS_HOME) ammos]
    package require ammos
    set sizing [::ammos::build::read_data [file join $::env(AMMOS_CHIP) sizing.tcl]]
    set loopfilter [::ammos::build::read_data [file join $::env(AMMOS_CHIP) loopfilter.tcl]]
    set tables [::ammos::gmid::read]
    foreach corner $::env(AMMOS_CORNERS) {
        puts [list $corner [dict get [::ammos::ota::model [dict get $sizing sizes] $loopfilter $tables $corner] idd]]
    }
}]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0
"""


@lru_cache(maxsize=None)
def model_supply():
    environment = dict(os.environ, AMMOS_HOME=str(ROOT), AMMOS_CHIP=str(BUILD), AMMOS_CORNERS=" ".join(CORNERS))
    standin.report("running tclsh for the sizing's supply current")
    result = subprocess.run(["tclsh"], input=SUPPLY_SCRIPT, capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        corner, value = line.split()
        values[corner] = second.number(value, f"{corner} idd") * 1e6
    return values


@pytest.mark.parametrize("corner", CORNERS)
def test_pole(corner):
    log = standin.simulate(BUILD, "pole", corner, CHECKS / f"pole_{corner}", conditions())
    measured = standin.figure(log, "f0_hz")
    error = pole_error(log, corner)
    pole_row = row("pole_frequency")

    ngspice, predicted = second.measure(BUILD, corner, CHECKS / f"second_{corner}", conditions())
    apart = 100.0 * (measured / ngspice - 1.0)
    print(f"{corner}: pole bench {measured:.2f} Hz, f0_error_pct {error:+.3f} against {predicted:.2f} Hz, "
          f"second simulation {ngspice:.2f} Hz ({apart:+.3f} % apart)")
    assert pole_row["min"] <= error <= pole_row["max"]
    assert abs(apart) <= SECOND_LIMIT_PCT


@pytest.mark.parametrize("corner", CORNERS)
def test_supply(corner):
    log = standin.simulate(BUILD, "supply", corner, CHECKS / f"supply_{corner}", conditions())
    measured = standin.figure(log, "idd_ua")
    expected = 1.05 * model_supply()[corner]
    apart = 100.0 * (measured / expected - 1.0)
    print(f"{corner}: supply bench {measured:.2f} uA, sizing's current raised by 5 % {expected:.2f} uA "
          f"({apart:+.2f} %), row at most {row('supply_current')['max']} uA")
    assert measured <= row("supply_current")["max"]
    assert abs(apart) <= SUPPLY_LIMIT_PCT


# Halved C2 against the ideal-opamp stage
#
# -(R1/Ri)(1 + s R3 C2)/(1 + s (R1 C1 + R3 C2 - R1 C2) + s^2 R1 R3 C1 C2) with
# the stand-in's values and C2 at 7.4335 pF has real poles at 17.8 and 42.3 kHz
# and a zero at 120 kHz, and its phase reaches -90 degrees at 38.79 kHz
# (-65.36 - 42.52 + 17.91 degrees).
def ideal_crossing(c2):
    ri, r1, r3, c1 = 47343.19, 1887055.0, 178243.62, 13.467090e-12
    frequencies = np.logspace(0, 6, 60001)
    s = 2j * np.pi * frequencies
    response = -(r1 / ri) * (1 + s * r3 * c2) / (1 + s * (r1 * c1 + r3 * c2 - r1 * c2) + s * s * r1 * r3 * c1 * c2)
    return second.crossing(frequencies, response)


def test_ideal_crossing_by_hand():
    assert ideal_crossing(14.867021e-12 / 2) == pytest.approx(38794.7, rel=1e-4)


def test_halved_c2_fails_the_row():
    log = standin.simulate(BUILD, "pole", "tt", CHECKS / "pole_tt_halved_c2", conditions(), halve_c2=True)
    measured = standin.figure(log, "f0_hz")
    error = pole_error(log, "tt")
    ideal = ideal_crossing(14.867021e-12 / 2)
    print(f"tt with C2 halved: pole bench {measured:.2f} Hz, f0_error_pct {error:+.2f}, "
          f"ideal opamp {ideal:.2f} Hz")
    pole_row = row("pole_frequency")
    assert not pole_row["min"] <= error <= pole_row["max"]
    assert abs(100.0 * (measured / ideal - 1.0)) <= HALVED_LIMIT_PCT
