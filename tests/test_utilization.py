# Block utilization read back from the GDS

import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from giaprimlib.kits import KITS, load_kit
from giaprimlib.kits.base import rect
from giaprimlib.verify import check
from giaprimlib.layout.export import write_gds
from giaprimlib.primitives import guardring

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "utilization.toml").read_text())["case"]


def written(tmp_path, kit, case):
    design = guardring.generate(kit, "p", 10000, 10000)
    shrink = case.get("shrink", 0)
    for x0, y0, x1, y1 in case["boxes"]:
        design.append(rect("boundary", x0, y0, x1, y1))
        design.append(rect(kit.rail_layer, x0 + shrink, y0 + shrink, x1 - shrink, y1 - shrink))
    path = tmp_path / f"{case['name']}.gds"
    write_gds(design, kit, path, cellname="ota_case")
    return path


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_floor_of_the_written_cases(tmp_path, kit_name, case):
    kit = load_kit(kit_name)
    lines, passed = check.check_file(kit, written(tmp_path, kit, case))
    print(f"{kit_name} {case['name']}: {lines[0]}")
    assert passed == case["passes"]
    if "utilization" in case:
        assert f"utilization {case['utilization']:.3f}" in lines[0]
    if "says" in case:
        assert case["says"] in lines[0]


def reported(kit_name, cell):
    path = ROOT / "build" / kit_name / "report" / "layout.md"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make, which writes it, before the tests")
    header, *rows = [line.split("|")[1:-1] for line in path.read_text().splitlines() if line.startswith("| ")]
    column = [name.strip() for name in header].index("utilization")
    row = next(row for row in rows if row[0].strip() == cell)
    return float(row[column])


# Drawn area of each OTA at a613fd2, before the floorplanner
AREA_BEFORE = {"sky130": {"ota1": 11331, "ota2": 7611}, "sg13g2": {"ota1": 13273, "ota2": 10539}}


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("cell", ["ota1", "ota2"])
def test_block_within_its_area(kit_name, cell):
    layout = kdb.Layout()
    layout.read(str(ROOT / "build" / kit_name / "gds" / f"{cell}.gds"))
    box = layout.top_cell().bbox()
    area = box.width() * box.height() / 1e6
    print(f"{kit_name} {cell}: {area:.0f} um2 against {0.6 * AREA_BEFORE[kit_name][cell]:.0f} um2, "
          f"0.6 of {AREA_BEFORE[kit_name][cell]} um2")
    assert area <= 0.6 * AREA_BEFORE[kit_name][cell]


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("cell", ["ota1", "ota2"])
def test_built_block_agrees_with_the_report(kit_name, cell):
    kit = load_kit(kit_name)
    lines, passed = check.check_file(kit, ROOT / "build" / kit_name / "gds" / f"{cell}.gds")
    figure = float(lines[0].rsplit("utilization ", 1)[1])
    print(f"{kit_name} {cell}: {figure:.3f} read back, {reported(kit_name, cell):.3f} in the report")
    assert passed
    assert figure == pytest.approx(reported(kit_name, cell), abs=0.0005)
    assert figure >= 0.6
