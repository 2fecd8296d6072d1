# Pole post script

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "ammos" / "pole_check.py"
CASES = ROOT / "tests" / "cases" / "pole"
LIMITS = ROOT / "signoff" / "resonator.limits.toml"


def run(predict, log=None, corner="tt", folder=None):
    """Run the script as signoff does; returns the exit code, stdout and stderr."""
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_CORNER", "SIGNOFF_DIR")}
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, str(SCRIPT), str(predict)]
    if log is not None:
        command += ["--log", str(log)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)
    print(f"pole_check {Path(predict).name} {Path(log).name if log else '(SIGNOFF_DIR)'} at {corner}: "
          f"exit {result.returncode}, {result.stdout.strip()} {result.stderr.strip()}")
    return result.returncode, result.stdout, result.stderr


def error_figure(stdout):
    values = re.findall(r"^f0_error_pct = (\S+)$", stdout, re.MULTILINE)
    assert len(values) == 1, f"expected one f0_error_pct line in {stdout!r}"
    return float(values[0])


def row_limits():
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])
            if row.get("name") == "pole_frequency"]
    assert len(rows) == 1, f"{LIMITS} must hold one pole_frequency row"
    return rows[0]["min"], rows[0]["max"]


def meets_row(value):
    low, high = row_limits()
    return low <= value <= high


# Hand cases
#
# 20600 Hz against 20000 Hz is +3 %; the ratio the other way round would give
# -2.9126 %, and a swapped sign -3 %. At ff_hot, 25000 Hz, the same log is
# -17.6 %, and 24250 Hz is -3 % there and +21.25 % against tt.

def test_hand_case():
    code, stdout, _ = run(CASES / "predict.tcl", CASES / "f0_20600.out", "tt")
    assert code == 0
    assert error_figure(stdout) == pytest.approx(3.0, abs=1e-4)


@pytest.mark.parametrize("log, corner, expected", [
    ("f0_20600.out", "ff_hot", -17.6),
    ("f0_24250.out", "ff_hot", -3.0),
    ("f0_24250.out", "tt", 21.25),
])
def test_corner_is_the_one_named(log, corner, expected):
    code, stdout, _ = run(CASES / "predict.tcl", CASES / log, corner)
    assert code == 0
    assert error_figure(stdout) == pytest.approx(expected, abs=1e-4)


# Row limits of +-5 %, each side just past and just inside

@pytest.mark.parametrize("log, expected, inside", [
    ("f0_21001.out", 5.005, False),
    ("f0_20999.out", 4.995, True),
    ("f0_18999.out", -5.005, False),
    ("f0_19001.out", -4.995, True),
])
def test_row_limits(log, expected, inside):
    code, stdout, _ = run(CASES / "predict.tcl", CASES / log, "tt")
    assert code == 0
    value = error_figure(stdout)
    assert value == pytest.approx(expected, abs=1e-4)
    assert meets_row(value) == inside


def test_limits_file_row():
    assert row_limits() == (-5, 5)


# Refused inputs print no figure and exit non-zero

@pytest.mark.parametrize("predict, log, corner, message", [
    ("predict_without_ff_hot.tcl", "f0_20600.out", "ff_hot", "has no corner ff_hot"),
    ("predict_unbalanced.tcl", "f0_20600.out", "tt", "unbalanced"),
    ("predict_word.tcl", "f0_20600.out", "tt", "is not a number"),
    ("predict_no_pole.tcl", "f0_20600.out", "tt", "has no pole_frequency at tt"),
    ("predict_twice.tcl", "f0_20600.out", "tt", "gives corners 2 times"),
    ("predict_missing.tcl", "f0_20600.out", "tt", "is missing"),
    ("predict.tcl", "f0_failed.out", "tt", "has no f0_hz line"),
    ("predict.tcl", "f0_word.out", "tt", "is not a number"),
    ("predict.tcl", "f0_empty.out", "tt", "is garbled"),
    ("predict.tcl", "f0_nan.out", "tt", "is not a frequency above 0"),
    ("predict.tcl", "f0_negative.out", "tt", "is not a frequency above 0"),
    ("predict.tcl", "f0_twice.out", "tt", "gives f0_hz 2 times"),
    ("predict.tcl", "f0_trailing.out", "tt", "is garbled"),
    ("predict.tcl", "f0_missing.out", "tt", "is missing"),
    ("predict.tcl", "f0_20600.out", None, "SIGNOFF_CORNER is not set"),
])
def test_refused(predict, log, corner, message):
    code, stdout, stderr = run(CASES / predict, CASES / log, corner)
    assert code != 0
    assert "f0_error_pct" not in stdout
    assert message in stderr


def test_log_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "f0_20600.out", tmp_path / "run.log")
    code, stdout, _ = run(CASES / "predict.tcl", corner="tt", folder=tmp_path)
    assert code == 0
    assert error_figure(stdout) == pytest.approx(3.0, abs=1e-4)


def test_no_signoff_dir():
    code, stdout, stderr = run(CASES / "predict.tcl", corner="tt")
    assert code != 0
    assert "f0_error_pct" not in stdout
    assert "SIGNOFF_DIR is not set" in stderr


def test_empty_signoff_dir(tmp_path):
    code, stdout, stderr = run(CASES / "predict.tcl", corner="tt", folder=tmp_path)
    assert code != 0
    assert "f0_error_pct" not in stdout
    assert "run.log is missing" in stderr
