# Layout check on built cells and on broken copies

import importlib.util
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from giaprimlib.cells import catalogue
from giaprimlib.kits import KITS, load_kit
from giaprimlib.layout import check
from giaprimlib.layout.export import write_gds

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "layout_check.toml").read_text())["case"]
SPEC = importlib.util.spec_from_file_location("guard_ring_gap", ROOT / "tests" / "faults" / "guard_ring_gap.py")
gap = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gap)


def build(tmp_path, kit, name):
    layout, _ = catalogue(kit)[name]
    path = tmp_path / f"{name}.gds"
    write_gds(layout(kit), kit, path, cellname=name)
    return path


def edit_gates(layout, kit, end):
    """Remove the poly of the first or last gate of the row."""
    cell = layout.top_cell()
    poly_index = layout.find_layer(*kit.layer(kit.check_layers["poly"]))
    diff_index = layout.find_layer(*kit.layer(kit.check_layers["diff"]))
    poly = kdb.Region(cell.shapes(poly_index)).merged()
    gates = sorted((poly & kdb.Region(cell.shapes(diff_index))).each(), key=lambda gate: gate.bbox().center().x)
    target = gates[0] if end == "left" else gates[-1]
    kept = poly - poly.interacting(kdb.Region(target))
    cell.shapes(poly_index).clear()
    cell.shapes(poly_index).insert(kept)


def make_case(tmp_path, kit, case):
    path = build(tmp_path, kit, case["cell"])
    edit = case["edit"]
    if edit == "missing":
        path.unlink()
        return path
    if edit == "truncated":
        data = path.read_bytes()
        path.write_bytes(data[: len(data) // 2])
        return path
    layout = kdb.Layout()
    layout.read(str(path))
    if edit == "empty":
        layout = kdb.Layout()
        layout.create_cell(case["cell"])
    elif edit in ("ring_gap", "metal_cut"):
        outer, inner = gap.ring_boxes(layout, kit)
        metal = kit.ring_layers[-1]
        layers = None if edit == "ring_gap" else {kit.layer(metal), kit.layer(metal, "pin")}
        gap.cut(layout, gap.bottom_gap(outer, inner), layers)
    elif edit in ("left_dummy", "right_dummy"):
        edit_gates(layout, kit, edit.split("_")[0])
    elif edit == "dummy_unit":
        mim = kdb.Region(layout.top_cell().shapes(layout.find_layer(*kit.layer(kit.mim_layers["mim"]))))
        corner = min(mim.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        gap.cut(layout, corner.bbox(), {kit.layer(kit.mim_layers["mim"]), kit.layer(kit.mim_layers["plate_cut"])})
    elif edit == "no_ring":
        outer, inner = gap.ring_boxes(layout, kit)
        for box in (kdb.Box(outer.left - 1000, outer.bottom - 1000, outer.right + 1000, inner.bottom),
                    kdb.Box(outer.left - 1000, inner.top, outer.right + 1000, outer.top + 1000),
                    kdb.Box(outer.left - 1000, outer.bottom - 1000, inner.left, outer.top + 1000),
                    kdb.Box(inner.right, outer.bottom - 1000, outer.right + 1000, outer.top + 1000)):
            gap.cut(layout, box)
    else:
        raise ValueError(f"unknown edit {edit}")
    layout.write(str(path))
    return path


@pytest.mark.parametrize("kit_name", KITS)
def test_every_built_cell_passes(tmp_path, kit_name):
    kit = load_kit(kit_name)
    print(f"checking every {kit_name} cell")
    for name in catalogue(kit):
        lines, passed = check.check_file(kit, build(tmp_path, kit, name))
        print("  " + "; ".join(lines))
        assert passed, lines


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_broken_case_fails_with_its_message(tmp_path, kit_name, case):
    kit = load_kit(kit_name)
    print(f"{kit_name} {case['name']}: expecting '{case['says']}'")
    path = make_case(tmp_path, kit, case)
    lines, passed = check.check_file(kit, path)
    print("  " + "; ".join(lines))
    assert not passed
    assert any(case["says"] in line for line in lines)


def test_command_exit_codes(tmp_path):
    print("running the command on a good cell, a broken one and the kit nokit")
    kit = load_kit("sky130")
    good = build(tmp_path, kit, "diffpair_s_ring")
    command = [sys.executable, "-m", "giaprimlib.layout.check"]
    result = subprocess.run(command + ["sky130", str(good)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0 and "1 of 1 files passed" in result.stdout
    result = subprocess.run(command + ["sky130", str(good), str(tmp_path / "absent.gds")], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 1 and "1 of 2 files passed" in result.stdout
    result = subprocess.run(command + ["nokit", str(good)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2 and "unknown kit 'nokit'" in result.stdout
