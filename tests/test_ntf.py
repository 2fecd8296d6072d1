# Loop-filter coefficient script and its loop model

import copy
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "specs" / "ntf"))
import mems_mic_20k as ntf  # noqa: E402
import modulator  # noqa: E402

CASE = ROOT / "tests" / "cases" / "ntf" / "earlier.spec"
PENDING = ROOT / "signoff" / "pending"
MISS = "ammos:miss:"
SUBSTEPS = 4

# OA1 as sized at tt for the earlier coefficients, and R4 as the
# loopfilter step maps them; every corner takes this model here
MODEL = {"a0": 9876.29, "gbw": 5.77630e6, "p2": 5.38760e6, "p3": 19.7311e6,
         "zero": 5.38804e6, "cin": 3.5621e-12}
OPAMP_NOISE = {"thermal": 2.95399e-16, "kf_eff": 9.61222e-13, "rms": 3.54146e-6}
R4 = 973831.6


def first_spec():
    return modulator.Spec(ntf.spec_data(CASE.read_text()))


def live_spec():
    return modulator.Spec(ntf.spec_data(ntf.BASE_SPEC.read_text()))


def setting(root="larger", device="rppd", model=MODEL):
    spec = first_spec()
    result = ntf.Setting(spec, {corner: dict(model) for corner in modulator.CORNERS},
                         dict(OPAMP_NOISE), R4, ntf.unit_factors(device), root, device)
    result.thermal = 6.66e-6
    return result


@pytest.fixture(scope="module")
def figures():
    spec = first_spec()
    print(f"earlier coefficients, larger root, rppd factors: {ntf.spec_line(spec.coefficients)}")
    return ntf.Figures(spec.coefficients, setting())


def tcl(script, **environment):
    """Run Ammos in tclsh and return what it prints."""
    wrapped = ("if {[catch {\n    lappend auto_path [file join $::env(AMMOS_HOME) ammos]\n"
               "    package require ammos\n" + script
               + "\n}]} {\n    puts stderr $::errorInfo\n    exit 1\n}\nexit 0\n")
    run = subprocess.run(["tclsh"], input=wrapped, capture_output=True, text=True, cwd=ROOT,
                         env=dict(os.environ, AMMOS_HOME=str(ROOT), **environment))
    assert run.returncode == 0, run.stderr
    return run.stdout


def named(found, phrase):
    return any(phrase in line for line in found)


# ELD compensation against a second route

def zoh_response(numerator, g1, delay, direct, count):
    # Sample a tf2ss model on a quarter-Ts grid, so a delayed pulse is whole steps.
    a, b, c, d = signal.tf2ss(list(numerator), [1.0, 0.0, g1, 0.0])
    d = np.array([[direct]])
    step = 1.0 / SUBSTEPS
    system = signal.cont2discrete((a, b, c, d), step, method="zoh")

    start = round(delay * SUBSTEPS)
    assert abs(start * step - delay) < 1e-12
    drive = np.zeros(SUBSTEPS * (count + 2))
    drive[start:start + SUBSTEPS] = 1.0
    _, output, _ = signal.dlsim(system, drive)
    return output[SUBSTEPS:SUBSTEPS * (count + 1):SUBSTEPS, 0]


def numerator_of(compensated):
    return compensated["n2"], compensated["n1"], compensated["n0"]


@pytest.mark.parametrize("delay", [0.5, 0.25, 1.0])
def test_compensated_pulse_matches_prototype(delay):
    coefficients = first_spec().coefficients
    a1, a2, a3, g1 = (coefficients[name] for name in modulator.NAMES)
    compensated = modulator.compensate(coefficients, delay)
    prototype = zoh_response((a1, a2, a1 * g1 + a3), g1, 0.0, 0.0, 64)
    delayed = zoh_response(numerator_of(compensated), g1, delay, compensated["a0c"], 64)
    print(f"delay {delay}: largest difference {np.max(np.abs(delayed - prototype)):.2e}")
    np.testing.assert_allclose(delayed, prototype, rtol=0.0, atol=1e-9)


def test_closed_form_matches_second_route():
    coefficients = first_spec().coefficients
    compensated = modulator.compensate(coefficients, 0.5)
    closed = modulator.pulse_response(numerator_of(compensated), coefficients["g1"], 0.5,
                                      compensated["a0c"], 64)
    second = zoh_response(numerator_of(compensated), coefficients["g1"], 0.5,
                          compensated["a0c"], 64)
    print(f"closed form against tf2ss at Ts/4: {np.max(np.abs(closed - second)):.2e}")
    np.testing.assert_allclose(closed, second, rtol=0.0, atol=1e-9)


def test_zero_delay_returns_prototype():
    coefficients = first_spec().coefficients
    compensated = modulator.compensate(coefficients, 0.0)
    a1, a2, a3, g1 = (coefficients[name] for name in modulator.NAMES)
    print(f"delay 0: {compensated}")
    assert compensated["a0c"] == pytest.approx(0.0, abs=1e-12)
    assert compensated["n2"] == pytest.approx(a1, abs=1e-12)
    assert compensated["n1"] == pytest.approx(a2, abs=1e-12)
    assert compensated["n0"] == pytest.approx(a1 * g1 + a3, abs=1e-12)


