# Loop-filter checks on small cases

import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "ammos" / "loopfilter_check.py"
CASES = ROOT / "tests" / "cases" / "loopfilter"
FIXTURE = ROOT / "tests" / "fixtures" / "table1.md"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


check = load("loopfilter_check", SCRIPT)
modulator = load("modulator", ROOT / "specs" / "ntf" / "modulator.py")


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new))


@pytest.fixture
def run(capsys):
    """Run the command line in this process and collect its figures."""
    def runner(*arguments):
        code = check.main([str(argument) for argument in arguments])
        output = capsys.readouterr().out
        print(output, end="")
        figures = {}
        for line in output.splitlines():
            match = re.match(r"^(\w+) = (\S+)$", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return code, output, figures
    return runner


@pytest.fixture
def fails(run):
    def checker(arguments, phrase):
        code, output, _ = run(*arguments)
        assert code == 1, f"exit {code}"
        failures = [line for line in output.splitlines() if line.startswith("FAIL ")]
        assert failures, "no FAIL line"
        assert any(phrase in line for line in failures), f"no failure mentions {phrase!r}"
    return checker


def fake_ngspice(tmp_path, monkeypatch, behaviour):
    """An ngspice stand-in on an otherwise empty PATH."""
    folder = tmp_path / "fake_bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"""#!{sys.executable}
import re, sys
behaviour = {behaviour!r}
deck = open(sys.argv[-1]).read()
output = re.search(r"wrdata (\\S+)", deck).group(1)
if behaviour == "error":
    print("Error: unknown subckt: x1")
    sys.exit(1)
if behaviour == "garbled":
    open(output, "w").write("1.0 -2.5e+01 nan-ish\\n")
if behaviour == "short":
    open(output, "w").write("1.0 -2.5e+01\\n")
""")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


# Pulse comparison

def test_pulse_limit_both_ways():
    print("pulse error just inside and just past 1e-3")
    target = np.zeros(64)
    inside = target.copy()
    inside[10] = 0.999e-3
    past = target.copy()
    past[10] = -1.001e-3
    assert check.within(check.largest_difference(inside, target)[0], check.PULSE_LIMIT)
    assert not check.within(check.largest_difference(past, target)[0], check.PULSE_LIMIT)


@pytest.mark.parametrize("first, last", [(2e-3, 1e-4), (1e-4, 2e-3), (-2e-3, 1e-4),
                                         (1e-4, -2e-3)])
def test_pulse_picks_largest_in_either_order(first, last):
    print(f"largest of {first} at sample 1 and {last} at sample 64")
    target = np.linspace(0.0, 100.0, 64)
    measured = target.copy()
    measured[0] += first
    measured[-1] += last
    error, sample = check.largest_difference(measured, target)
    assert error == pytest.approx(max(abs(first), abs(last)), rel=1e-6)
    assert sample == (1 if abs(first) > abs(last) else 64)


def test_pulse_sample_count_mismatch_fails():
    print("63 samples against 64")
    with pytest.raises(check.CheckFailed):
        check.largest_difference(np.zeros(63), np.zeros(64))


def test_zoh_target_matches_closed_form():
    print("scipy target against the coefficient script's closed form")
    coefficients = {"a1": 0.92446, "a2": 0.57654, "a3": 0.065067, "g1": 0.0010539}
    a1, a2, a3, g1 = (coefficients[name] for name in check.COEFFICIENTS)
    closed = modulator.pulse_response((a1, a2, a1 * g1 + a3), g1, 0.0, 0.0, 64)
    np.testing.assert_allclose(check.zoh_target(coefficients), closed, rtol=0.0, atol=1e-9)


# Percent limits

@pytest.mark.parametrize("limit", [check.AC_LIMIT_PCT, check.NOISE_LIMIT_PCT])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_percent_limit_both_ways(limit, sign):
    print(f"{sign * limit} % limit, just inside and just past")
    predicted = 15500.0
    inside = predicted * (1.0 + sign * 0.999 * limit / 100.0)
    past = predicted * (1.0 + sign * 1.001 * limit / 100.0)
    assert check.within(check.percent_error(inside, predicted), limit)
    assert not check.within(check.percent_error(past, predicted), limit)


def test_result_collects_each_failure():
    print("three .ac errors, the middle one past 2 %")
    result = check.Result()
    for name, value in (("f0_error_pct", 1.9), ("fz_error_pct", -2.1), ("gdc_error_pct", 0.0)):
        result.limit(name, value, check.AC_LIMIT_PCT)
    assert len(result.failures) == 1 and "fz_error_pct" in result.failures[0]


def test_resistor_noise_hand_value():
    print("47 kOhm over 20 Hz to 20 kHz at 27 C")
    # sqrt(8 x 1.380649e-23 J/K x 300.15 K x 47e3 Ohm x 19980 Hz) = 5.5796 uV
    assert check.resistor_noise(47e3, (20.0, 20e3)) == pytest.approx(5.5796e-6, rel=1e-4)


# Pole and zero frequency

def second_order(frequencies, pole, quality, zero=None):
    s = 2j * math.pi * frequencies
    w0 = 2 * math.pi * pole
    numerator = 1.0 if zero is None else 1.0 + s / (2 * math.pi * zero)
    return -100.0 * numerator / (1.0 + s / (w0 * quality) + (s / w0) ** 2)


@pytest.mark.parametrize("quality", [0.14, 0.7, 50.0])
def test_pole_frequency_any_q(quality):
    print(f"-90 degree crossing of a second-order response, Q {quality}")
    frequencies = np.logspace(-3, 6, 9001)
    response = second_order(frequencies, 1000.0, quality)
    assert check.pole_frequency(frequencies, response) == pytest.approx(1000.0, rel=1e-3)


def test_pole_frequency_of_lossless_resonator():
    print("-90 degree step of a lossless resonator between two grid points")
    frequencies = np.logspace(0, 6, 6001)
    response = second_order(frequencies, 1234.0, math.inf, zero=20000.0)
    assert check.pole_frequency(frequencies, response) == pytest.approx(1234.0, rel=3e-3)


@pytest.mark.parametrize("first, second", [(300.0, 3000.0), (3000.0, 30000.0)])
def test_pole_frequency_takes_first_crossing(first, second):
    print(f"phase that reaches -90 degrees near {first} Hz and again near {second} Hz")
    frequencies = np.logspace(0, 6, 6001)
    phase = np.full(frequencies.shape, -10.0)
    phase[(frequencies > first) & (frequencies < 2 * first)] = -100.0
    phase[frequencies > second] = -120.0
    response = np.exp(1j * np.radians(phase))
    assert first < check.pole_frequency(frequencies, response) < first * 1.01


def test_pole_frequency_without_crossing_fails():
    print("phase that never reaches -90 degrees")
    frequencies = np.logspace(0, 6, 601)
    response = second_order(frequencies, 1e9, 1.0)
    with pytest.raises(check.CheckFailed, match="never reaches"):
        check.pole_frequency(frequencies, response)


def test_zero_frequency_from_phase():
    print("fz from the phase at a tenth of f0 on a lossless resonator")
    frequencies = np.logspace(-3, 7, 20001)
    response = second_order(frequencies, 15500.0, math.inf, zero=162000.0)
    assert check.zero_frequency(frequencies, response, 15500.0) == pytest.approx(162000.0,
                                                                                 rel=1e-6)


# A double zero at fz2 below the 100 Hz probe leads by 2 atan(100 / fz2):
# 90.6 degrees at 99 Hz, 118.1 at 60 Hz and 168.6 at 10 Hz.
@pytest.mark.parametrize("double_zero", [99.0, 60.0, 10.0])
def test_zero_frequency_lead_past_90_fails(double_zero):
    lead = 2 * math.degrees(math.atan(100.0 / double_zero))
    print(f"phase lead of {lead:.1f} degrees at a tenth of f0")
    frequencies = np.logspace(-3, 7, 20001)
    s = 2j * math.pi * frequencies
    response = -100.0 * (1.0 + s / (2 * math.pi * double_zero)) ** 2
    with pytest.raises(check.CheckFailed, match="gives no zero frequency"):
        check.zero_frequency(frequencies, response, 1000.0)


# Hand-calculated .ac

def test_ac_hand_case(tmp_path, run):
    print("ngspice .ac on round resonator values")
    folder = copy_case("hand_ac", tmp_path)
    code, _, figures = run("ac", folder)
    assert code == 0
    assert figures["f0_hz"] == pytest.approx(1599.57, rel=1e-3)
    assert figures["fz_hz"] == pytest.approx(15915.49, rel=1e-3)
    assert figures["gdc"] == pytest.approx(100.0, rel=1e-6)


def test_ac_prediction_past_limit_fails(tmp_path, fails):
    print("fz prediction 2.1 % off the hand value")
    folder = copy_case("hand_ac", tmp_path)
    edit(folder / "loopfilter.tcl", "fz 15915.49", "fz 15588.14")
    fails(["ac", folder], "fz_error_pct")


# Both roots of the stage split

@pytest.mark.parametrize("name, root", [("first_chip", "larger"), ("first_chip_smaller", "smaller")])
def test_pulse_either_root(tmp_path, run, name, root):
    print(f"pulse on the first chip's mapped values with the {root} root")
    folder = copy_case(name, tmp_path)
    code, _, figures = run("pulse", folder)
    assert code == 0
    assert figures["pulse_max_error"] < check.PULSE_LIMIT
    assert check.root_holds(root, figures["resonator_zero_hz"], figures["integrator_zero_hz"])


@pytest.mark.parametrize("name, fz, gdc", [("first_chip", 162094.0, 196.633),
                                           ("first_chip_smaller", 76079.9, 92.2915)])
def test_ac_either_root(tmp_path, run, name, fz, gdc):
    print(f"ac on {name}, whose root sets fz and G_DC")
    folder = copy_case(name, tmp_path)
    code, _, figures = run("ac", folder)
    assert code == 0
    assert figures["fz_predicted_hz"] == pytest.approx(fz, rel=1e-5)
    assert figures["gdc_predicted"] == pytest.approx(gdc, rel=1e-5)
    assert abs(figures["fz_error_pct"]) < check.AC_LIMIT_PCT
    assert abs(figures["gdc_error_pct"]) < check.AC_LIMIT_PCT


@pytest.mark.parametrize("name, old, new, phrase", [
    ("first_chip", "split larger", "split smaller", "split smaller: the resonator's zero"),
    ("first_chip_smaller", "split smaller", "split larger", "split larger: the resonator's zero"),
])
def test_root_unlike_spec_fails(tmp_path, name, old, new, phrase, fails):
    print(f"pulse on {name} with {new!r} in spec.tcl")
    folder = copy_case(name, tmp_path)
    edit(folder / "spec.tcl", old, new)
    fails(["pulse", folder], phrase)


@pytest.mark.parametrize("old, new, phrase", [
    ("split larger\n", "", "has no entry split"),
    ("split larger", "split bigger", "split must be larger or smaller"),
    ("split larger", "split {larger smaller}", "split must be larger or smaller"),
])
def test_garbled_split_fails(tmp_path, old, new, phrase, fails):
    print(f"pulse with {new.strip()!r} in place of {old.strip()!r}")
    folder = copy_case("first_chip", tmp_path)
    edit(folder / "spec.tcl", old, new)
    fails(["pulse", folder], phrase)


@pytest.mark.parametrize("root", ["larger", "smaller"])
def test_root_order_both_ways(root):
    print(f"{root} root with the resonator's zero above, below and at the integrator's")
    above, below = (162093.0, 76080.0), (76080.0, 162093.0)
    assert check.root_holds(root, *above) == (root == "larger")
    assert check.root_holds(root, *below) == (root == "smaller")
    assert check.root_holds(root, 119000.0, 119000.0)


def test_smaller_case_is_the_mapping():
    print("first_chip_smaller against network() of the coefficient module, R4 = 1 MOhm")
    folder = CASES / "first_chip_smaller"
    spec = modulator.Spec(modulator.read_data(folder / "spec.tcl"))
    mapped = modulator.network(spec, spec.coefficients, spec.split, 1e6)
    case = modulator.read_data(folder / "loopfilter.tcl")
    expected = dict(mapped["components"], Ca1=mapped["components"]["Ca"],
                    Ca2=mapped["components"]["Ca"])
    for key, values in (("components", expected), ("stages", mapped["stages"]),
                        ("compensated", mapped["compensated"]),
                        ("predictions", mapped["predictions"])):
        entries = modulator.tcl_dict(case[key], key)
        for name, text in entries.items():
            assert float(text) == pytest.approx(values[name], rel=1e-12), f"{key} {name}"


# Inputs

def test_missing_build_folder_fails(tmp_path, fails):
    print("build folder that does not exist")
    fails(["pulse", tmp_path / "nothing"], "is missing")


def test_command_line_exit_status(tmp_path):
    print("report from the command line on a folder without loopfilter.tcl")
    folder = copy_case("first_chip", tmp_path)
    (folder / "loopfilter.tcl").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), "report", str(folder),
                             "--output", str(tmp_path / "table1.md")],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-4:] == ["pulse: FAIL", "ac: FAIL", "noise: FAIL",
                                               "table1: FAIL"]


@pytest.mark.parametrize("name", ["pulse", "ac", "noise", "table1"])
def test_missing_loopfilter_fails(tmp_path, name, fails):
    print(f"{name} without loopfilter.tcl")
    folder = copy_case("first_chip", tmp_path)
    (folder / "loopfilter.tcl").unlink()
    fails([name, folder, "--output", tmp_path / "table1.md"], "loopfilter.tcl is missing")


@pytest.mark.parametrize("old, new, phrase", [
    ("components {Ri", "components {{Ri", "cannot read line"),
    ("delay 0.5", "delay 0.5 Ts", "cannot read line"),
    ("R3 84357.51533975855", "R3 84357.5x", "is not a number"),
    ("R3 84357.51533975855", "R3 -84357.5", "must be above 0"),
    ("Ca2 5.602765036534726e-13", "Ca2", "does not hold name and value pairs"),
    ("delay 0.5", "delay 0.5\ndelay 0.5", "duplicate key"),
])
def test_garbled_line_fails(tmp_path, old, new, phrase, fails):
    print(f"pulse with {new!r} in place of {old!r}")
    folder = copy_case("first_chip", tmp_path)
    edit(folder / "loopfilter.tcl", old, new)
    fails(["pulse", folder], phrase)


@pytest.mark.parametrize("name, old, new, phrase", [
    ("pulse", "R3 84357.51533975855 ", "", "components has no R3"),
    ("pulse", "ts 3.3333333333333335e-07\n", "", "has no entry ts"),
    ("pulse", "Ca2 5.602765036534726e-13", "Ca1 1e-13", "components has no Ca2"),
    ("ac", "fz 162093.57100071208 ", "", "predictions has no fz"),
    ("noise", "Ri 47344.43659531009 ", "", "components has no Ri"),
    ("table1", "scale 2.0\n", "", "has no entry scale"),
])
def test_missing_entry_fails(tmp_path, name, old, new, phrase, fails):
    print(f"{name} with {old.strip()!r} removed")
    folder = copy_case("first_chip", tmp_path)
    edit(folder / "loopfilter.tcl", old, new)
    fails([name, folder, "--output", tmp_path / "table1.md"], phrase)


@pytest.mark.parametrize("old, new, phrase", [
    ("ts 3.3333333333333335e-07", "ts 3.4e-07", "ts 3.4e-07 disagrees"),
    ("delay 0.5", "delay 0.25", "delay 0.25 disagrees"),
    ("a2 0.57654 a3", "a2 0.6 a3", "a2 0.6 disagrees"),
])
def test_loopfilter_disagreeing_with_spec_fails(tmp_path, old, new, phrase, fails):
    print(f"loopfilter.tcl with {new!r}")
    folder = copy_case("first_chip", tmp_path)
    edit(folder / "loopfilter.tcl", old, new)
    fails(["pulse", folder], phrase)


def test_missing_spec_fails(tmp_path, fails):
    print("pulse and noise without spec.tcl")
    folder = copy_case("first_chip", tmp_path)
    (folder / "spec.tcl").unlink()
    fails(["pulse", folder], "spec.tcl is missing")
    fails(["noise", folder], "spec.tcl is missing")


def drawn_entry(values):
    parts = " ".join(f"{name} {{device any value {value}}}" for name, value in values.items())
    return f"drawn {{{parts}}}\n"


EXACT = {"Ri": 47344.43659531009, "R1": 9309502.120764954, "R3": 84357.51533975855,
         "C1": 1.1533929414649449e-11, "C2": 1.1639399157308202e-11,
         "C4": 1.0459721349821527e-12, "Cf": 2.0919442699643055e-12, "R4": 1e6,
         "Ca2": 5.602765036534726e-13}


@pytest.mark.parametrize("change, phrase", [
    ({"C2": None}, "drawn has no C2"),
    ({"C2": "1.1e-11x"}, "drawn C2 value is not a number"),
    ({"C2": 0.0}, "must be above 0"),
])
def test_garbled_drawn_values_fail(tmp_path, change, phrase, fails):
    print(f"pulse with drawn values changed by {change}")
    folder = copy_case("first_chip", tmp_path)
    values = dict(EXACT)
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    with open(folder / "loopfilter.tcl", "a") as stream:
        stream.write(drawn_entry(values))
    fails(["pulse", folder], phrase)


def test_drawn_values_reported(tmp_path, run):
    print("pulse with drawn values, C1 0.1 % high")
    folder = copy_case("first_chip", tmp_path)
    values = dict(EXACT, C1=EXACT["C1"] * 1.001)
    with open(folder / "loopfilter.tcl", "a") as stream:
        stream.write(drawn_entry(values))
    code, _, figures = run("pulse", folder)
    assert code == 0
    assert figures["pulse_max_error"] < check.PULSE_LIMIT
    assert figures["pulse_max_error_drawn"] > check.PULSE_LIMIT


def drawn_entry_with_line(values, line):
    parts = " ".join(f"{name} {{device any value {value}" + (f" line {line}" if name == "C1" else "") + "}"
                     for name, value in values.items())
    return f"drawn {{{parts}}}\n"


def test_drawn_line_share_taken_off(tmp_path, run):
    print("pulse with C1 drawn 0.1 % high and that 0.1 % given as its line share")
    folder = copy_case("first_chip", tmp_path)
    values = dict(EXACT, C1=EXACT["C1"] * 1.001)
    with open(folder / "loopfilter.tcl", "a") as stream:
        stream.write(drawn_entry_with_line(values, EXACT["C1"] * 0.001))
    code, _, figures = run("pulse", folder)
    assert code == 0
    assert figures["pulse_max_error_drawn"] < check.PULSE_LIMIT


def test_garbled_line_share_fails(tmp_path, fails):
    print("pulse with C1's line share not a number")
    folder = copy_case("first_chip", tmp_path)
    with open(folder / "loopfilter.tcl", "a") as stream:
        stream.write(drawn_entry_with_line(dict(EXACT), "5.8e-14x"))
    fails(["pulse", folder], "drawn C1 line is not a number")


# ngspice

@pytest.mark.parametrize("name", ["pulse", "ac", "noise"])
def test_missing_ngspice_fails(tmp_path, name, fails, monkeypatch):
    print(f"{name} with ngspice missing from PATH")
    folder = copy_case("first_chip", tmp_path)
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    fails([name, folder], "ngspice is not on PATH")


@pytest.mark.parametrize("behaviour, phrase", [
    ("error", "ngspice failed"),
    ("garbled", "cannot parse ngspice output"),
    ("short", "expected 3 columns"),
    ("silent", "ngspice wrote no"),
])
def test_bad_ngspice_run_fails(tmp_path, behaviour, phrase, fails, monkeypatch):
    print(f"ac with an ngspice stand-in that is {behaviour}")
    folder = copy_case("hand_ac", tmp_path)
    fake_ngspice(tmp_path, monkeypatch, behaviour)
    fails(["ac", folder], phrase)


@pytest.mark.parametrize("behaviour, phrase", [
    ("garbled", "cannot parse ngspice output"),
    ("silent", "ngspice wrote no"),
])
def test_bad_noise_output_fails(tmp_path, behaviour, phrase, fails, monkeypatch):
    print(f"noise with an ngspice stand-in that is {behaviour}")
    folder = copy_case("first_chip", tmp_path)
    fake_ngspice(tmp_path, monkeypatch, behaviour)
    fails(["noise", folder], phrase)


def test_pulse_without_drawn_values_reports_and_passes(tmp_path, run):
    print("pulse on the first chip's mapped values, no drawn entry")
    folder = copy_case("first_chip", tmp_path)
    code, output, figures = run("pulse", folder)
    assert code == 0
    assert figures["pulse_max_error"] < check.PULSE_LIMIT
    assert "pulse_max_error_drawn: no drawn values" in output.splitlines()


def test_noise_first_chip(tmp_path, run):
    print("noise on the first chip's Ri")
    folder = copy_case("first_chip", tmp_path)
    code, _, figures = run("noise", folder)
    assert code == 0
    assert figures["ri_noise_uv"] == pytest.approx(5.6, rel=1e-4)
    assert figures["ri_noise_ngspice_uv"] == pytest.approx(5.6, rel=1e-2)


def test_noise_beyond_budget_fails(tmp_path, fails):
    print("noise with Ri doubled, beyond the spec's resistor budget")
    folder = copy_case("first_chip", tmp_path)
    text = (folder / "loopfilter.tcl").read_text()
    ri = re.search(r"Ri (\S+)", text).group(1)
    edit(folder / "loopfilter.tcl", f"Ri {ri}", f"Ri {2 * float(ri)!r}")
    fails(["noise", folder], "ri_noise_budget_error_pct")


def test_pulse_whole_ts_delay(tmp_path, run):
    print("pulse with a delay of one Ts, where a sample falls on each DAC edge")
    folder = copy_case("delay_one", tmp_path)
    code, _, figures = run("pulse", folder)
    assert code == 0
    assert figures["pulse_max_error"] < check.PULSE_LIMIT


def test_input_path_unlike_dac_path_fails(tmp_path, fails):
    print("pulse with Ca1 ten times Ca2")
    folder = copy_case("delay_one", tmp_path)
    text = (folder / "loopfilter.tcl").read_text()
    ca1 = re.search(r"Ca1 (\S+)", text).group(1)
    edit(folder / "loopfilter.tcl", f"Ca1 {ca1}", f"Ca1 {10 * float(ca1)!r}")
    fails(["pulse", folder], "ca1_ca2_error_pct")


# Table I

def test_table1_report(tmp_path, run):
    print("Table I report from the committed fixture")
    folder = copy_case("first_chip", tmp_path)
    output = tmp_path / "table1.md"
    code, _, figures = run("table1", folder, "--output", output)
    assert code == 0
    assert figures["table1_ratio_Ri"] == pytest.approx(47344.43659531009 / 47e3, rel=1e-3)
    text = output.read_text()
    assert text.splitlines()[0].startswith("<!-- Written by Ammos")
    assert "| R1 | 9.31 MOhm | 5.7 MOhm | 1.63 |" in text


def test_table1_report_stays_in_the_build(tmp_path, run):
    print("Table I report without --output goes into the build, not doc/")
    folder = copy_case("first_chip", tmp_path)
    tracked = (ROOT / "doc" / "reports" / "table1.md").read_bytes()
    code, _, _ = run("table1", folder)
    assert code == 0
    assert (folder / "table1.md").is_file()
    assert (ROOT / "doc" / "reports" / "table1.md").read_bytes() == tracked
    assert check.display_command(check.Build(folder), check.TABLE1_DOC) == "make table1-doc"


def test_table1_missing_fixture_fails(tmp_path, fails):
    print("table1 without its fixture")
    folder = copy_case("first_chip", tmp_path)
    fails(["table1", folder, "--output", tmp_path / "table1.md",
                  "--fixture", tmp_path / "nothing.md"], "fixture")
    assert not (tmp_path / "table1.md").exists()


@pytest.mark.parametrize("old, new, phrase", [
    ("| R3 | 57 | kOhm |", "| R3 | 5x7 | kOhm |", "is not a number"),
    ("| R3 | 57 | kOhm |", "| R3 | 57 kOhm |", "expected three cells"),
    ("| R3 | 57 | kOhm |", "", "no row for R3"),
    ("| R3 | 57 | kOhm |", "| R3 | 57 | kohms |", "unknown unit"),
    ("| R3 | 57 | kOhm |", "| R3 | 57 | kOhm |\n| R3 | 57 | kOhm |", "listed twice"),
])
def test_table1_garbled_fixture_fails(tmp_path, old, new, phrase, fails):
    print(f"table1 with {new!r} in place of {old!r}")
    folder = copy_case("first_chip", tmp_path)
    fixture = tmp_path / "table1_fixture.md"
    fixture.write_text(FIXTURE.read_text())
    edit(fixture, old, new)
    fails(["table1", folder, "--output", tmp_path / "table1.md",
                  "--fixture", fixture], phrase)


# Table I extraction

EXTRACTOR = ROOT / "tests" / "fixtures" / "extract_table1.py"


def extract(path):
    return subprocess.run([sys.executable, str(EXTRACTOR), str(path)],
                          capture_output=True, text=True)


def test_extractor_reads_case(tmp_path):
    print("extractor on a made-up table in the reference's layout")
    result = extract(CASES / "table1_text.md")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "| R1 | 2.5 | MOhm |" in lines
    assert "| R4 | 3 | MOhm |" in lines
    assert "| C4 | 0.5 | pF |" in lines
    assert "| capacitor area (approximate) | 0.02 | mm2 |" in lines


@pytest.mark.parametrize("old, new, phrase", [
    ("TABLE I PASSIVE", "TABLE 1 PASSIVE", "expected one TABLE I heading"),
    ("$R_3$\t30 k\u03a9", "$R_3$\tthirty k\u03a9", "cannot read value"),
    ("$R_3$\t30 k\u03a9\n", "", "Table I has no R3"),
])
def test_extractor_rejects_garbled_text(tmp_path, old, new, phrase):
    print(f"extractor with {new!r} in place of {old!r}")
    text = tmp_path / "text.md"
    text.write_text((CASES / "table1_text.md").read_text())
    edit(text, old, new)
    result = extract(text)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert phrase in result.stderr
