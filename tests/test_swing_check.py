# Swing bench on small cases

import importlib.util
import math
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "swing"
IDEAL = CASES / "ideal"
DEVICE = [("XM1", "sg13_lv_nmos")]
NAMES = ["v(OUTP)", "v(OUTN)", "@n.xdut.xm1.nsg13_lv_nmos[vds]", "@n.xdut.xm1.nsg13_lv_nmos[vdss]"]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


swing = load("swing_check", ROOT / "ammos" / "swing_check.py")
modulator = swing.modulator
CheckFailed = swing.CheckFailed


def copy_case(tmp_path):
    folder = tmp_path / "ideal"
    shutil.copytree(IDEAL, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


# Output common mode

def bump(times, centre, height, width=20e-6):
    return height * np.exp(-((times - centre) / width) ** 2)


def outputs(error, times, output_cm=0.6):
    """Outputs with a 0.3 V differential swing around output_cm plus the given common-mode error."""
    differential = 0.3 * np.sin(2.0 * math.pi * 20e3 * times)
    return output_cm + error + 0.5 * differential, output_cm + error - 0.5 * differential


TIMES = np.linspace(0.0, 1e-3, 4001)


@pytest.mark.parametrize("offset, passes", [(0.0299, True), (0.0301, False), (-0.0299, True), (-0.0301, False)])
def test_cm_limit_cases(offset, passes):
    outp, outn = outputs(np.full_like(TIMES, offset), TIMES)
    found = swing.CommonMode(TIMES, outp, outn, 0.6, 0.0, 1e-3)
    print(f"constant CM error {offset * 1e3:+.1f} mV: highest {found.highest * 1e3:+.3f} mV, "
          f"lowest {found.lowest * 1e3:+.3f} mV, {'pass' if found.passes() else 'fail'}")
    assert found.highest == pytest.approx(offset, abs=1e-9)
    assert found.lowest == pytest.approx(offset, abs=1e-9)
    assert found.passes() == passes


@pytest.mark.parametrize("first, second", [(0.025, -0.035), (-0.035, 0.025), (0.035, -0.025), (-0.025, 0.035)])
def test_worst_extreme_in_both_orders(first, second):
    error = bump(TIMES, 0.3e-3, first) + bump(TIMES, 0.7e-3, second)
    found = swing.CommonMode(TIMES, *outputs(error, TIMES), 0.6, 0.0, 1e-3)
    worst = first if abs(first) > abs(second) else second
    print(f"bumps {first * 1e3:+.0f} then {second * 1e3:+.0f} mV: highest {found.highest * 1e3:+.2f}, "
          f"lowest {found.lowest * 1e3:+.2f}, worst {found.worst * 1e3:+.2f} mV")
    assert found.highest == pytest.approx(max(first, second), abs=1e-5)
    assert found.lowest == pytest.approx(min(first, second), abs=1e-5)
    assert found.worst == pytest.approx(worst, abs=1e-5)
    assert not found.passes()
    assert found.passes(limit=0.036)


def test_average_is_time_weighted():
    # A ramp of 0 to 10 mV over the stretch averages 5 mV, but the samples
    # crowd its start, where a plain mean would give about 1 mV.
    times = np.concatenate((np.linspace(0.0, 0.1e-3, 901)[:-1], np.linspace(0.1e-3, 1e-3, 101)))
    error = 0.010 * times / 1e-3
    found = swing.CommonMode(times, *outputs(error, times), 0.6, 0.0, 1e-3)
    print(f"ramp average {found.average * 1e3:.4f} mV against 5 mV, plain mean {np.mean(error) * 1e3:.4f} mV")
    assert found.average == pytest.approx(0.005, rel=1e-9)


def test_stretch_ends_are_interpolated():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    moments, values = swing.window(times, np.array([0.0, 10.0, 20.0, 30.0]), 0.5, 2.5)
    assert list(moments) == [0.5, 1.0, 2.0, 2.5]
    assert list(values) == [5.0, 10.0, 20.0, 25.0]
    with pytest.raises(CheckFailed):
        swing.window(times, times, 0.5, 3.5)


def test_undecided_cm_fails():
    outp, outn = outputs(np.zeros_like(TIMES), TIMES)
    outp[100] = math.nan
    assert not swing.CommonMode(TIMES, outp, outn, 0.6, 0.0, 1e-3).passes()


# Saturation margin

def device_columns(margins, times):
    columns, devices = {}, []
    for name, dip in margins:
        devices.append((name, "sg13_lv_pmos"))
        instance = f"@n.xdut.{name.lower()}.nsg13_lv_pmos"
        columns[f"{instance}[vds]"] = -(0.3 - bump(times, 0.5e-3, 0.3 - 0.12 - dip))
        columns[f"{instance}[vdss]"] = np.full_like(times, -0.12)
    return columns, devices


@pytest.mark.parametrize("margins", [[("XM7", 0.060), ("XM8", 0.045)], [("XM8", 0.045), ("XM7", 0.060)]])
def test_least_margin_in_both_orders(margins):
    columns, devices = device_columns(margins, TIMES)
    name, margin = swing.least_margin(TIMES, columns, devices, 0.0, 1e-3)
    print(f"devices {margins}: least {name} at {margin * 1e3:.2f} mV")
    assert name == "XM8"
    assert margin == pytest.approx(0.045, abs=1e-9)


def test_no_device_fails():
    with pytest.raises(CheckFailed, match="no MOS device"):
        swing.least_margin(TIMES, {}, [], 0.0, 1e-3)


@pytest.mark.parametrize("margin, passes", [(0.0501, True), (0.0499, False), (math.nan, False)])
def test_margin_limit_cases(margin, passes):
    outp, outn = outputs(np.zeros_like(TIMES), TIMES)
    common_mode = swing.CommonMode(TIMES, outp, outn, 0.6, 0.0, 1e-3)
    result = swing.Result(SimpleNamespace(corner="tt", target=0.25), common_mode, ("XM8", margin), 0.25, 0.0)
    print(f"margin {margin * 1e3:.1f} mV: {result.failures() or 'pass'}")
    assert (not result.failures()) == passes


# Waveform files

def test_good_waveform():
    columns = swing.read_waveform(CASES / "waveform_good.dat", NAMES, 1e-6)
    assert list(columns) == ["time"] + NAMES
    assert columns["v(OUTP)"][2] == 0.7
    name, margin = swing.least_margin(columns["time"], columns, DEVICE, 0.0, 1e-6)
    assert (name, margin) == ("XM1", pytest.approx(0.03))


@pytest.mark.parametrize("name, phrase", [
    ("waveform_truncated.dat", "before the stop time"),
    ("waveform_cut_row.dat", "columns"),
    ("waveform_word.dat", "not a number"),
    ("waveform_nan.dat", "not finite"),
    ("waveform_falling.dat", "never fall"),
    ("waveform_header.dat", "header"),
    ("waveform_empty.dat", "empty"),
    ("waveform_missing.dat", "missing"),
])
def test_garbled_waveform_fails(name, phrase):
    with pytest.raises(CheckFailed, match=phrase):
        swing.read_waveform(CASES / name, NAMES, 1e-6)


# Build folder

def test_case_build():
    build = swing.Build(IDEAL)
    print(f"design swing {build.design_swing} V, {len(build.devices)} devices, Ri {build.components['Ri']:.1f} Ohm")
    assert build.design_swing == 0.2
    assert build.devices == []
    assert build.passives("ss_cold")["R1"] == pytest.approx(build.components["R1"] * build.ratios["ss_cold"][0])
    assert build.passives("ss_cold")["C1"] == pytest.approx(build.components["C1"] * build.ratios["ss_cold"][1])


@pytest.mark.parametrize("name", ["spec.tcl", "loopfilter.tcl", "predict.tcl", "ota1.spice", "benches/ota_ac.sp"])
def test_missing_build_file_fails(tmp_path, name):
    folder = copy_case(tmp_path)
    (folder / name).unlink()
    with pytest.raises(CheckFailed, match="missing"):
        swing.Build(folder)


def test_missing_build_folder_fails(tmp_path, capsys):
    assert swing.main([str(tmp_path / "nothing")]) == 1
    assert "FAIL swing: build folder" in capsys.readouterr().out


def test_missing_sizing_fails():
    with pytest.raises(CheckFailed, match="sizing.tcl"):
        swing.ammos_corners(IDEAL, models=True)


@pytest.mark.parametrize("name, old, new, phrase", [
    ("loopfilter.tcl", "ts 3.3333333333333335e-7", "ts 3.4e-7", "disagrees with the spec"),
    ("loopfilter.tcl", "R1 1887282.8810127086", "R1 1887282.9", "disagrees with loopfilter.tcl"),
    ("loopfilter.tcl", "ss_hot {f0", "ss_hotter {f0", "has no ss_hot"),
    ("predict.tcl", "design_swing 0.2", "design_swing 0.2V", "not a number"),
    ("predict.tcl", "design_swing 0.2", "design_swing -0.2", "not above 0"),
    ("spec.tcl", "output_cm 0.6", "output_cm {0.6 V}", "not a number"),
    ("ota1.spice", "OUTP OUTN SENSEP", "OUTN OUTP SENSEP", "ports"),
    ("benches/ota_ac.sp", "bib VDD", "bob VDD", "no bib"),
])
def test_garbled_build_file_fails(tmp_path, name, old, new, phrase):
    folder = copy_case(tmp_path)
    edit(folder / name, old, new)
    with pytest.raises(CheckFailed, match=phrase):
        swing.Build(folder)


# Loop model

LOSSY = {"a0": 7000.0, "gbw": 6e6, "p2": 5e6, "zero": 5.5e6, "cin": 4e-12, "gout": 1e-6}


@pytest.mark.parametrize("model", [None, LOSSY], ids=["ideal", "lossy"])
def test_record_steps_as_the_loop_model(model):
    build = swing.Build(IDEAL)
    loop, _ = swing.corner_loop(build, "ss_hot", model)
    amplitude = modulator.TOP * 10.0 ** (swing.INPUT_DBFS / 20.0)
    cycles = 20e3 * build.spec.ts
    _, levels = swing.record(loop, swing.sine(amplitude, 20e3, build.spec.ts, 2000))
    largest, runaway = modulator.simulate([loop], amplitude, np.array([cycles]), 2000)
    print(f"largest quantizer input: recorded {np.max(np.abs(levels)):.12f}, modulator.simulate {largest[0]:.12f} LSB")
    assert not runaway[0]
    assert np.max(np.abs(levels)) == pytest.approx(largest[0], rel=1e-9)


def test_response_between_samples():
    # Hold the stage's input on a grid of POINTS per sample, with the DAC
    # switching at the delay, and run it through scipy's own zero-order hold.
    build = swing.Build(IDEAL)
    loop, row = swing.corner_loop(build, "tt", LOSSY)
    a, b, c = modulator.stage(build.network, 1.0, 1.0, LOSSY)
    samples = 40
    drive = swing.sine(6.0, 20e3, build.spec.ts, samples)
    codes, _ = swing.record(loop, drive)
    mine = swing.response(loop, row, drive, codes, build.spec.delay)

    previous = np.concatenate(([0.0], codes[:-1]))
    fraction = np.tile(np.arange(swing.POINTS) / swing.POINTS, samples)
    held = np.repeat(drive, swing.POINTS) - np.where(fraction < build.spec.delay, np.repeat(previous, swing.POINTS),
                                                     np.repeat(codes, swing.POINTS))
    times = np.arange(samples * swing.POINTS) / swing.POINTS
    _, theirs, _ = signal.lsim((a, b[:, None], c[None, :], np.zeros((1, 1))), held, times, interp=False)
    error = np.max(np.abs(mine - theirs)) / np.max(np.abs(theirs))
    print(f"stage output at {swing.POINTS} points per sample against scipy.signal.lsim: {error:.2e} of the peak")
    assert error < 1e-9


def test_runaway_fails():
    build = swing.Build(IDEAL)
    loop, _ = swing.corner_loop(build, "tt", None)
    with pytest.raises(CheckFailed, match="runs away"):
        swing.record(loop, np.full(200, 1e4))


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_design_swing_takes_the_largest(order):
    peaks = {"tt": {1e3: 0.10, 20e3: 0.18}, "ff_cold": {1e3: 0.21, 20e3: 0.14}}
    plans = {corner: SimpleNamespace(peaks=peaks[corner]) for corner in order}
    assert swing.design_swing(SimpleNamespace(design_swing=None), plans) == 0.21
    assert swing.design_swing(SimpleNamespace(design_swing=0.3), plans) == 0.3


# Deck pieces

def test_staircase():
    points = swing.staircase([(1.0, 2.0), (2.0, 2.0), (3.0, -1.0)], 0.1)
    assert points == [(0.0, 0.0), (0.95, 0.0), (1.05, 2.0), (2.95, 2.0), (3.05, -1.0)]
    assert swing.staircase([(0.0, 0.5)], 0.1, 0.6) == [(0.0, 0.6), (0.05, 0.5)]


def test_deviation():
    replay = SimpleNamespace(times=TIMES, expected=0.3 * np.sin(2.0 * math.pi * 20e3 * TIMES), start=0.0, stop=1e-3)
    assert swing.deviation(TIMES, replay.expected, replay) == 0.0
    assert swing.deviation(TIMES, 2.0 * replay.expected, replay) == pytest.approx(1.0)
    assert swing.deviation(TIMES, -replay.expected, replay) == pytest.approx(2.0)


# ngspice

def fake_kit(tmp_path, monkeypatch):
    folder = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("* fake kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


def fake_ngspice(tmp_path, monkeypatch, behaviour):
    """An ngspice stand-in on an otherwise empty PATH."""
    folder = tmp_path / "fake_bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"""#!{sys.executable}
import shutil
behaviour = {behaviour!r}
if behaviour != "silent":
    shutil.copy({str(CASES / "waveform_good.dat")!r}, "{swing.WAVEFORM}")
if behaviour == "warning":
    print("Warning: singular matrix:  check node xp")
if behaviour == "error":
    print("Error: no such vector v(outp)")
if behaviour == "kit":
    print("OSDI(debug) xdut.xrb1.nr1: WARNING: vmax exceeded at 1.2 V")
""")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


@pytest.mark.parametrize("behaviour, phrase", [
    ("warning", "Warning: singular matrix"),
    ("error", "Error: no such vector"),
    ("kit", "WARNING: vmax"),
    ("silent", "wrote no"),
])
def test_ngspice_complaint_fails(tmp_path, monkeypatch, behaviour, phrase):
    fake_kit(tmp_path, monkeypatch)
    fake_ngspice(tmp_path, monkeypatch, behaviour)
    with pytest.raises(CheckFailed, match=phrase):
        swing.run_ngspice(tmp_path / "run", "* deck\n")


def test_quiet_ngspice_passes(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    fake_ngspice(tmp_path, monkeypatch, "quiet")
    path = swing.run_ngspice(tmp_path / "run", "* deck\n")
    assert swing.read_waveform(path, NAMES, 1e-6)["time"][-1] == 1e-6


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckFailed, match="ngspice is not on PATH"):
        swing.run_ngspice(tmp_path / "run", "* deck\n")


def test_missing_kit_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "quiet")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CheckFailed, match="spiceinit"):
        swing.run_ngspice(tmp_path / "run", "* deck\n")


# Second simulation on an ideal OA1
#
# The ideal OA1 of the case holds its outputs 12 mV above VCM with a gain of
# 1e6, so the bench must read +12 mV at both extremes and on average, and
# OUTP - OUTN must follow the ideal stage of the loop model, which
# swing_check computes by matrix exponentials and ngspice by integration.
IDEAL_OFFSET = 0.012
IDEAL_LIMIT = 0.005


def test_ideal_replay_follows_the_loop_model(tmp_path):
    build = swing.Build(IDEAL)
    conditions = swing.ammos_corners(IDEAL, models=False)["tt"]
    plan = swing.Plan(build, "tt", None)
    replay = swing.Replay(build, plan, swing.SWING_FACTOR * build.design_swing)
    path = swing.run_ngspice(tmp_path / "tt", swing.deck(build, "tt", conditions, replay, build.netlist.resolve()))
    columns = swing.read_waveform(path, ["v(OUTP)", "v(OUTN)"], replay.stop)
    times = columns["time"]
    common_mode = swing.CommonMode(times, columns["v(OUTP)"], columns["v(OUTN)"], build.output_cm,
                                   replay.start, replay.stop)
    difference = columns["v(OUTP)"] - columns["v(OUTN)"]
    _, stretch = swing.window(times, difference, replay.start, replay.stop)
    peak = np.max(np.abs(stretch))
    off = swing.deviation(times, difference, replay)
    print(f"ideal OA1 at tt: CM error {common_mode.highest * 1e3:+.4f}, {common_mode.lowest * 1e3:+.4f}, "
          f"{common_mode.average * 1e3:+.4f} mV against +12 mV; differential peak {peak:.5f} V against "
          f"{replay.target:.5f} V; {off * 100:.3f} % rms off the loop model (limit {IDEAL_LIMIT * 100:g} %)")
    for value in (common_mode.highest, common_mode.lowest, common_mode.average):
        assert value == pytest.approx(IDEAL_OFFSET, abs=1e-6)
    assert off <= IDEAL_LIMIT
    assert peak == pytest.approx(replay.target, rel=IDEAL_LIMIT)


# Scaling the replay to its aim

@pytest.mark.parametrize("peak, inside", [(1.0, True), (0.9999, False), (1.05, True), (1.0501, False)])
def test_peak_band_limit_cases(peak, inside):
    print(f"peak {peak} against an aim of 1.0: {'inside' if inside else 'outside'} the band")
    assert swing.peak_in_band(peak, 1.0) is inside


def fake_runs(monkeypatch, peaks):
    """Make run_corner measure the given peaks in turn and record each replay's trim."""
    trims = []
    remaining = list(peaks)

    def measure(build, replay, path):
        trims.append(replay.trim)
        return SimpleNamespace(peak=remaining.pop(0), line=lambda: "fake run")

    monkeypatch.setattr(swing, "Replay", lambda build, plan, target, trim=1.0: SimpleNamespace(trim=trim))
    monkeypatch.setattr(swing, "deck", lambda *arguments: "")
    monkeypatch.setattr(swing, "run_ngspice", lambda folder, text: None)
    monkeypatch.setattr(swing, "measure", measure)
    build = SimpleNamespace(netlist=Path("ota1.spice"))
    return build, trims


def test_high_peak_is_scaled_down_once(monkeypatch, tmp_path):
    build, trims = fake_runs(monkeypatch, [1.104, 1.02])
    result = swing.run_corner(build, "ff_hot", {}, None, 1.0, tmp_path)
    print(f"trims {trims}, final peak {result.peak}")
    assert result.peak == 1.02
    assert trims[0] == 1.0 and trims[1] == pytest.approx(1.025 / 1.104)


def test_low_peak_is_scaled_up(monkeypatch, tmp_path):
    build, trims = fake_runs(monkeypatch, [0.95, 1.01])
    result = swing.run_corner(build, "tt", {}, None, 1.0, tmp_path)
    print(f"trims {trims}, final peak {result.peak}")
    assert trims[1] == pytest.approx(1.025 / 0.95)


def test_peak_that_never_settles_fails(monkeypatch, tmp_path):
    build, trims = fake_runs(monkeypatch, [1.2, 1.2, 1.2])
    with pytest.raises(CheckFailed, match="stayed outside"):
        swing.run_corner(build, "ss_cold", {}, None, 1.0, tmp_path)
    print(f"trims {trims}")
    assert len(trims) == 1 + swing.RESCALE_RUNS
