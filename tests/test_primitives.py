# Diff pair and guard ring generators

import klayout.db as kdb
import pytest

from giaprimlib import DesignError
from giaprimlib.cells import DIFFPAIR_SIZES, GUARDRING_SIZES, catalogue
from giaprimlib.kits import load_kit
from giaprimlib.layout.export import write_gds
from giaprimlib.netlist.render import render
from giaprimlib.primitives import diffpair, guardring

KIT = load_kit("sky130")
PORTS = {"diffpair": {"D1", "D2", "G1", "G2", "S", "B"}, "guardring": {"B"}}


def written(tmp_path, name):
    layout, _ = catalogue(KIT)[name]
    path = tmp_path / f"{name}.gds"
    write_gds(layout(KIT), KIT, path, cellname=name)
    result = kdb.Layout()
    result.read(str(path))
    return result


def region(layout, layer):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*KIT.layer(layer))))


@pytest.mark.parametrize("name", sorted(catalogue(KIT)))
def test_cell_ports_and_grid(tmp_path, name):
    print(f"writing {name} and reading back its labels and vertices")
    layout = written(tmp_path, name)
    top = layout.top_cell()
    labels = set()
    for metal in ("li1", "met1", "met2"):
        index = layout.find_layer(*KIT.layer(metal, "label"))
        if index is not None:
            labels |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    family = "guardring" if name.startswith("guardring") else "diffpair"
    assert labels == PORTS[family]
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_box():
                box = shape.box
                assert all(value % KIT.mfg_grid == 0 for value in (box.left, box.bottom, box.right, box.top)), name


@pytest.mark.parametrize("name", sorted(DIFFPAIR_SIZES))
def test_diffpair_fingers_and_dummies(tmp_path, name):
    size = DIFFPAIR_SIZES[name]
    print(f"counting gates of {name}")
    layout = written(tmp_path, name)
    gates = region(layout, "poly") & region(layout, "diff")
    assert gates.count() == 2 * size["fingers"] + 2
    circuit = diffpair.schematic(KIT, **size)
    dummies = [device for device in circuit["devices"] if device[0].startswith("XD")]
    assert [device[0] for device in circuit["devices"]].index(dummies[0][0]) == 0
    assert circuit["devices"][-1][0].startswith("XD") and len(dummies) == 2


def test_diffpair_m_schematic_against_written_numbers():
    print("rendering diffpair_m")
    text = render("diffpair_m", KIT, diffpair.schematic(KIT, **DIFFPAIR_SIZES["diffpair_m"]))
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 10
    assert all(device[6:] == ["W=2", "L=1"] and device[5] == "sky130_fd_pr__nfet_01v8" for device in devices)
    assert devices[0][:5] == ["XD0", "S", "B", "S", "B"]
    assert devices[-1][:5] == ["XD9", "S", "B", "S", "B"]
    assert sum(device[2] == "G1" for device in devices) == 4
    assert sum(device[2] == "G2" for device in devices) == 4


@pytest.mark.parametrize("name", sorted(GUARDRING_SIZES) + ["diffpair_m_ring"])
def test_guard_ring_is_one_closed_ring(tmp_path, name):
    print(f"merging the tap, li1 and met1 of {name}")
    layout = written(tmp_path, name)
    taps = region(layout, "tap").merged()
    ring = [polygon for polygon in taps.each() if polygon.holes() == 1]
    assert len(ring) == 1
    for layer in ("li1", "met1"):
        assert any(polygon.holes() >= 1 for polygon in region(layout, layer).merged().each()), layer


@pytest.mark.parametrize("arguments, message", [
    ({"w": 415}, "under the sky130 minimum"),
    ({"l": 145}, "under the sky130 minimum"),
    ({"fingers": 6}, "multiple of 4"),
    ({"w": "2u"}, "whole number"),
    ({"kind": "x"}, "'n' or 'p'"),
])
def test_diffpair_refuses_bad_sizes(arguments, message):
    print(f"asking for a diff pair with {arguments}")
    size = dict(DIFFPAIR_SIZES["diffpair_m"])
    size.update(arguments)
    with pytest.raises(DesignError, match=message):
        diffpair.generate(KIT, **size)


@pytest.mark.parametrize("arguments, message", [
    ({"width": 5002}, "off the 5 nm grid"),
    ({"height": -5}, "positive whole number"),
    ({"width": 1.5}, "positive whole number"),
])
def test_guardring_refuses_bad_sizes(arguments, message):
    print(f"asking for a guard ring with {arguments}")
    size = dict(GUARDRING_SIZES["guardring_s"])
    size.update(arguments)
    with pytest.raises(DesignError, match=message):
        guardring.generate(KIT, **size)