@pytest.mark.parametrize("g1", [1e-12, 0.0])
def test_small_g1_matches_taylor(g1):
    coefficients = dict(first_spec().coefficients, g1=g1)
    exact = modulator.compensate(coefficients, 0.5)
    taylor = modulator.taylor_compensation(coefficients, 0.5)
    print(f"g1 {g1}: exact {exact}, Taylor {taylor}")
    for name in ("a0c", "n2", "n1", "n0"):
        assert exact[name] == pytest.approx(taylor[name], rel=0.0, abs=1e-9), name


def test_taylor_form_has_no_paper_misprint():
    taylor = modulator.taylor_compensation({"a1": 1.0, "a2": 2.0, "a3": 3.0, "g1": 0.0}, 0.5)
    print(f"a1 1, a2 2, a3 3 at 0.5 Ts: {taylor}")
    assert taylor["a0c"] == pytest.approx(0.5 + 2.0 * 0.125 + 3.0 * 0.125 / 6)
    assert taylor["n2"] == pytest.approx(1.0 + 2.0 * 0.5 + 3.0 * 0.125)
    assert taylor["n1"] == pytest.approx(2.0 + 3.0 * 0.5)


# Stage split

@pytest.mark.parametrize("root", modulator.ROOTS)
def test_stages_multiply_back(root):
    compensated = modulator.compensate(first_spec().coefficients, 0.5)
    stages = modulator.split_stages(*numerator_of(compensated), root)
    product = np.polymul([stages["r1"], stages["r0"]], [1.0, stages["b"]])
    print(f"{root} root: r1 {stages['r1']:.5g}, r0 {stages['r0']:.5g}, b {stages['b']:.5g}")
    np.testing.assert_allclose(product, numerator_of(compensated), rtol=1e-12)


@pytest.mark.parametrize("root", modulator.ROOTS)
@pytest.mark.parametrize("r1, r0, b", [(0.8, 0.4, 0.1), (0.8, 0.04, 1.0)])
def test_root_in_both_orders(root, r1, r0, b):
    stages = modulator.split_stages(r1, r1 * b + r0, r0 * b, root)
    expected = max(r0, r1 * b) if root == "larger" else min(r0, r1 * b)
    print(f"r0 {r0} and r1 b {r1 * b}: {root} root gives {stages['r0']:.6g}")
    assert stages["r0"] == pytest.approx(expected, rel=1e-12)
    assert stages["b"] == pytest.approx(r0 * b / expected, rel=1e-12)


def ratio_case(ratio):
    n2, n0 = 0.8, 0.05
    return n2, math.sqrt(4.0 * n2 * n0 * ratio), n0


def test_split_just_past_one_is_not_realisable():
    print("n1^2 / (4 n2 n0) at 1.0001 and 0.9999")
    modulator.split_stages(*ratio_case(1.0001), "smaller")
    with pytest.raises(modulator.NotRealisable, match="no real root"):
        modulator.split_stages(*ratio_case(0.9999), "smaller")


@pytest.mark.parametrize("root", ["bigger", "", None, "Larger"])
def test_unknown_root_is_refused(root):
    print(f"root {root!r}")
    with pytest.raises(ValueError, match="allowed are larger, smaller"):
        modulator.split_stages(*ratio_case(1.2), root)


@pytest.mark.parametrize("root", modulator.ROOTS)
def test_network_matches_ammos(root):
    print(f"components of the earlier coefficients with the {root} root against ::ammos::loopfilter::run")
    output = tcl("""
    set spec [::ammos::spec::read $::env(AMMOS_SPEC)]
    dict set spec split $::env(AMMOS_ROOT)
    set result [::ammos::loopfilter::run $spec]
    puts [dict get $result components]
    puts [dict get $result predictions]
    """, AMMOS_SPEC=str(CASE), AMMOS_ROOT=root)
    components, predictions = (modulator.tcl_dict(line, "Ammos") for line in output.splitlines())
    spec = first_spec()
    mapped = modulator.network(spec, spec.coefficients, root, float(components["R4"]))
    for name in ("Ri", "R1", "R3", "C1", "C2", "C4", "Cf"):
        assert mapped["components"][name] == pytest.approx(float(components[name]), rel=1e-9), name
    assert mapped["components"]["Ca"] == pytest.approx(float(components["Ca1"]), rel=1e-9)
    for name in ("f0", "fz", "gdc"):
        assert mapped["predictions"][name] == pytest.approx(float(predictions[name]), rel=1e-9), name


# Coefficients from the parameters

@pytest.mark.parametrize("parameters", [(0.89, 0.98, 0.31, 0.97), (0.5, 1.24, 0.307, 0.9)])
def test_coefficients_place_the_poles(parameters):
    coefficients = ntf.coefficients_of(np.array(parameters), 75)
    real, total, product, position = parameters
    wanted = np.sort_complex(np.concatenate(([real], np.roots([1.0, -total, product]))))
    found = np.sort_complex(modulator.ntf_poles(coefficients))
    print(f"parameters {parameters}: poles {found}")
    np.testing.assert_allclose(found, wanted, atol=1e-9)
    assert math.sqrt(coefficients["g1"]) == pytest.approx(math.pi * position / 75, rel=1e-12)


