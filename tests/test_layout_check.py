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
from giaprimlib.verify import check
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


def clear(layout, region, layers):
    """Remove the given layers (layer, datatype) inside region from the top cell, keeping their texts."""
    cell = layout.top_cell()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in layers:
            continue
        kept = kdb.Region(cell.shapes(index)) - region
        texts = [shape.text for shape in cell.shapes(index).each() if shape.is_text()]
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
        for text in texts:
            cell.shapes(index).insert(text)


def drawn(layout, kit, name):
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        raise ValueError(f"the cell has no {name}")
    return kdb.Region(layout.top_cell().shapes(index))


def ring_band(layout, kit):
    outer, inner = gap.ring_boxes(layout, kit)
    return kdb.Region(outer) - kdb.Region(inner)


def edit_metal_off_tap(layout, kit):
    """Part the ring's last metal from the tap, leaving contacts on the tap and the metal a closed loop."""
    band = ring_band(layout, kit)
    metal = kit.ring_layers[-1]
    stack = kit.check_layers["stack"]
    below = stack[stack.index(metal) - 1]
    if below != stack[0]:
        clear(layout, band, {kit.layer(below)})
        return

    # Removing the tap contacts would reach the no-contact branch instead, so the metal is cleared from each
    # contact, one grid step wider so that no metal edge touches a contact
    contacts = (drawn(layout, kit, below) & band).sized(kit.mfg_grid)
    clear(layout, contacts, {kit.layer(metal), kit.layer(metal, "pin")})


def edit_outer_strip(layout, kit):
    """Remove the contacts of the strip left of the first gate of the row."""
    names = kit.check_layers
    poly = drawn(layout, kit, names["poly"])
    row = drawn(layout, kit, names["diff"]).merged().interacting(poly)
    sides = sorted((row - poly).merged().each(), key=lambda side: side.bbox().center().x)
    clear(layout, kdb.Region(sides[0]), {kit.layer(names["stack"][0])})


def edit_stub_via(layout, kit):
    """Remove the via at the end of the top stub of the lower left unit of a cap array."""
    layers = kit.mim_layers
    stack = kit.check_layers["stack"]
    mim = drawn(layout, kit, layers["mim"])
    corner = min(mim.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    top = drawn(layout, kit, layers["top"]).merged().interacting(kdb.Region(corner))
    via = stack[stack.index(layers["top"]) - 1]
    cuts = drawn(layout, kit, via).interacting(top).not_interacting(mim)
    if cuts.is_empty():
        raise ValueError(f"no {via} found on the top stub of the unit at {corner.bbox().center()}")
    clear(layout, cuts, {kit.layer(via)})


def dummy_piece(layout, kit, side):
    """The dummy MIM piece furthest to one side of a cap array, found by its centre."""
    mim = drawn(layout, kit, kit.mim_layers["mim"]).merged()
    keys = {"left": lambda box: (box.center().x, box.center().y),
            "right": lambda box: (-box.center().x, box.center().y),
            "lower": lambda box: (box.center().y, box.center().x),
            "upper": lambda box: (-box.center().y, box.center().x)}
    return min((polygon.bbox() for polygon in mim.each()), key=keys[side])


def closed_rings(layout, kit):
    """Outer and inner boxes of every closed tap ring of the top cell, the largest first."""
    taps = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*kit.layer(kit.ring_layers[0]))))
    rings = sorted((polygon for polygon in taps.merged().each() if polygon.holes() >= 1),
                   key=lambda polygon: -polygon.bbox().area())
    return [(polygon.bbox(), kdb.Polygon(list(polygon.each_point_hole(0))).bbox()) for polygon in rings]


def miller_ring(layout, kit):
    """Outline of the block's instance that holds the MIM, and the boxes of the closed ring inside it."""
    mim = drawn(layout, kit, kit.mim_layers["mim"])
    outlines = [polygon.bbox() for polygon in drawn(layout, kit, "boundary").each()
                if mim.bbox().inside(polygon.bbox())]
    if len(outlines) != 1:
        raise ValueError(f"expected one instance outline around the MIM, found {len(outlines)}")
    rings = [(outer, inner) for outer, inner in closed_rings(layout, kit) if outer.inside(outlines[0])]
    if len(rings) != 1:
        raise ValueError(f"expected one closed ring inside the Miller array's outline, found {len(rings)}")
    return outlines[0], *rings[0]


