# Unit-capacitor array on both kits

import json
import subprocess
from pathlib import Path

import pytest

from giaprimlib import DesignError
from giaprimlib.cells import CAP_SIDES, CAPARRAY_SIZES, capacitors
from giaprimlib.kits import KITS, load_kit
from giaprimlib.netlist.render import render
from giaprimlib.primitives import cap_array
from layouts import Nets, merged, written

ROOT = Path(__file__).resolve().parents[1]


def units_of(tmp_path, kit, name):
    """Each MIM unit of the written cell as its centre (x, y in nm) and the labelled nets of its top and its plate."""
    layout = written(tmp_path, kit, name)
    nets = Nets(layout, kit)
    plate = nets.layers[kit.check_layers["plate"]]
    found = []
    for unit in merged(layout, kit, kit.mim_layers["mim"]).each():
        centre = unit.bbox().center()
        found.append(((centre.x, centre.y), nets.name(nets.mim, centre), nets.name(plate, centre)))
    return found


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("name", sorted(CAPARRAY_SIZES))
def test_units_dummies_and_centroid(tmp_path, kit_name, name):
    kit = load_kit(kit_name)
    caps = capacitors(kit, name)
    print(f"reading units, dummies and centroids of {kit_name} {name} from its drawn nets")
    units = units_of(tmp_path, kit, name)
    xs = sorted({x for (x, _), _, _ in units})
    ys = sorted({y for (_, y), _, _ in units})
    assert len(units) == len(xs) * len(ys)

    # Each unit's plates name its capacitor, and a dummy has both on the body
    owner = {(f"TOP_{cap}", f"BOT_{cap}"): cap for cap, _ in caps}
    owner[("B", "B")] = cap_array.DUMMY
    places = {}
    for centre, top, plate in units:
        assert (top, plate) in owner, (centre, top, plate)
        places.setdefault(owner[(top, plate)], []).append(centre)

    # Every unit of the outer ring is a dummy, and each capacitor has its units
    ring = [centre for centre, _, _ in units if centre[0] in (xs[0], xs[-1]) or centre[1] in (ys[0], ys[-1])]
    assert len(ring) == 2 * (len(xs) + len(ys)) - 4
    assert set(ring) <= set(places[cap_array.DUMMY])
    for cap, count in caps:
        assert len(places.get(cap, [])) == count, cap

    # Centroids exact to the grid, or within a column and a row pitch for an odd count
    pitch = ((xs[-1] - xs[0]) / (len(xs) - 1), (ys[-1] - ys[0]) / (len(ys) - 1))
    middle = ((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)
    for cap, count in caps:
        offset = [sum(centre[axis] for centre in places[cap]) / count - middle[axis] for axis in (0, 1)]
        print(f"  {cap}: {count} units, centroid ({offset[0]:+.1f}, {offset[1]:+.1f}) nm from the array's centre")
        for axis in (0, 1):
            if count % 2:
                assert abs(offset[axis]) <= pitch[axis], (cap, offset)
            else:
                assert abs(offset[axis]) < kit.mfg_grid, (cap, offset)


def test_caparray_m_schematic_against_written_numbers():
    kit = load_kit("sky130")
    print("rendering caparray_m on sky130")
    text = render("caparray_m", kit, cap_array.schematic(kit, capacitors(kit, "caparray_m"), 6000))
    lines = text.splitlines()
    assert lines[1] == (".subckt caparray_m TOP_C0 TOP_C1 TOP_C2 TOP_C4 TOP_C8 TOP_C16 "
                        "BOT_C0 BOT_C1 BOT_C2 BOT_C4 BOT_C8 BOT_C16 B")
    devices = [line.split() for line in lines if line.startswith("X")]
    counts = {}
    for device in devices:
        counts[(device[1], device[2])] = counts.get((device[1], device[2]), 0) + 1
        assert device[3:] == ["sky130_fd_pr__cap_mim_m3_1", "W=6", "L=6"]
    assert counts == {("TOP_C0", "BOT_C0"): 22, ("TOP_C1", "BOT_C1"): 1, ("TOP_C2", "BOT_C2"): 2,
                      ("TOP_C4", "BOT_C4"): 4, ("TOP_C8", "BOT_C8"): 8, ("TOP_C16", "BOT_C16"): 16,
                      ("B", "B"): 47}


@pytest.mark.parametrize("kit_name, caps, side, message", [
    ("sky130", [("A", 4), ("B", 4)], 995, "under the sky130 minimum MIM size of 1000 nm"),
    ("sg13g2", [("A", 4), ("B", 4)], 1140, "under the sg13g2 minimum MIM size of 1145 nm"),
    ("sg13g2", [("A", 4), ("B", 4)], 6002, "off the 5 nm grid"),
    ("sky130", [("A", 1), ("B", 3), ("C", 5)], 6000, "cannot be common-centroid"),
    ("sky130", [("A", 0), ("B", 4)], 6000, "positive whole number"),
    ("sky130", [("A", 4), ("B", 4)], 1200, "no room for both plate stubs"),
])
def test_cap_array_refuses(kit_name, caps, side, message):
    print(f"asking {kit_name} for {caps} at a side of {side} nm")
    with pytest.raises(DesignError, match=message):
        cap_array.generate(load_kit(kit_name), caps, side)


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
