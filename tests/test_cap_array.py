# Unit-capacitor array on both kits

import json
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from giaprimlib import DesignError
from giaprimlib.build import build
from giaprimlib.cells import CAP_SIDES, CAPARRAY_SIZES, COMMON_PLATE, capacitors
from giaprimlib.kits import KITS, load_kit
from giaprimlib.netlist.render import render
from giaprimlib.primitives import cap_array
from layouts import Nets, merged, written

ROOT = Path(__file__).resolve().parents[1]


# Unit pitch (nm) written out from the kit rules: within one plate the MIM side and the MIM spacing, between
# plates the side, two plate enclosures and the plate spacing, between rows the side, the plate's reach under
# a unit to hold its cut to the landing metal, the plate spacing and one enclosure
UNIT_PITCH = {
    # capm.2a 0.84; capm.3 0.14 and capm.2b 1.2; via2 to capm 0.14 (Magic's capm.8 of 0.1 plus via2.4 of
    # 0.04), via2 0.2 and m3.4 0.065
    "sky130": {"same": 6000 + 840, "group": 6000 + 2 * 140 + 1200, "row": 6000 + (140 + 200 + 65) + 1200 + 140},
    # Mim.b 0.6; Mim.c 0.6 and M5.f 0.6 (both plates wider than 10 um); the plate's cut stays in its 0.6 enclosure
    "sg13g2": {"same": 11450 + 600, "group": 11450 + 2 * 600 + 600, "row": 11450 + 600 + 600 + 600},
}
# MIM units of the active capacitors of caparray_m, from the sizing
C1_UNITS = {"sky130": 22 + 31, "sg13g2": 17 + 31}


def units_of(tmp_path, kit, name):
    """Each MIM of the written cell as its box and the labelled nets of its top and its plate."""
    layout = written(tmp_path, kit, name)
    nets = Nets(layout, kit)
    plate = nets.layers[kit.check_layers["plate"]]
    found = []
    for unit in merged(layout, kit, kit.mim_layers["mim"]).each():
        box = unit.bbox()
        found.append((box, nets.name(nets.mim, box.center()), nets.name(plate, box.center())))
    return found


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("name", sorted(CAPARRAY_SIZES))
def test_units_dummies_and_centroid(tmp_path, kit_name, name):
    kit = load_kit(kit_name)
    caps = capacitors(kit, name)
    side = CAP_SIDES[kit_name]
    common = name in COMMON_PLATE
    print(f"reading units, dummies and centroids of {kit_name} {name} from its drawn nets")
    found = units_of(tmp_path, kit, name)

    # Each unit's plates name its capacitor, and every dummy has both on the body
    owner = {("TOP" if common else f"TOP_{cap}", f"BOT_{cap}"): cap for cap, _ in caps}
    places, dummies = {}, []
    for box, top, plate in found:
        if (top, plate) == ("B", "B"):
            dummies.append(box)
            continue
        assert (top, plate) in owner, (box, top, plate)
        assert (box.width(), box.height()) == (side, side), box
        places.setdefault(owner[(top, plate)], []).append(box.center())
    for cap, count in caps:
        assert len(places.get(cap, [])) == count, cap

    # The dummy edge encloses the units: a piece at each row end and a strip above and below
    rows = sorted({centre.y for centres in places.values() for centre in centres})
    narrow = [box for box in dummies if (box.width(), box.height()) != (side, side)]
    assert len(narrow) == 2 * len(rows) + 2

    # Centroids exact to the grid about the centre of the full-size units, or within a pitch for an odd count
    full = [box for box, _, _ in found if (box.width(), box.height()) == (side, side)]
    middle = ((min(box.left for box in full) + max(box.right for box in full)) / 2,
              (min(box.bottom for box in full) + max(box.top for box in full)) / 2)
    for cap, count in caps:
        offset = [sum((centre.x, centre.y)[axis] for centre in places[cap]) / count - middle[axis] for axis in (0, 1)]
        print(f"  {cap}: {count} units, centroid ({offset[0]:+.1f}, {offset[1]:+.1f}) nm from the array's centre")
        for axis, pitch in ((0, UNIT_PITCH[kit_name]["group"]), (1, UNIT_PITCH[kit_name]["row"])):
            if count % 2:
                assert abs(offset[axis]) <= pitch, (cap, offset)
            else:
                assert abs(offset[axis]) < kit.mfg_grid, (cap, offset)


