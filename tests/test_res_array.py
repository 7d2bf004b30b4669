# Unit-resistor array and switch quad on both kits

import json
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from giaprimlib import DesignError
from giaprimlib.cells import RES_LENGTHS, RESARRAY_SIZES, SWITCHQUAD_SIZES
from giaprimlib.kits import KITS, load_kit
from giaprimlib.primitives import res_array, switch_quad
from layouts import RES_MARKERS, Nets, merged, written

ROOT = Path(__file__).resolve().parents[1]


def strips_of(tmp_path, kit, name):
    """Each resistor strip of the written cell, left to right, as its centre (nm) and the net of each of its two
    heads as (cluster, label or None)."""
    layout = written(tmp_path, kit, name)
    nets = Nets(layout, kit)
    body = merged(layout, kit, RES_MARKERS[kit.name])
    found = []
    for strip in merged(layout, kit, kit.check_layers["poly"]).each():
        centre = strip.bbox().center().x
        heads = list((kdb.Region(strip) - body).each())
        assert len(heads) == 2, f"strip at x = {centre} nm has {len(heads)} heads"
        probed = [nets.net(nets.poly, head.bbox().center()) for head in heads]
        found.append((centre, [(net.cluster_id, net.name or None) for net in probed]))
    return sorted(found, key=lambda strip: strip[0])


def owners(strips):
    """Labelled end nets of each strip's series chain, found by joining strips through unlabelled heads."""
    chain = list(range(len(strips)))

    def root(index):
        while chain[index] != index:
            index = chain[index]
        return index

    seen = {}
    for index, (_, heads) in enumerate(strips):
        for cluster, label in heads:
            if label is None:
                chain[root(index)] = root(seen.setdefault(cluster, index))
    ends = {}
    for index, (_, heads) in enumerate(strips):
        ends.setdefault(root(index), set()).update(label for _, label in heads if label)
    return [frozenset(ends[root(index)]) for index in range(len(strips))]


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("name", sorted(RESARRAY_SIZES))
def test_strips_dummies_and_centroid(tmp_path, kit_name, name):
    kit = load_kit(kit_name)
    resistors = RESARRAY_SIZES[name]
    print(f"reading strips, dummies and centroids of {kit_name} {name} from its drawn nets")
    strips = strips_of(tmp_path, kit, name)
    assert len(strips) == sum(units for _, units, _, _ in resistors) + 2
    ends = owners(strips)

    # Dummies have both heads on the body, one at each end of the array
    assert [index for index, nets in enumerate(ends) if nets == {"B"}] == [0, len(strips) - 1], ends
    assert all(label == "B" for index in (0, -1) for _, label in strips[index][1])

    # Every other strip lies on the chain between one resistor's two end nodes
    centres = [centre for centre, _ in strips]
    pitch = centres[1] - centres[0]
    middle = (centres[0] + centres[-1]) / 2
    resistor_of = {frozenset((first, last)): resistor for resistor, _, first, last in resistors}
    assert all(nets in resistor_of for nets in ends[1:-1]), ends
    for resistor, units, first, last in resistors:
        places = [centre for centre, nets in zip(centres, ends) if nets == {first, last}]
        assert len(places) == units, resistor

        # Centroid to the grid, or within a pitch for an odd count
        offset = sum(places) / len(places) - middle
        print(f"  {resistor}: {units} strips, centroid {offset:+.1f} nm from the array's centre")
        if units % 2:
            assert abs(offset) <= pitch, (resistor, offset)
        else:
            assert abs(offset) < kit.mfg_grid, (resistor, offset)

        # Each resistor mirrors about the centre, apart from the odd unit of an odd count in the innermost pair.
        # The generator places the T network's arms in mirrored pairs as well, though they are not matched.
        single = [centre for index, centre in enumerate(places)
                  if not any(abs(centre + other - 2 * middle) < kit.mfg_grid
                             for number, other in enumerate(places) if number != index)]
        assert len(single) == units % 2, (resistor, single)
        assert all(abs(centre - middle) <= pitch / 2 for centre in single), (resistor, single)


def test_t_network_nodes():
    print("following the serpentine of each arm of the T network")
    resistors = RESARRAY_SIZES["resarray_l"]
    order = res_array.order(resistors)
    nets = res_array.heads(resistors, order)
    bottom = [low for low, _ in nets]
    top = [high for _, high in nets]

    # The arm ends at T on the bottom side, where the series arm and the shunt start
    assert bottom.count("T") == 3 and "T" not in top
    assert bottom.count("IN") == 1 and top.count("OUT") == 1 and top.count("VCM") == 1
    arm = sum(1 for owner in order if owner == "ARM")
    assert arm >= 8 * 5