def test_ideal_ntf_has_its_zeros():
    coefficients = ntf.coefficients_of(np.array([0.89, 0.98, 0.31, 0.97]), 75)
    g1 = coefficients["g1"]
    poles = modulator.ntf_poles(coefficients)
    zeros = [1.0, np.exp(1j * math.sqrt(g1))]
    print(f"|NTF| at z = 1 and at exp(j sqrt(g1)): {[abs(modulator.ideal_ntf(poles, g1, z)) for z in zeros]}")
    for z in zeros:
        assert abs(modulator.ideal_ntf(poles, g1, z)) < 1e-9


def test_spec_line_rounds_to_the_printed_digits():
    coefficients = {"a1": 0.936161234, "a2": 0.40996987, "a3": 0.0345214999, "g1": 0.00169211}
    line = ntf.spec_line(coefficients)
    print(line)
    assert line == "loopfilter {a1 0.93616 a2 0.40997 a3 0.034521 g1 0.0016921}"
    assert ntf.spec_line(ntf.rounded(coefficients)) == line


def test_spec_text_replaces_loopfilter_and_split():
    coefficients = {"a1": 0.9, "a2": 0.4, "a3": 0.03, "g1": 0.0017}
    text = ntf.spec_text(ntf.BASE_SPEC.read_text(), coefficients, "smaller")
    print(text)
    lines = text.splitlines()
    assert "loopfilter {a1 0.9 a2 0.4 a3 0.03 g1 0.0017}" in lines
    assert "split smaller" in lines
    assert sum(line.startswith(("loopfilter", "split")) for line in lines) == 2
    assert len(lines) == len(ntf.BASE_SPEC.read_text().splitlines())


# Corner factors

@pytest.mark.parametrize("device, corner, product", [
    ("rppd", "ff_cold", 0.802), ("rppd", "ss_hot", 1.224), ("rppd", "tt", 1.0),
    ("rhigh", "ff_hot", 0.590), ("rhigh", "ss_cold", 1.600)])
def test_unit_factors(device, corner, product):
    resistor, capacitor = ntf.unit_factors(device)[corner]
    print(f"{device} at {corner}: resistor {resistor:.4f}, capacitor {capacitor:.4f}")
    assert resistor * capacitor == pytest.approx(product, abs=6e-4)


def test_unknown_device_is_refused():
    with pytest.raises(ntf.Refused, match="allowed are rppd, rhigh"):
        ntf.unit_factors("nokit_res")


def test_unit_table_without_a_corner_is_refused(tmp_path):
    table = tmp_path / "units.tcl"
    table.write_text("".join(line + "\n" for line in ntf.UNIT_TABLE.read_text().splitlines()
                             if not line.startswith("ss_hot")))
    print("unit table without ss_hot")
    with pytest.raises(ntf.Refused, match="ss_hot"):
        ntf.unit_factors("rppd", table)


def test_unit_table_with_a_short_resistor_line_is_refused(tmp_path):
    table = tmp_path / "units.tcl"
    lines = ntf.UNIT_TABLE.read_text().splitlines()
    table.write_text("".join((" ".join(line.split()[:5]) if line.startswith("tt       rppd") else line)
                             + "\n" for line in lines))
    print("unit table whose tt rppd lines lost the body columns")
    with pytest.raises(ntf.Refused, match="7 words"):
        ntf.unit_factors("rppd", table)


# OA1 and the lossy loop

def test_opamp_states_are_the_model():
    ts = first_spec().ts
    a, b, c = modulator.opamp_states(MODEL, ts)
    for frequency in (0.0, 1e3, 1e6, 1e7):
        s = 2j * math.pi * frequency
        wanted = MODEL["a0"] * (1 + s / (2 * math.pi * MODEL["zero"])) / (
            (1 + s * MODEL["a0"] / (2 * math.pi * MODEL["gbw"])) * (1 + s / (2 * math.pi * MODEL["p2"]))
            * (1 + s / (2 * math.pi * MODEL["p3"])))
        found = c @ np.linalg.solve(s * ts * np.eye(len(a)) - a, b)
        print(f"{frequency:g} Hz: state space {abs(found):.6g}, model {abs(wanted):.6g}")
        assert found == pytest.approx(wanted, rel=1e-9)


@pytest.mark.parametrize("factor", [0.7, 1.0, 1.3])
def test_ideal_loop_matches_the_closed_form(factor):
    spec = first_spec()
    network = modulator.network(spec, spec.coefficients, "larger", R4)
    loop = modulator.Loop(network, 1.0, factor, None)
    closed = modulator.closed_loop_poles(network["compensated"], spec.coefficients["g1"], 0.5, factor)
    print(f"x{factor}: lossy model with an ideal OA1 {loop.largest_pole():.6f}, "
          f"closed form {np.max(np.abs(closed)):.6f}")
    assert loop.largest_pole() == pytest.approx(np.max(np.abs(closed)), abs=1e-9)