@pytest.mark.parametrize("kit_name", KITS)
def test_unit_pitch_from_the_kit_rules(tmp_path, kit_name):
    kit = load_kit(kit_name)
    side = CAP_SIDES[kit_name]
    pitch = UNIT_PITCH[kit_name]
    print(f"measuring the unit pitches of {kit_name} caparray_m against {pitch}")
    found = [(box, plate) for box, _, plate in units_of(tmp_path, kit, "caparray_m")
             if (box.width(), box.height()) == (side, side)]
    rows = {}
    for box, plate in found:
        rows.setdefault(box.bottom, []).append((box.left, plate))
    seen = set()
    for line in rows.values():
        line.sort()
        for (left, first), (right, second) in zip(line, line[1:]):
            kind = "same" if first == second and first != "B" else "group"
            assert right - left == pitch[kind], (left, first, second)
            seen.add(kind)
    bottoms = sorted(rows)
    assert {upper - lower for lower, upper in zip(bottoms, bottoms[1:])} == {pitch["row"]}
    assert seen == {"same", "group"}

    # The generator takes the least pitch and refuses one grid step under it
    caps = capacitors(kit, "caparray_m")
    cap_array.generate(kit, caps, side, common=True, pitch=pitch["same"])
    with pytest.raises(DesignError, match=f"unit pitch {pitch['same'] - kit.mfg_grid} nm is under the {kit_name} least"):
        cap_array.generate(kit, caps, side, common=True, pitch=pitch["same"] - kit.mfg_grid)


@pytest.mark.parametrize("kit_name", KITS)
def test_density_against_hand_calculation(tmp_path, kit_name):
    kit = load_kit(kit_name)
    print(f"building {kit_name} and comparing the density of caparray_m with its drawn box over {C1_UNITS[kit_name]} units")
    build(kit_name, tmp_path)
    report = (tmp_path / kit_name / "report" / "layout.md").read_text()
    row = next(line for line in report.splitlines() if line.startswith("| caparray_m |")).split("|")
    layout = kdb.Layout()
    layout.read(str(tmp_path / kit_name / "gds" / "caparray_m.gds"))
    box = layout.top_cell().bbox()
    hand = box.width() * box.height() / (C1_UNITS[kit_name] * CAP_SIDES[kit_name] ** 2)
    print(f"{kit_name}: report {row[5].strip()}, hand {hand:.3f}")
    assert float(row[5]) == pytest.approx(hand, abs=0.006)


def test_caparray_m_schematic_against_written_numbers():
    kit = load_kit("sky130")
    print("rendering caparray_m on sky130")
    text = render("caparray_m", kit, cap_array.schematic(kit, capacitors(kit, "caparray_m"), 6000, common=True))
    lines = text.splitlines()
    assert lines[1] == ".subckt caparray_m TOP BOT_C0 BOT_C1 BOT_C2 BOT_C4 BOT_C8 BOT_C16 B"
    devices = [line.split() for line in lines if line.startswith("X")]
    counts, dummies = {}, []
    for device in devices:
        if device[1:3] == ["B", "B"]:
            dummies.append(device[3:])
            continue
        counts[(device[1], device[2])] = counts.get((device[1], device[2]), 0) + 1
        assert device[3:] == ["sky130_fd_pr__cap_mim_m3_1", "W=6", "L=6"]
    assert counts == {("TOP", "BOT_C0"): 22, ("TOP", "BOT_C1"): 1, ("TOP", "BOT_C2"): 2, ("TOP", "BOT_C4"): 4,
                      ("TOP", "BOT_C8"): 8, ("TOP", "BOT_C16"): 16}

    # Two fillers, a piece at each end of the five rows, and two strips
    assert sum(dummy[1:] == ["W=6", "L=6"] for dummy in dummies) == 2
    assert sum(dummy[1:] == ["W=1", "L=6"] for dummy in dummies) == 10
    assert len(dummies) == 14


