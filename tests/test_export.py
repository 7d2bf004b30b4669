# Exporter and kit rules

import klayout.db as kdb
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from giaprimlib import DesignError
from giaprimlib.kits import load_kit
from giaprimlib.kits.base import rect
from giaprimlib.kits.sky130.rules import rule
from giaprimlib.layout.export import write_gds


def shapes(layout, number, datatype):
    index = layout.find_layer(number, datatype)
    cell = layout.top_cell()
    return sorted((s.box.left, s.box.bottom, s.box.right, s.box.top) for s in cell.shapes(index).each() if s.is_box())


def test_rules_read_from_kit():
    print("reading rule values from the SKY130 deck and Magic technology file")
    assert rule("poly.2") == 210
    assert rule("poly.7") == 250
    assert rule("licon.11") == 55
    with pytest.raises(DesignError, match="no SKY130 rule"):
        rule("poly.99")


def test_unknown_kit_refused():
    print("asking for the kit nokit")
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_exporter_transforms_against_hand_calculation(tmp_path):
    print("writing a design with a rotated and a mirrored instance")
    kit = load_kit("sky130")

    def draw(params):
        elements = {"bar": rect("met1", 100, 0, 300, 50), "dot": rect("li1", 0, 0, 20, 30)}
        return elements, {}, np.array([[0, 0], [300, 50]])

    unit = kit.template("unit", lambda params: np.array([[0, 0], [300, 50]]), draw)
    design = Design(name="top")
    design.append(unit.generate(name="plain", params={}))
    mirrored = unit.generate(name="mirrored", transform="MX", params={})
    mirrored.xy = np.array([1000, 2000])
    design.append(mirrored)
    turned = unit.generate(name="turned", transform="R180", params={})
    turned.xy = np.array([5000, 5000])
    design.append(turned)
    design.append(Pin(xy=np.array([[0, 0], [300, 50]]), layer=["met1", "pin"], netname="A", name="A"))
    path = tmp_path / "top.gds"
    write_gds(design, kit, path)

    layout = kdb.Layout()
    layout.read(str(path))
    # plain at the origin, MX about y=0 then moved, R180 about the origin then moved
    assert shapes(layout, 68, 20) == sorted([
        (0, 0, 300, 50),
        (100, 0, 300, 50),
        (1100, 1950, 1300, 2000),
        (4700, 4950, 4900, 5000),
    ])
    assert shapes(layout, 67, 20) == sorted([(0, 0, 20, 30), (1000, 1970, 1020, 2000), (4980, 4970, 5000, 5000)])
    assert shapes(layout, 68, 16) == [(0, 0, 300, 50)]
    labels = [(s.text.string, s.text.x, s.text.y) for s in layout.top_cell().shapes(layout.find_layer(68, 5)).each()]
    assert labels == [("A", 150, 25)]


def test_sg13g2_rules_read_from_kit():
    print("reading rule values from the SG13G2 technology file")
    from giaprimlib.kits.sg13g2.rules import rule as sg13g2_rule
    assert sg13g2_rule("Cnt.a") == 160 and sg13g2_rule("Cnt_a") == 160
    assert sg13g2_rule("Gat.a") == 130
    assert sg13g2_rule("M1.d") == 90
    with pytest.raises(DesignError, match="no SG13G2 rule"):
        sg13g2_rule("Cnt.zz")


@pytest.mark.parametrize("lower, cut, upper", [("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"),
                                               ("Metal3", "Via3", "Metal4")])
def test_sg13g2_grids_and_vias(tmp_path, lower, cut, upper):
    print(f"building the {lower} to {upper} grid and writing its via")
    from giaprimlib.kits.sg13g2.rules import rule as sg13g2_rule
    kit = load_kit("sg13g2")
    grid = kit.metal_grid("test", lower, [0, 1000], [0, 1000])
    design = Design(name="vias")
    design.route(grid=grid, mn=[[0, 0], [0, 1]])
    design.route(grid=grid, mn=[[0, 1], [1, 1]])
    design.via(grid=grid, mn=[0, 1])
    path = tmp_path / "vias.gds"
    write_gds(design, kit, path)
    layout = kdb.Layout()
    layout.read(str(path))
    cuts = shapes(layout, *kit.layer(cut))
    size = sg13g2_rule("V1.a") if cut == "Via1" else sg13g2_rule("Vn.a")
    assert len(cuts) == 1 and cuts[0][2] - cuts[0][0] == size and cuts[0][3] - cuts[0][1] == size
    for metal in (lower, upper):
        metal_region = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*kit.layer(metal))))
        assert (kdb.Region(kdb.Box(*cuts[0])) - metal_region).is_empty(), metal
    with pytest.raises(DesignError, match="no routing grid above Metal4"):
        kit.metal_grid("test", "Metal4", [0], [0])


def test_sg13g2_well_tap_is_one_micron_wide():
    print("checking the SG13G2 tap widths")
    kit = load_kit("sg13g2")
    assert kit.tap_height("n") == 1000
    assert kit.tap_height("p") == 300