def test_ideal_loop_ntf_is_the_prototype_ntf():
    spec = first_spec()
    network = modulator.network(spec, spec.coefficients, "smaller", R4)
    loop = modulator.Loop(network, 1.0, 1.0, None)
    poles = modulator.ntf_poles(spec.coefficients)
    omega = np.array([0.003, 0.02, 0.3, 1.5, 3.0])
    wanted = modulator.ideal_ntf(poles, spec.coefficients["g1"], np.exp(1j * omega))
    print(f"|NTF| {np.abs(loop.ntf(omega))} against {np.abs(wanted)}")
    np.testing.assert_allclose(loop.ntf(omega), wanted, rtol=1e-7)


def test_large_gain_approaches_the_ideal_loop():
    spec = first_spec()
    network = modulator.network(spec, spec.coefficients, "larger", R4)
    fast = {"a0": 1e8, "gbw": 1e13, "cin": 1e-15}
    omega = np.array([0.01, 0.04, 1.0])
    ratio = modulator.Loop(network, 1.0, 1.0, fast).ntf(omega) / \
        modulator.Loop(network, 1.0, 1.0, None).ntf(omega)
    print(f"fast OA1 over ideal: {np.abs(ratio)}")
    np.testing.assert_allclose(ratio, 1.0, atol=1e-3)


def test_margin_matches_ammos():
    print("quantization margin and largest pole at the rppd corners against "
          "::ammos::resonator::quantization")
    model = dict(MODEL)
    factors = ntf.unit_factors("rppd")
    corners = " ".join(f"{corner} {{resistor {resistor!r} capacitor {capacitor!r}}}"
                       for corner, (resistor, capacitor) in factors.items())
    text = " ".join(f"{key} {value!r}" for key, value in model.items() if "." not in key)
    output = tcl("""
    set spec [::ammos::spec::read $::env(AMMOS_SPEC)]
    set loopfilter [::ammos::loopfilter::run $spec]
    dict set loopfilter corners $::env(AMMOS_FACTORS)
    foreach corner [dict keys $::env(AMMOS_FACTORS)] {
        set result [::ammos::resonator::quantization $spec $loopfilter $::env(AMMOS_MODEL) $corner 6.66e-6]
        puts [list $corner [dict get $result margin] [dict get $result largest_pole] \\
            [dict get $loopfilter components R4]]
    }
    """, AMMOS_SPEC=str(CASE), AMMOS_FACTORS=corners, AMMOS_MODEL=text)
    spec = first_spec()
    for line in output.splitlines():
        corner, margin, largest, r4 = modulator.tcl_words(line)
        network = modulator.network(spec, spec.coefficients, "larger", float(r4))
        loop = modulator.Loop(network, *factors[corner], model)
        mine = 20.0 * math.log10(6.66e-6 / modulator.quantization_noise(spec, loop))
        print(f"{corner}: margin {mine:.4f} dB, Ammos {float(margin):.4f} dB; largest pole "
              f"{loop.largest_pole():.5f}, Ammos {float(largest):.5f}")
        assert mine == pytest.approx(float(margin), abs=0.01)
        assert loop.largest_pole() == pytest.approx(float(largest), abs=1e-4)


def test_noise_terms_match_ammos():
    print("input noise terms against ::ammos::noise::terms")
    text = " ".join(f"{key} {value!r}" for key, value in OPAMP_NOISE.items())
    output = tcl("""
    set spec [::ammos::spec::read $::env(AMMOS_SPEC)]
    puts [::ammos::noise::terms $spec [::ammos::loopfilter::run $spec] $::env(AMMOS_NOISE)]
    """, AMMOS_SPEC=str(CASE), AMMOS_NOISE=text)
    theirs = modulator.tcl_dict(output.strip(), "noise terms")
    spec = first_spec()
    components = modulator.network(spec, spec.coefficients, "larger", R4)["components"]
    mine = modulator.noise_terms(spec, components, OPAMP_NOISE)
    for name in ("Ri", "OA1", "R1", "R3", "total"):
        print(f"{name}: {mine[name] * 1e6:.5f} uV, Ammos {float(theirs[name]) * 1e6:.5f} uV")
        assert mine[name] == pytest.approx(float(theirs[name]), rel=1e-6)
    assert mine["Ri"] == pytest.approx(spec.resistor_noise, rel=1e-12)


# Time-domain run

def plain_run(loop, amplitude, cycles, samples, error=None):
    """The modulator one sample at a time; returns the codes and the largest quantizer input.

    With an ERROR sequence the quantizer is replaced by adding it, which
    leaves a linear loop.
    """
    state = np.zeros(loop.size)
    previous = 0.0
    codes = np.empty(samples)
    largest = 0.0
    for k in range(samples):
        drive = amplitude * math.sin(2.0 * math.pi * cycles * k)
        level = loop.c @ state + loop.a0c * (drive - previous)
        largest = max(largest, abs(level))
        if error is None:
            code = min(max(round(level), -modulator.TOP), modulator.TOP)
        else:
            code = level + error[k]
        state = loop.transition @ state + loop.whole * drive - loop.early * previous - loop.late * code
        codes[k] = previous = code
    return codes, largest