def edit_miller_ring(layout, kit, case):
    """Cut the bottom side of the Miller array's ring: a gap of the case's width, or the whole side."""
    outline, outer, inner = miller_ring(layout, kit)
    if case.get("layers") == "tap":
        layers = {kit.layer(kit.ring_layers[0])}
    elif case.get("layers") == "metal":
        layers = {kit.layer(kit.ring_layers[-1]), kit.layer(kit.ring_layers[-1], "pin")}
    else:
        # Every layer but the outlines, which the check reads to find the instance
        boundary = kit.layer("boundary")
        layers = {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()}
        layers.discard(boundary)
    if case["edit"] == "miller_ring_side":
        box = kdb.Box(outline.left, outline.bottom, outline.right, inner.bottom)
    else:
        middle = outer.center().x
        box = kdb.Box(middle - case["width"] // 2, outline.bottom, middle + case["width"] // 2, inner.bottom)
    gap.cut(layout, box, layers)


def matched_mark(layout):
    """The layer index and text shape of the mark on a block's matched row."""
    cell = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string == check.MATCHED:
                return index, shape
    raise ValueError("no matched mark in the cell")


def edit_marked_row(layout, kit):
    """Remove the poly of the leftmost gate on the row under the matched mark."""
    cell = layout.top_cell()
    _, mark = matched_mark(layout)
    y = mark.text.trans.disp.y
    poly_index = layout.find_layer(*kit.layer(kit.check_layers["poly"]))
    diff_index = layout.find_layer(*kit.layer(kit.check_layers["diff"]))
    poly = kdb.Region(cell.shapes(poly_index)).merged()
    gates = [gate for gate in (poly & kdb.Region(cell.shapes(diff_index))).each()
             if gate.bbox().bottom <= y <= gate.bbox().top]
    target = min(gates, key=lambda gate: gate.bbox().center().x)
    kept = poly - poly.interacting(kdb.Region(target))
    cell.shapes(poly_index).clear()
    cell.shapes(poly_index).insert(kept)


def edit_mark_off_row(layout):
    """Move the matched mark to the top right corner of the cell, where no row lies."""
    index, mark = matched_mark(layout)
    box = layout.top_cell().bbox()
    text = mark.text
    layout.top_cell().shapes(index).erase(mark)
    layout.top_cell().shapes(index).insert(kdb.Text(text.string, kdb.Trans(box.right - 100, box.top - 100)))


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
        outer, inner = closed_rings(layout, kit)[0]
        metal = kit.ring_layers[-1]
        layers = None if edit == "ring_gap" else {kit.layer(metal), kit.layer(metal, "pin")}
        gap.cut(layout, gap.bottom_gap(outer, inner), layers)
    elif edit == "ring_contacts":
        clear(layout, ring_band(layout, kit), {kit.layer(kit.check_layers["stack"][0])})
    elif edit == "metal_off_tap":
        edit_metal_off_tap(layout, kit)
    elif edit == "outer_strip_floated":
        edit_outer_strip(layout, kit)
    elif edit == "stub_via_cut":
        edit_stub_via(layout, kit)
    elif edit in ("left_dummy", "right_dummy"):
        edit_gates(layout, kit, edit.split("_")[0])
    elif edit == "dummy_piece":
        piece = dummy_piece(layout, kit, case["side"])
        gap.cut(layout, piece, {kit.layer(kit.mim_layers["mim"]), kit.layer(kit.mim_layers["plate_cut"])})
    elif edit in ("miller_ring_gap", "miller_ring_side"):
        edit_miller_ring(layout, kit, case)
    elif edit == "marked_row_dummy":
        edit_marked_row(layout, kit)
    elif edit == "mark_off_row":
        edit_mark_off_row(layout)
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
    says = case["says"].format(tap=kit.ring_layers[0], metal=kit.ring_layers[-1])
    print(f"{kit_name} {case['name']}: expecting '{says}'")
    path = make_case(tmp_path, kit, case)
    lines, passed = check.check_file(kit, path)
    print("  " + "; ".join(lines))
    assert not passed
    assert any(says in line for line in lines)


# Tap bars along an outline of 20 x 10 um, centred on each side: the length of each bar (bottom, top, left,
# right) in nm, their inset from the outline, and the sides that the check must count. An instance with
# three or more such sides carries a ring.
SIDES = [
    ("whole_ring", (20000, 20000, 10000, 10000), 100, 4),
    ("one_side_missing", (0, 20000, 10000, 10000), 100, 3),
    ("body_strips_of_a_row", (20000, 20000, 0, 0), 100, 2),
    ("left_just_over_half", (0, 17800, 5100, 7800), 100, 3),
    ("left_just_under_half", (0, 17800, 4900, 7800), 100, 2),
    ("inset_inside_reach", (20000, 20000, 10000, 10000), 950, 4),
    ("inset_past_reach", (20000, 20000, 10000, 10000), 1050, 0),
]


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("label, runs, inset, sides", SIDES, ids=[row[0] for row in SIDES])
def test_instance_ring_sides(kit_name, label, runs, inset, sides):
    kit = load_kit(kit_name)
    print(f"{kit_name} {label}: tap bars of {runs} nm at {inset} nm inside the outline, expecting {sides} sides")
    layout = kdb.Layout()
    cell = layout.create_cell("block")
    outline = kdb.Box(0, 0, 20000, 10000)
    cell.shapes(layout.layer(*kit.layer("boundary"))).insert(outline)
    taps = cell.shapes(layout.layer(*kit.layer(kit.ring_layers[0])))
    bottom, top, left, right = runs
    x, y = outline.center().x, outline.center().y
    for run, box in ((bottom, kdb.Box(x - bottom // 2, inset, x + bottom // 2, inset + 300)),
                     (top, kdb.Box(x - top // 2, 10000 - inset - 300, x + top // 2, 10000 - inset)),
                     (left, kdb.Box(inset, y - left // 2, inset + 300, y + left // 2)),
                     (right, kdb.Box(20000 - inset - 300, y - right // 2, 20000 - inset, y + right // 2))):
        if run:
            taps.insert(box)
    found = check.Cell(layout, cell, kit)
    print(f"  counted {found.ring_sides(outline)} sides")
    assert found.ring_sides(outline) == sides
    assert len(found.ringed()) == (sides >= 3)


def test_command_exit_codes(tmp_path):
    print("running the command on a good cell, a broken one and the kit nokit")
    kit = load_kit("sky130")
    good = build(tmp_path, kit, "diffpair_s_ring")
    command = [sys.executable, "-m", "giaprimlib.verify.check"]
    result = subprocess.run(command + ["sky130", str(good)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0 and "1 of 1 files passed" in result.stdout
    result = subprocess.run(command + ["sky130", str(good), str(tmp_path / "absent.gds")], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 1 and "1 of 2 files passed" in result.stdout
    result = subprocess.run(command + ["nokit", str(good)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2 and "unknown kit 'nokit'" in result.stdout
