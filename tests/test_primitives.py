# Diff pair and guard ring generators on both kits

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from giaprimlib import DesignError
from giaprimlib.cells import (BLOCKS, CAPARRAY_SIZES, DIFFPAIR_SIZES, GUARDRING_SIZES, MIRROR_SIZES,
                             RESARRAY_SIZES, SWITCHQUAD_SIZES, catalogue, signed_off)
from giaprimlib.kits import KITS, load_kit
from giaprimlib.netlist.render import render
from giaprimlib.primitives import diffpair, guardring
from layouts import written

ROOT = Path(__file__).resolve().parents[1]
CELLS = [(kit, name) for kit in KITS for name in catalogue(load_kit(kit))]


def region(layout, kit, layer, purpose="drawing"):
    index = layout.find_layer(*kit.layer(layer, purpose))
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index))


def labels(layout, kit):
    """Port labels of the top cell, each with the pin shape that it lies on."""
    found = {}
    for metal in kit.metals:
        index = layout.find_layer(*kit.layer(metal, "label"))
        if index is None:
            continue
        pins = region(layout, kit, metal, "pin")
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                point = kdb.Point(shape.text.x, shape.text.y)
                on_pin = any(polygon.inside(point) or polygon.bbox().contains(point) for polygon in pins.each())
                found.setdefault(shape.text.string, []).append((metal, on_pin))
    return found


@pytest.mark.parametrize("kit_name, name", CELLS)
def test_cell_ports_and_grid(tmp_path, kit_name, name):
    kit = load_kit(kit_name)
    print(f"writing {kit_name} {name} and reading back its labels and vertices")
    layout = written(tmp_path, kit, name)
    found = labels(layout, kit)
    _, circuit = catalogue(kit)[name]
    assert set(found) == set(circuit(kit)["ports"])
    assert all(on_pin for places in found.values() for _, on_pin in places)
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_box():
                box = shape.box
                assert all(value % kit.mfg_grid == 0 for value in (box.left, box.bottom, box.right, box.top)), name


@pytest.mark.parametrize("kit_name", KITS)
def test_sg13g2_labels_sit_on_text_datatype(kit_name):
    kit = load_kit(kit_name)
    print(f"checking the label datatype of {kit_name}")
    if kit_name == "sg13g2":
        assert kit.layer("Metal1", "label") == (8, 25) and kit.layer("Metal1", "pin") == (8, 2)
        assert kit.layer("Metal2", "label") == (10, 25)
    else:
        assert kit.layer("met1", "label") == (68, 5)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("name", sorted(DIFFPAIR_SIZES))
def test_diffpair_fingers_and_dummies(tmp_path, kit_name, name):
    kit = load_kit(kit_name)
    size = DIFFPAIR_SIZES[name]
    print(f"counting gates of {kit_name} {name}")
    layout = written(tmp_path, kit, name)
    poly, diff = ("poly", "diff") if kit_name == "sky130" else ("GatPoly", "Activ")
    gates = region(layout, kit, poly) & region(layout, kit, diff)
    assert gates.count() == 2 * size["fingers"] + 2
    circuit = diffpair.schematic(kit, **size)
    names = [device[0] for device in circuit["devices"]]
    dummies = [index for index, device in enumerate(names) if device.startswith("XD")]
    assert dummies == [0, len(names) - 1]


def test_diffpair_m_schematic_against_written_numbers():
    kit = load_kit("sky130")
    print("rendering diffpair_m on sky130")
    text = render("diffpair_m", kit, diffpair.schematic(kit, **DIFFPAIR_SIZES["diffpair_m"]))
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 10
    assert all(device[6:] == ["W=2", "L=1"] and device[5] == "sky130_fd_pr__nfet_01v8" for device in devices)
    assert devices[0][:5] == ["XD_0", "S", "B", "S", "B"]
    assert devices[-1][:5] == ["XD_9", "S", "B", "S", "B"]
    assert sum(device[2] == "G1" for device in devices) == 4
    assert sum(device[2] == "G2" for device in devices) == 4


def test_sg13g2_diffpair_s_schematic_against_written_numbers():
    kit = load_kit("sg13g2")
    print("rendering diffpair_s on sg13g2")
    text = render("diffpair_s", kit, diffpair.schematic(kit, **DIFFPAIR_SIZES["diffpair_s"]))
    lines = text.splitlines()
    assert lines[1] == ".subckt diffpair_s D1 D2 G1 G2 S B"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert devices == [
        ["XD_0", "S", "B", "S", "B", "sg13_lv_nmos", "W=1u", "L=0.5u"],
        ["XA_1", "S", "G1", "D1", "B", "sg13_lv_nmos", "W=1u", "L=0.5u"],
        ["XA_2", "D1", "G1", "S", "B", "sg13_lv_nmos", "W=1u", "L=0.5u"],
        ["XB_3", "S", "G2", "D2", "B", "sg13_lv_nmos", "W=1u", "L=0.5u"],
        ["XB_4", "D2", "G2", "S", "B", "sg13_lv_nmos", "W=1u", "L=0.5u"],
        ["XB_5", "S", "G2", "D2", "B", "sg13_lv_nmos", "W=1u", "L=0.5u"],
        ["XB_6", "D2", "G2", "S", "B", "sg13_lv_nmos", "W=1u", "L=0.5u"],
        ["XA_7", "S", "G1", "D1", "B", "sg13_lv_nmos", "W=1u", "L=0.5u"],
        ["XA_8", "D1", "G1", "S", "B", "sg13_lv_nmos", "W=1u", "L=0.5u"],
        ["XD_9", "S", "B", "S", "B", "sg13_lv_nmos", "W=1u", "L=0.5u"],
    ]
    assert lines[-1] == ".ends diffpair_s"