@pytest.mark.parametrize("model", [None, MODEL], ids=["ideal", "sized"])
def test_linear_run_gives_the_ntf(model):
    spec = first_spec()
    network = modulator.network(spec, spec.coefficients, "larger", R4)
    loop = modulator.Loop(network, 1.1, 0.95, model)
    samples = 4096
    impulse = np.zeros(samples)
    impulse[0] = 1.0
    codes, _ = plain_run(loop, 0.0, 0.0, samples, impulse)
    omega = 2.0 * math.pi * np.arange(samples) / samples
    omega[0] = 1e-9
    response = np.real(np.fft.ifft(loop.ntf(omega)))
    print(f"{'ideal' if model is None else 'sized'} OA1: NTF impulse response of the run against "
          f"the inverse FFT of the NTF, largest difference {np.max(np.abs(codes - response)):.2e}")
    np.testing.assert_allclose(codes, response, rtol=0.0, atol=1e-9)


def test_batched_run_matches_a_plain_run():
    spec = first_spec()
    network = modulator.network(spec, spec.coefficients, "larger", R4)
    loops = [modulator.Loop(network, 1.0, 1.0, None), modulator.Loop(network, 1.1, 0.9, MODEL)]
    cycles = np.array([1e3 * spec.ts, 20e3 * spec.ts])
    amplitude = modulator.TOP * 10.0 ** (-1.0 / 20.0)
    largest, runaway = modulator.simulate(loops, amplitude, cycles, 3000)
    for loop, rate, found in zip(loops, cycles, largest):
        _, plain = plain_run(loop, amplitude, rate, 3000)
        print(f"order {loop.size}: batched {found:.9f} LSB, plain {plain:.9f} LSB")
        assert found == pytest.approx(plain, rel=1e-9)
    assert not runaway.any()