def phases(devices):
    """Pairs of terminals that each gate joins, by gate net."""
    joined = {}
    for name, drain, gate, source, *_ in devices:
        if not name.startswith(("XD_", "XMD_")):
            joined.setdefault(gate, set()).add(frozenset((drain, source)))
    return joined


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("size", sorted(SWITCHQUAD_SIZES))
def test_switch_quad_truth_table(kit_name, size):
    print(f"reading which terminals each phase joins in {kit_name} {size}")
    circuit = switch_quad.schematic(load_kit(kit_name), **SWITCHQUAD_SIZES[size])
    direct = {frozenset(("A", "X")), frozenset(("B", "Y"))}
    crossed = {frozenset(("A", "Y")), frozenset(("B", "X"))}
    expected = {"P": direct, "PB": direct, "N": crossed, "NB": crossed}
    assert phases(circuit["devices"]) == expected

    # The same reading of a quad whose P and N gates are exchanged must not match
    exchange = {"P": "N", "N": "P", "PB": "NB", "NB": "PB"}
    exchanged = [(name, drain, exchange.get(gate, gate), *rest) for name, drain, gate, *rest in circuit["devices"]]
    assert phases(exchanged) != expected

    # One dummy at each end of each row, the PMOS twice as wide as the NMOS
    names = [device[0] for device in circuit["devices"]]
    assert sum(name.startswith(("XD_", "XMD_")) for name in names) == 4
    nmos = [device for device in circuit["devices"] if device[5] == load_kit(kit_name).devices["n"]]
    pmos = [device for device in circuit["devices"] if device[5] == load_kit(kit_name).devices["p"]]
    assert len(nmos) == len(pmos) and nmos[0][0].startswith("XD_") and nmos[-1][0].startswith("XD_")
    width = SWITCHQUAD_SIZES[size]["w"] / 1000
    assert nmos[0][6].startswith(f"W={width:g}") and pmos[0][6].startswith(f"W={2 * width:g}")


@pytest.mark.parametrize("kit_name, arguments, message", [
    ("sky130", {"length": 200}, "under the sky130 minimum"),
    ("sg13g2", {"length": 490}, "under the sg13g2 minimum"),
    ("sg13g2", {"length": 15343}, "off the 5 nm grid"),
    ("sky130", {"strips": 7}, "need 8 strips and the array holds 7"),
    ("sky130", {"resistors": [("A", 1, "a", "b"), ("B", 3, "c", "d"), ("C", 5, "e", "f")]}, "share the centre"),
])
def test_res_array_refuses(kit_name, arguments, message):
    print(f"asking {kit_name} for a resistor array with {arguments}")
    values = {"resistors": RESARRAY_SIZES["resarray_s"], "length": RES_LENGTHS[kit_name]}
    values.update(arguments)
    with pytest.raises(DesignError, match=message):
        res_array.generate(load_kit(kit_name), **values)


def test_switch_quad_refuses_and_nokit():
    print("asking for a switch quad with no fingers, and for the kit nokit")
    with pytest.raises(DesignError, match="positive whole number"):
        switch_quad.generate(load_kit("sky130"), fingers=0)
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def sim(kit_name, bench):
    result = subprocess.run(["signoff", "sim", f"signoff/primitives_{kit_name}.toml", bench, "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith(f"{bench} tt:"))
    return {name.strip(): float(value) for name, value in (item.split("=") for item in line.split(":", 1)[1].split(","))}


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_resistance_against_hand_calculation(kit_name):
    print(f"running resarray_r on the extracted {kit_name} resarray_s at tt")
    figures = sim(kit_name, "resarray_r")
    table = json.loads((ROOT / "giaprimlib" / "sizing" / "kitdata" / f"{kit_name}.json").read_text())["resistor"]
    unit = table["typ"]["sheet_ohm_sq"] * RES_LENGTHS[kit_name] / 1000 / table["w_um"] + 2 * table["typ"]["head_ohm"]
    hand = 4 * unit / 1000
    print(f"{kit_name}: A {figures['ra_kohm']:.2f} kOhm, B {figures['rb_kohm']:.2f} kOhm, hand {hand:.2f} kOhm")

    # Four units in parallel would read a sixteenth
    for value in (figures["ra_kohm"], figures["rb_kohm"]):
        assert abs(value / hand - 1) <= 0.05