@pytest.mark.parametrize("kit_name, caps, side, common, message", [
    ("sky130", [("A", 4), ("B", 4)], 995, False, "under the sky130 minimum MIM size of 1000 nm"),
    ("sg13g2", [("A", 4), ("B", 4)], 1140, False, "under the sg13g2 minimum MIM size of 1145 nm"),
    ("sg13g2", [("A", 4), ("B", 4)], 6002, False, "off the 5 nm grid"),
    ("sky130", [("A", 1), ("B", 3), ("C", 5)], 6000, True, "cannot be common-centroid"),
    ("sky130", [("A", 0), ("B", 4)], 6000, False, "positive whole number"),
    ("sky130", [("A", 3), ("B", 4)], 6000, False, "takes whole rows in mirrored pairs"),
    ("sky130", [(f"G{index}", 2) for index in range(12)], 2000, True, "tracks do not fit"),
])
def test_cap_array_refuses(kit_name, caps, side, common, message):
    print(f"asking {kit_name} for {caps} at a side of {side} nm")
    with pytest.raises(DesignError, match=message):
        cap_array.generate(load_kit(kit_name), caps, side, common=common)


def test_cap_array_refuses_nokit():
    print("asking for the kit nokit")
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def unit_capacitance(kit_name, corner="typ"):
    """Hand value (fF) of one unit from the kit table's capacitance per area and per perimeter."""
    table = json.loads((ROOT / "giaprimlib" / "sizing" / "kitdata" / f"{kit_name}.json").read_text())["capacitor"]
    side = CAP_SIDES[kit_name] / 1000
    return table[corner]["area_ff_um2"] * side ** 2 + table[corner]["perimeter_ff_um"] * 4 * side


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_bench_against_hand_calculation(kit_name):
    print(f"running caparray_c on the extracted {kit_name} caparray_s at tt")
    result = subprocess.run(["signoff", "sim", f"signoff/primitives_{kit_name}.toml", "caparray_c", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("caparray_c tt:"))
    figures = {name.strip(): float(value) for name, value in
               (item.split("=") for item in line.split(":", 1)[1].split(","))}
    hand = 4 * unit_capacitance(kit_name)
    print(f"{kit_name}: A {figures['ca_ff']:.1f} fF, B {figures['cb_ff']:.1f} fF, hand {hand:.1f} fF; "
          f"top plate sees {figures['top_extra_ff']:.1f} fF more, bottom plate {figures['bottom_extra_ff']:.1f} fF")

    # Within 10% of the hand value, and the bottom plate carries more parasitic than the top
    for value in (figures["ca_ff"], figures["cb_ff"]):
        assert abs(value / hand - 1) <= 0.10
    assert figures["top_extra_ff"] < figures["bottom_extra_ff"]


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_group_bench_against_hand_calculation(kit_name):
    print(f"running caparray_groups on the extracted {kit_name} caparray_m at tt")
    result = subprocess.run(["signoff", "sim", f"signoff/primitives_{kit_name}.toml", "caparray_groups", "--corner",
                             "tt"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("caparray_groups tt:"))
    figures = {name.strip(): float(value) for name, value in
               (item.split("=") for item in line.split(":", 1)[1].split(","))}
    unit = unit_capacitance(kit_name)
    print(f"{kit_name}: C1 {figures['cap_c1_ff']:.2f} fF and C16 {figures['cap_c16_ff']:.1f} fF against a hand unit of "
          f"{unit:.2f} fF; the common plate sees {figures['parasitic_top_ff']:.1f} fF more, C16's switch side "
          f"{figures['parasitic_c16_ff']:.1f} fF")

    # Each group within 10% of its units, and the switch-side plate of a unit carries more than the common plate
    for group, units in capacitors(load_kit(kit_name), "caparray_m"):
        assert abs(figures[f"cap_{group.lower()}_ff"] / (units * unit) - 1) <= 0.10, group
    assert figures["parasitic_c16_ff"] / 16 > figures["parasitic_top_ff"] / C1_UNITS[kit_name]
    assert figures["ratio_error_pct"] == pytest.approx(max(abs(figures[f"ratio_error_{group}_pct"])
                                                           for group in ("c0", "c2", "c4", "c8", "c16")))
