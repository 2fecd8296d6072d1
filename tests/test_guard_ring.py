# Guard-ring check on synthetic layouts

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "ammos" / "guard_ring.py"
GENERATOR = ROOT / "tests" / "cases" / "guard_ring_cases.py"


def klayout_python():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE must name the Python that has the klayout module"
    return exe


def run_check(gds, *options):
    result = subprocess.run([klayout_python(), str(CHECK), str(gds), *options],
                            capture_output=True, text=True)
    print(result.stdout, end="")
    print(result.stderr, end="")
    lines = result.stdout.strip().splitlines()
    return result.returncode, lines


def assert_fails(gds, phrase, *options):
    code, lines = run_check(gds, *options)
    assert code == 1, f"exit {code}"
    verdicts = [line for line in lines if line.startswith(("FAIL", "PASS"))]
    assert verdicts == [lines[-1]], "expected one verdict line, at the end"
    assert lines[-1].startswith("FAIL guard ring: ")
    assert phrase in lines[-1]


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring_cases")
    result = subprocess.run([klayout_python(), str(GENERATOR), "synthetic", str(folder)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, "case generator failed"
    return folder


# Layouts that must pass
@pytest.mark.parametrize("name", [
    "intact",
    "intact_rotated",
    "intact_ring_in_pair",
    "intact_label_metal1",
    "intact_label_metal3",
    "intact_label_topmetal1",
    "gate_just_inside",
    "two_rings_inner_tied",
    "two_rings_outer_tied",
    "two_rings_inner_open",
])
def test_passes(cases, name):
    code, lines = run_check(cases / f"{name}.gds")
    assert code == 0, f"exit {code}"
    assert lines[-1].startswith("PASS guard ring around ota1_pair")
    assert not any(line.startswith("FAIL") for line in lines)


def test_reports_findings(cases):
    code, lines = run_check(cases / "intact.gds")
    text = "\n".join(lines)
    assert code == 0
    assert "gates: 12 in ota1_pair, 12 in ota1" in text
    assert "ring bbox (7.400, 7.100; 29.600, 17.900) um" in text
    assert "net labels: VSS" in text


# Layouts that must fail
@pytest.mark.parametrize("name, phrase, options", [
    ("no_ring", "no ring", []),
    ("ring_in_nwell", "no ring", []),
    ("ring_nplus", "no ring", []),
    ("gap_wide", "ring open (a gap)", []),
    ("gap_one_grid", "ring open (a gap)", []),
    ("gap_one_dbu", "ring open (a gap)", []),
    ("gap_psd_one_grid", "ring open (a gap)", []),
    ("gap_corner", "ring open (a gap)", []),
    ("gate_outside", "ring not around every gate", []),
    ("gate_just_outside", "ring not around every gate", []),
    ("pair_twice", "ring not around every gate", []),
    ("untied_no_via", "ring not tied to VSS", []),
    ("untied_no_cont", "ring not tied to VSS", []),
    ("untied_topvia1_on_mim", "ring not tied to VSS", []),
    ("untied_label_in_pair", "ring not tied to VSS", []),
    ("tied_to_vdd", "ring not tied to VSS", []),
    ("two_rings_none_tied", "ring not tied to VSS", []),
    ("intact", "ring not tied to VDD", ["--net", "VDD"]),
    ("pair_not_placed", "missing cell ota1_pair in ota1", []),
    ("missing_pair", "missing cell ota1_pair", []),
    ("intact", "missing cell ota2", ["--top", "ota2"]),
    ("intact", "missing cell ota1_array", ["--pair", "ota1_array"]),
    ("no_gates", "no gates", []),
])
def test_fails(cases, name, phrase, options):
    assert_fails(cases / f"{name}.gds", phrase, *options)


# The wide gap is cut 1 um high from y = 12.5 um across the ring's right side,
# which runs from x = 29.0 to 29.6 um.
def test_gap_location(cases):
    code, lines = run_check(cases / "gap_wide.gds")
    assert code == 1, f"exit {code}"
    assert lines[-1] == ("FAIL guard ring: ring open (a gap): substrate tap around the pair at "
                         "(7.400, 7.100; 29.600, 17.900) um is not closed near "
                         "(29.000, 12.500; 29.600, 13.500) um")


# Files that must not read
@pytest.mark.parametrize("name", [
    "random_bytes",
    "random_after_header",
    "empty",
    "truncated_half",
    "truncated_end",
])
def test_garbled_fails(cases, name):
    assert_fails(cases / f"{name}.gds", "unreadable GDS")


def test_missing_file_fails(tmp_path):
    assert_fails(tmp_path / "ota1.gds", "missing file")