def test_run_noise_matches_the_ntf():
    spec = first_spec()
    network = modulator.network(spec, spec.coefficients, "larger", R4)
    loop = modulator.Loop(network, 1.0, 1.0, None)
    samples = 2 ** 15
    cycles = 11
    codes, _ = plain_run(loop, modulator.TOP * 10.0 ** (-6.0 / 20.0), cycles / samples, samples)
    window = signal.windows.blackmanharris(samples, sym=False)
    power = 2.0 * np.abs(np.fft.rfft(codes * window)) ** 2 / (samples * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(samples, spec.ts)
    band = (frequency >= spec.band[0]) & (frequency <= spec.band[1])
    band &= np.abs(np.arange(len(power)) - cycles) > 5
    step = 2.0 * math.sqrt(2.0) * spec.full_scale / (modulator.LEVELS - 1)
    simulated = math.sqrt(np.sum(power[band])) * step
    linear = modulator.quantization_noise(spec, loop)
    difference = 20.0 * math.log10(simulated / linear)
    print(f"in-band noise of the run {simulated * 1e6:.3f} uV, NTF integral {linear * 1e6:.3f} uV, "
          f"{difference:+.2f} dB")
    assert abs(difference) <= 1.5


def test_runaway_is_caught():
    spec = first_spec()
    network = modulator.network(spec, spec.coefficients, "larger", R4)
    stable = modulator.Loop(network, 1.0, 1.0, MODEL)
    unstable = modulator.Loop(network, 1.0, 0.5, MODEL)
    print(f"largest pole at x1 {stable.largest_pole():.3f}, at x0.5 {unstable.largest_pole():.3f}")
    largest, runaway = modulator.simulate([stable, unstable], 6.0, np.array([1e-3, 1e-3]), 4096)
    print(f"largest quantizer input {largest}, runaway {runaway}")
    assert list(runaway) == [False, True]


# Constraints, each just inside and just past

def bounds_with(**change):
    return ntf.Bounds(**change)


def check_limit(figures, name, phrase, inside, past):
    found_inside = ntf.violations(figures, inside)
    found_past = ntf.violations(figures, past)
    print(f"{name}: just inside {[line for line in found_inside if phrase in line]}, "
          f"just past {[line for line in found_past if phrase in line]}")
    assert not named(found_inside, phrase)
    assert named(found_past, phrase)
    assert ntf.slack(figures, inside)[name] >= 0.0
    assert ntf.slack(figures, past)[name] < 0.0


def test_ratio_limit(figures):
    ratio = figures.ratio
    check_limit(figures, "ratio", "n1^2 / (4 n2 n0)",
                bounds_with(ratio=ratio * 0.9999), bounds_with(ratio=ratio * 1.0001))


def test_radius_limit(figures):
    largest = figures.worst("largest_pole")
    check_limit(figures, "radius", "outside radius",
                bounds_with(radius=largest * 1.0001), bounds_with(radius=largest * 0.9999))


def test_peak_limit(figures):
    peak = figures.worst("peak")
    check_limit(figures, "peak", "peak |NTF|",
                bounds_with(peak=peak * 1.0001), bounds_with(peak=peak * 0.9999))


def test_quantizer_limit(figures):
    largest = max(value for value, _ in figures.runs.values())
    check_limit(figures, "quantizer", "the quantizer input reaches",
                bounds_with(quantizer=largest * 1.0001), bounds_with(quantizer=largest * 0.9999))


def test_fz_limit(figures):
    factor = figures.fz_factor()
    check_limit(figures, "fz", "fz is",
                bounds_with(fz=factor * 0.9999), bounds_with(fz=factor * 1.0001))


def test_ca_limit(figures):
    ca = figures.network["components"]["Ca"]
    check_limit(figures, "ca", "Ca1 = Ca2",
                bounds_with(ca=ca * 0.9999), bounds_with(ca=ca * 1.0001))


def test_noise_limit(figures):
    total = figures.noise["total"]
    inside, past = copy.copy(figures), copy.copy(figures)
    inside.setting, past.setting = copy.copy(figures.setting), copy.copy(figures.setting)
    inside.setting.spec, past.setting.spec = copy.copy(first_spec()), copy.copy(first_spec())
    inside.setting.spec.total_noise = total * 1.0001
    past.setting.spec.total_noise = total * 0.9999
    phrase = "the input noise"
    print(f"input noise {total * 1e6:.4f} uV against totals 0.01 % above and below")
    assert not named(ntf.violations(inside, ntf.Bounds()), phrase)
    assert named(ntf.violations(past, ntf.Bounds()), phrase)
    assert ntf.slack(inside, ntf.Bounds())["noise"] >= 0.0
    assert ntf.slack(past, ntf.Bounds())["noise"] < 0.0


def test_first_chip_misses_the_peak_at_fast_time_constants(figures):
    found = ntf.violations(figures, ntf.Bounds())
    print("\n".join(found))
    assert named(found, "peak |NTF| 11.8")
    assert named(found, f"at x0.7 is above {ntf.PEAK_BOUND:g}")


def test_runaway_is_named():
    spec = first_spec()
    found = ntf.violations(ntf.Figures(spec.coefficients, setting("smaller")), ntf.Bounds())
    print("\n".join(found))
    assert named(found, "the time-domain run at x0.7, 1 kHz, runs away")


def test_unrealisable_candidate_names_the_split():
    coefficients = ntf.coefficients_of(np.array([0.6, 1.0, 0.3, 0.775]), 75)
    candidate = ntf.Figures(coefficients, setting())
    found = ntf.violations(candidate, ntf.Bounds())
    print(f"ratio {candidate.ratio:.4f}: {found}")
    assert not candidate.realisable
    assert found == [f"n1^2 / (4 n2 n0) = {candidate.ratio:.4f} is below 1.1, "
                     "so the stage split is not realisable with its margin"]
    assert all(value < 0.0 for value in ntf.slack(candidate, ntf.Bounds()).values())


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_in_both_orders(figures, order):
    rows = copy.deepcopy(figures.rows)
    candidate = copy.copy(figures)
    candidate.rows = rows
    rows[order[0]].update(peak=5.0, largest_pole=0.95, margin=3.0)
    rows[order[1]].update(peak=4.0, largest_pole=0.96, margin=2.0)
    print(f"{order[0]} peak 5, pole 0.95, margin 3; {order[1]} peak 4, pole 0.96, margin 2")
    assert candidate.worst("peak", list(order)) == 5.0
    assert candidate.worst("largest_pole", list(order)) == 0.96
    assert candidate.worst_margin() == min(2.0, figures.worst_margin())
    found = ntf.violations(candidate, ntf.Bounds(peak=4.5, radius=0.955))
    assert named(found, f"peak |NTF| 5.000 at {order[0]}")
    assert named(found, f"pole 0.9600 at {order[1]}")


# Refusals

def test_refuses_naming_the_constraint(figures, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ntf, "design", lambda *arguments: (figures, 2, 3.0))
    with pytest.raises(ntf.Refused) as refusal:
        ntf.main(["--root", "larger", "--work", str(tmp_path)])
    print(capsys.readouterr().out)
    print(refusal.value)
    assert "no NTF meets every constraint; larger root: " in str(refusal.value)
    assert "peak |NTF| 11.8" in str(refusal.value)


def test_prints_the_lines_to_paste(figures, monkeypatch, tmp_path, capsys):
    # Loosen the two bounds that the earlier coefficients miss
    bounds = ntf.Bounds
    monkeypatch.setattr(ntf, "Bounds", lambda peak: bounds(peak=peak, quantizer=20.0))
    monkeypatch.setattr(ntf, "design", lambda *arguments: (figures, 2, 3.0))
    assert ntf.main(["--root", "larger", "--work", str(tmp_path), "--peak", "20"]) == 0
    output = capsys.readouterr().out
    print(output)
    lines = output.splitlines()
    assert lines[-3:] == ["# Pasted from the output of specs/ntf/mems_mic_20k.py",
                          "loopfilter {a1 0.92446 a2 0.57654 a3 0.065067 g1 0.0010539}",
                          "split       larger"]
    for corner in modulator.CORNERS + ("x0.7", "x1.3"):
        assert any(line.startswith(f"  {corner} ") for line in lines), corner


# A result of the search at peak |NTF| 4, whose worst margin is 2.3 dB below
# that of the earlier coefficients
SEARCHED = {"a1": 0.91403, "a2": 0.40361, "a3": 0.034346, "g1": 0.0016729}
LOOSE = ntf.Bounds(peak=50.0, quantizer=50.0)


def test_gives_up_after_the_rounds(monkeypatch, tmp_path):
    nudged = dict(SEARCHED, a3=0.034347)
    monkeypatch.setattr(ntf, "size", lambda *arguments: setting())
    monkeypatch.setattr(ntf, "timed_search", lambda setting, limit: (next(results), limit))
    monkeypatch.setattr(ntf, "kept", lambda previous, found, *arguments: found)
    results = iter([SEARCHED, nudged] * ntf.ROUNDS)
    with pytest.raises(ntf.Refused, match=f"still changed after {ntf.ROUNDS} rounds"):
        ntf.design("larger", LOOSE, tmp_path, "", first_spec().coefficients)


def test_stops_when_the_coefficients_repeat(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(ntf, "size", lambda *arguments: calls.append(arguments) or setting())
    monkeypatch.setattr(ntf, "timed_search", lambda setting, limit: (SEARCHED, limit.lowered()))
    result, rounds, peak = ntf.design("larger", LOOSE, tmp_path, "", first_spec().coefficients)
    print(f"stopped after {rounds} rounds at {ntf.spec_line(result.coefficients)}, peak bound {peak}")
    assert rounds == 2 and len(calls) == 2
    assert calls[1][0] == result.coefficients == SEARCHED
    assert peak == pytest.approx(LOOSE.peak * (1.0 - ntf.TIGHTENING) ** 2)


def test_refuses_a_result_that_misses_a_bound(monkeypatch, tmp_path):
    monkeypatch.setattr(ntf, "size", lambda *arguments: setting())
    monkeypatch.setattr(ntf, "timed_search", lambda setting, limit: (first_spec().coefficients, limit))
    with pytest.raises(ntf.Refused) as refusal:
        ntf.design("larger", ntf.Bounds(), tmp_path, "", first_spec().coefficients)
    print(refusal.value)
    assert str(refusal.value).startswith("the best NTF for the larger root misses: ")
    assert "peak |NTF| 11.8" in str(refusal.value)


def test_lowers_the_peak_bound_until_the_run_passes(monkeypatch):
    # Take two results of the search, at peak bounds 5.0 and 3.5
    higher = np.array([0.88335, 0.85855, 0.26032, 0.97982])
    lower = np.array([0.89725, 1.06172, 0.35183, 0.97358])
    runs = {}
    for name, parameters in (("higher", higher), ("lower", lower)):
        candidate = ntf.Figures(ntf.rounded(ntf.coefficients_of(parameters, 75)), setting())
        runs[name] = max(value for value, _ in candidate.runs.values())
        print(f"{name} peak: quantizer input up to {runs[name]:.3f} LSB, peak {candidate.worst('peak'):.3f}")
    assert runs["higher"] > runs["lower"]
    bounds = ntf.Bounds(peak=4.0, quantizer=0.5 * (runs["higher"] + runs["lower"]))
    monkeypatch.setattr(ntf, "search", lambda setting, limit: higher if limit.peak > 3.85 else lower)
    found, limit = ntf.timed_search(setting(), bounds)
    print(f"ended on peak bound {limit.peak:.4f} with {ntf.spec_line(found)}")
    assert limit.peak == pytest.approx(4.0 * (1.0 - ntf.TIGHTENING) ** 2)
    assert found == ntf.rounded(ntf.coefficients_of(lower, 75))
    assert bounds.peak == 4.0


@pytest.mark.parametrize("previous, found, wanted", [
    ("first", "searched", "first"), ("searched", "first", "first"), ("first", "nudged", "first")])
def test_keeps_the_last_coefficients_unless_beaten(previous, found, wanted):
    candidates = {"first": first_spec().coefficients, "searched": SEARCHED,
                  "nudged": dict(first_spec().coefficients, a3=0.065068)}
    result = ntf.kept(candidates[previous], candidates[found], setting(), LOOSE)
    print(f"last round {previous}, this round {found}: keeps {result}")
    assert result == candidates[wanted]


def test_takes_the_new_coefficients_when_the_last_miss_a_bound():
    first = first_spec().coefficients
    print("last round's coefficients over the peak bound at x0.7")
    assert ntf.kept(first, SEARCHED, setting(), ntf.Bounds()) == SEARCHED


def test_ammos_refusal_is_passed_on(tmp_path):
    print("sizing round for a filter that cannot be split")
    coefficients = ntf.rounded(ntf.coefficients_of(np.array([0.6, 1.0, 0.3, 0.775]), 75))
    with pytest.raises(ntf.Refused, match="Ammos refused the candidate.*cannot be built"):
        ntf.size(coefficients, "larger", tmp_path / "round", ntf.BASE_SPEC.read_text())


@pytest.mark.parametrize("old, new, phrase", [
    ("cin 3.6", "cim 3.6", "has no cin"),
    ("a0 9876.3", "a0 98x76", "is not a number"),
    ("{a0", "{{a0", "unbalanced braces"),
    ("noise {", "noises {", "neither a corner nor noise"),
    ("\nnoise {thermal 3e-16 kf_eff 1e-12 rms 3.5e-6 parts {pair 2e-6}}", "", "no OA1 noise"),
])
def test_garbled_models_are_refused(old, new, phrase):
    lines = [f"{corner} {{a0 9876.3 gbw 5.8e6 cin 3.6e-12}}" for corner in modulator.CORNERS]
    lines.append("noise {thermal 3e-16 kf_eff 1e-12 rms 3.5e-6 parts {pair 2e-6}}")
    text = "\n".join(lines)
    ntf.read_models(text)
    print(f"{new!r} in place of {old!r}")
    with pytest.raises(ValueError, match=phrase):
        ntf.read_models(text.replace(old, new, 1))


# Stability of the spec's coefficients at the network's corners, ideal OA1

def listed_misses(path=PENDING):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    names = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(MISS) and words[0] != MISS + "*":
            names.add(words[0][len(MISS):])
    return names


def stability_case(corner):
    name = f"corner_stability_{corner}"
    marks = []
    if name in listed_misses():
        marks.append(pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISS + name))
    return pytest.param(corner, id=name, marks=marks)


@pytest.fixture(scope="module")
def corner_products():
    output = tcl("""
    set spec [::ammos::spec::read $::env(AMMOS_SPEC)]
    set components [dict get [::ammos::loopfilter::run $spec] components]
    dict for {corner values} [::ammos::passives::corners $components [::ammos::passives::read]] {
        puts [list $corner [expr {[dict get $values resistor] * [dict get $values capacitor]}]]
    }
    """, AMMOS_SPEC=str(ntf.BASE_SPEC))
    return {corner: float(value) for corner, value in map(modulator.tcl_words, output.splitlines())}


@pytest.mark.parametrize("corner", [stability_case(corner) for corner in modulator.CORNERS])
def test_stable_at_the_corner(corner, corner_products):
    spec = live_spec()
    compensated = modulator.compensate(spec.coefficients, spec.delay)
    factor = corner_products[corner]
    largest = np.max(np.abs(modulator.closed_loop_poles(compensated, spec.coefficients["g1"],
                                                          spec.delay, factor)))
    print(f"{corner}: time constants x{factor:.3f}, largest closed-loop pole {largest:.4f}")
    assert largest < 1.0


def test_unstable_case_fails():
    spec = first_spec()
    compensated = modulator.compensate(spec.coefficients, spec.delay)
    largest = np.max(np.abs(modulator.closed_loop_poles(compensated, spec.coefficients["g1"],
                                                          spec.delay, 0.5)))
    print(f"time constants x0.5: largest closed-loop pole {largest:.4f}")
    assert largest > 1.0


# Missing and garbled input

GOOD = {"a1": 0.9, "a2": 0.6, "a3": 0.07, "g1": 1e-3}


@pytest.mark.parametrize("change", [
    {"g1": None}, {"a2": "0.6x"}, {"a2": "0.6"}, {"a3": float("nan")}, {"a1": float("inf")},
    {"a1": True}, {"g1": -1e-3}, {"a4": 0.1},
])
def test_garbled_coefficient_fails(change):
    coefficients = dict(GOOD)
    for name, value in change.items():
        if value is None:
            del coefficients[name]
        else:
            coefficients[name] = value
    print(f"coefficients {coefficients}")
    with pytest.raises(ValueError):
        modulator.compensate(coefficients, 0.5)
    with pytest.raises(ValueError):
        modulator.ntf_poles(coefficients)


@pytest.mark.parametrize("delay", [-0.1, 1.1, "half", float("nan")])
def test_garbled_delay_fails(delay):
    with pytest.raises(ValueError):
        modulator.compensate(GOOD, delay)


@pytest.mark.parametrize("numerator", [
    ("1.2", 0.6, 0.07), (1.2, float("nan"), 0.07), (1.2, 0.6, -0.07), (0.0, 0.6, 0.07),
])
def test_garbled_numerator_fails(numerator):
    with pytest.raises(ValueError):
        modulator.split_stages(*numerator, "larger")


@pytest.mark.parametrize("change", [{"n1": None}, {"a0c": "0.5"}, {"n0": float("nan")}])
def test_garbled_closed_loop_input_fails(change):
    compensated = modulator.compensate(GOOD, 0.5)
    for name, value in change.items():
        if value is None:
            del compensated[name]
        else:
            compensated[name] = value
    with pytest.raises(ValueError):
        modulator.closed_loop_poles(compensated, GOOD["g1"], 0.5)


@pytest.mark.parametrize("old, new, phrase", [
    ("split       larger", "split       bigger", "allowed are larger, smaller"),
    ("split       larger\n", "", "has no split"),
    ("band        {20 20e3}", "band        {20}", "is not two frequencies"),
    ("osr         75", "osr         seventy", "is not a number"),
])
def test_garbled_spec_fails(old, new, phrase):
    text = CASE.read_text()
    assert old in text
    print(f"spec with {new.strip()!r} in place of {old.strip()!r}")
    with pytest.raises(ValueError, match=phrase):
        modulator.Spec(ntf.spec_data(text.replace(old, new)))
