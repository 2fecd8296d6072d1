# Floorplan check on test layouts

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "ammos"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import floorplan  # noqa: E402
import floorplan_cases as cases  # noqa: E402


def run(folder, capsys):
    code = floorplan.main_with([str(folder)])
    lines = capsys.readouterr().out.strip().splitlines()
    return code, lines


def test_base_passes(tmp_path, capsys):
    code, lines = run(cases.write(tmp_path, *cases.base()), capsys)
    assert code == 0, lines
    assert lines[-1] == "PASS floorplan within 0.01 um"


@pytest.mark.parametrize("name", ["M3_1", "M4_1"])
def test_device_just_inside_passes(tmp_path, capsys, name):
    top, pair = cases.base()
    code, lines = run(cases.write(tmp_path, cases.move_instance(top, name, 2), pair), capsys)
    assert code == 0, lines


@pytest.mark.parametrize("name", ["M3_1", "M4_1", "RDB1_1", "CC1_1"])
def test_device_just_past_fails(tmp_path, capsys, name):
    top, pair = cases.base()
    code, lines = run(cases.write(tmp_path, cases.move_instance(top, name, 3), pair), capsys)
    assert code == 1
    assert lines[-1] == "FAIL floorplan: 1 findings"
    assert "from the axis" in lines[-2]


def test_device_off_its_row_fails(tmp_path, capsys):
    top, pair = cases.base()
    code, lines = run(cases.write(tmp_path, cases.move_instance(top, "M9_1", 0, 3), pair), capsys)
    assert code == 1
    assert "devices M9 and M10 are at y" in lines[-2]


def test_devices_on_one_side_fail(tmp_path, capsys):
    top, pair = cases.base()
    top = cases.move_instance(top, "M5_1", 2800)
    code, lines = run(cases.write(tmp_path, top, pair), capsys)
    assert code == 1
    assert "not on opposite sides" in lines[-2]


@pytest.mark.parametrize("name", ["M1_3", "M2_2"])
def test_input_pair_off_the_axis_fails(tmp_path, capsys, name):
    top, pair = cases.base()
    code, lines = run(cases.write(tmp_path, top, cases.move_instance(pair, name, 12)), capsys)
    assert code == 1
    assert "devices M1 and M2 are off the axis" in lines[-2]


@pytest.mark.parametrize("name", ["INP", "INN"])
def test_pin_just_past_fails(tmp_path, capsys, name):
    top, pair = cases.base()
    code, lines = run(cases.write(tmp_path, cases.move_label(top, name, 3), pair), capsys)
    assert code == 1
    assert lines[-2].startswith("floorplan: pins INP and INN are")


def test_pin_just_inside_passes(tmp_path, capsys):
    top, pair = cases.base()
    code, lines = run(cases.write(tmp_path, cases.move_label(top, "OUTN", -2), pair), capsys)
    assert code == 0, lines


def test_pin_below_the_top_edge_fails(tmp_path, capsys):
    top, pair = cases.base()
    code, lines = run(cases.write(tmp_path, cases.move_label(top, "VCM", 0, -3), pair), capsys)
    assert code == 1
    assert "port VCM ends at y = 1.985 um, off the top edge" in lines[-2]


def test_missing_port_fails(tmp_path, capsys):
    top, pair = cases.base()
    top = top.replace(" 0 IBIAS\n", " 0 ibias_text\n")
    code, lines = run(cases.write(tmp_path, top, pair), capsys)
    assert code == 1
    assert "floorplan: port IBIAS has no label" in lines


def test_missing_device_fails(tmp_path, capsys):
    top, pair = cases.base()
    code, lines = run(cases.write(tmp_path, cases.drop_instance(top, "M10_1"), pair), capsys)
    assert code == 1
    assert "devices M9 and M10 are not both drawn" in lines[-2]


@pytest.mark.parametrize("garble", ["number", "truncated", "header", "transform"])
def test_garbled_layout_fails(tmp_path, capsys, garble):
    top, pair = cases.base()
    if garble == "number":
        top = top.replace("rect -2000 -2500", "rect -2000 -25x0")
    elif garble == "truncated":
        top = top[: len(top) // 2]
    elif garble == "header":
        top = "MAGIC\n" + top
    else:
        top = top.replace("transform 1 0 1000 0 1 -600", "transform 1 0 1000")
    code, lines = run(cases.write(tmp_path, top, pair), capsys)
    assert code == 1
    assert lines[-1].startswith("FAIL floorplan: ")


@pytest.mark.parametrize("missing", ["ota1.mag", "ota1_pair.mag"])
def test_missing_file_fails(tmp_path, capsys, missing):
    top, pair = cases.base()
    folder = cases.write(tmp_path, None if missing == "ota1.mag" else top,
                         None if missing == "ota1_pair.mag" else pair)
    code, lines = run(folder, capsys)
    assert code == 1
    assert lines[-1] == f"FAIL floorplan: {folder / missing} is missing"