@pytest.mark.parametrize("name", sorted(DIFFPAIR_SIZES))
def test_same_topology_on_both_kits(tmp_path, name):
    print(f"comparing {name} between the kits")
    views = {}
    for kit_name in KITS:
        kit = load_kit(kit_name)
        circuit = diffpair.schematic(kit, **DIFFPAIR_SIZES[name])
        layout = written(tmp_path, kit, name)
        poly, diff = ("poly", "diff") if kit_name == "sky130" else ("GatPoly", "Activ")
        views[kit_name] = (circuit["ports"], [device[:5] for device in circuit["devices"]],
                           set(labels(layout, kit)), (region(layout, kit, poly) & region(layout, kit, diff)).count())
    assert views["sky130"] == views["sg13g2"]


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("name", sorted(GUARDRING_SIZES) + [f"{size}_ring" for size in sorted(DIFFPAIR_SIZES)])
def test_guard_ring_is_one_closed_ring(tmp_path, kit_name, name):
    kit = load_kit(kit_name)
    print(f"merging the tap and its metal in {kit_name} {name}")
    layout = written(tmp_path, kit, name)
    tap, *metals = kit.ring_layers
    rings = [polygon for polygon in region(layout, kit, tap).merged().each() if polygon.holes() == 1]
    assert len(rings) == 1
    for layer in metals:
        assert any(polygon.holes() >= 1 for polygon in region(layout, kit, layer).merged().each()), layer


@pytest.mark.parametrize("kit_name", KITS)
def test_lone_rings_leave_the_signoff_list(kit_name):
    kit = load_kit(kit_name)
    print(f"reading the signoff list of {kit_name}")
    expected = sorted([*DIFFPAIR_SIZES, *(f"{size}_ring" for size in [*DIFFPAIR_SIZES, *MIRROR_SIZES]),
                       *CAPARRAY_SIZES, *RESARRAY_SIZES, *SWITCHQUAD_SIZES])
    assert sorted(signed_off(kit)) == sorted([*expected, *BLOCKS])
    config = tomllib.loads((ROOT / "signoff" / f"primitives_{kit_name}.toml").read_text())
    assert sorted(config["library"]["cells"]) == expected

    # The blocks are signed off with the modulator
    config = tomllib.loads((ROOT / "signoff" / f"dsm_{kit_name}.toml").read_text())
    laid_out = {cell["name"] for cell in config["cell"] if cell["layout"]}
    assert laid_out == set(BLOCKS)


@pytest.mark.parametrize("kit_name, arguments, message", [
    ("sky130", {"w": 415}, "under the sky130 minimum"),
    ("sky130", {"l": 145}, "under the sky130 minimum"),
    ("sg13g2", {"w": 1005}, "multiples of 10 nm"),
    ("sg13g2", {"l": 120}, "under the sg13g2 minimum"),
    ("sg13g2", {"w": 290}, "under the sg13g2 minimum"),
    ("sky130", {"fingers": 6}, "multiple of 4"),
    ("sg13g2", {"w": "2u"}, "whole number"),
    ("sg13g2", {"l": 0.5}, "whole number"),
    ("sky130", {"kind": "x"}, "'n' or 'p'"),
])
def test_diffpair_refuses_bad_sizes(kit_name, arguments, message):
    print(f"asking {kit_name} for a diff pair with {arguments}")
    size = dict(DIFFPAIR_SIZES["diffpair_m"])
    size.update(arguments)
    with pytest.raises(DesignError, match=message):
        diffpair.generate(load_kit(kit_name), **size)


def test_unknown_kit_is_refused():
    print("asking for the kit nokit")
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        load_kit("nokit")


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("arguments, message", [
    ({"width": 5002}, "off the 5 nm grid"),
    ({"height": -5}, "positive whole number"),
    ({"width": 1.5}, "positive whole number"),
    ({"kind": "q"}, "'p' \\(substrate\\) or 'n'"),
])
def test_guardring_refuses_bad_sizes(kit_name, arguments, message):
    print(f"asking {kit_name} for a guard ring with {arguments}")
    size = dict(GUARDRING_SIZES["guardring_s"])
    size.update(arguments)
    with pytest.raises(DesignError, match=message):
        guardring.generate(load_kit(kit_name), **size)


@pytest.mark.parametrize("kit_name", KITS)
def test_source_strap_fault_leaves_one_contact(tmp_path, kit_name):
    print(f"applying the source strap patch to a copy and counting the contacts of {kit_name} diffpair_m")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "giaprimlib", copy / "giaprimlib", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "diffpair_source_strap_cut.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    script = ("import sys; from giaprimlib.kits import load_kit; from giaprimlib.primitives import diffpair; "
              "from giaprimlib.cells import DIFFPAIR_SIZES; "
              f"row = diffpair.generate(load_kit('{kit_name}'), **DIFFPAIR_SIZES['diffpair_m']).elements['row']; "
              "print(sum(key.startswith('contact_s5_') for key in row.native_elements), "
              "sum(key.startswith('contact_s1_') for key in row.native_elements))")
    result = subprocess.run([sys.executable, "-c", script],
                            cwd=copy, capture_output=True, text=True, check=True)
    cut, whole = (int(value) for value in result.stdout.split())
    assert cut == 1 and whole > 1
