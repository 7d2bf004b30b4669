# Common-centroid mirror on both kits

import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from giaprimlib import DesignError
from giaprimlib.cells import MIRROR_SIZES
from giaprimlib.kits import KITS, load_kit
from giaprimlib.netlist.render import render
from giaprimlib.primitives import mirror
from layouts import Nets, merged, written

ROOT = Path(__file__).resolve().parents[1]


def fingers_of(tmp_path, kit, name):
    """Each gate over diffusion of the written cell, left to right, as its centre (nm) and the labelled nets
    of its left side, its gate and its right side."""
    layout = written(tmp_path, kit, name)
    nets = Nets(layout, kit)
    names = kit.check_layers
    poly, diff = merged(layout, kit, names["poly"]), merged(layout, kit, names["diff"])
    gates = sorted((poly & diff.interacting(poly)).merged().each(), key=lambda gate: gate.bbox().center().x)
    found = []
    for gate in gates:
        box = gate.bbox()
        centre = box.center()
        left = nets.name(nets.active, kdb.Point(box.left - 10, centre.y))
        right = nets.name(nets.active, kdb.Point(box.right + 10, centre.y))
        found.append((centre.x, left, nets.name(nets.poly, centre), right))
    return found


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("size", sorted(MIRROR_SIZES))
def test_mirror_devices_dummies_and_centroid(tmp_path, kit_name, size):
    kit = load_kit(kit_name)
    values = MIRROR_SIZES[size]
    name = f"{size}_ring"
    print(f"reading fingers, dummies and centroids of {kit_name} {name} from its drawn nets")
    fingers = fingers_of(tmp_path, kit, name)
    assert len(fingers) == values["fingers"] * sum(values["ratio"]) + 2

    # Dummies have their gate on the body and the source on both sides, one at each end of the row
    dummies = [index for index, (_, _, gate, _) in enumerate(fingers) if gate == "B"]
    assert dummies == [0, len(fingers) - 1], fingers
    assert all(fingers[index][1] == fingers[index][3] == "S" for index in dummies), fingers

    # Each finger belongs to the device of the drain beside it
    drains = {"DR": values["ratio"][0]}
    drains.update({f"D{index}": term for index, term in enumerate(values["ratio"][1:], 1)})
    places = {}
    for centre, left, gate, right in fingers[1:-1]:
        assert gate == "G" and [left, right].count("S") == 1, (centre, left, gate, right)
        places.setdefault(right if left == "S" else left, []).append(centre)
    assert set(places) == set(drains), places
    for drain, term in drains.items():
        assert len(places[drain]) == term * values["fingers"], drain

    # Every device centres on the row to the manufacturing grid
    middle = (fingers[0][0] + fingers[-1][0]) / 2
    for drain, centres in places.items():
        offset = sum(centres) / len(centres) - middle
        print(f"  {drain}: {len(centres)} fingers, centroid {offset:+.1f} nm from the row's centre")
        assert abs(offset) < kit.mfg_grid, (drain, offset)


def test_mirror_m_schematic_against_written_numbers():
    kit = load_kit("sg13g2")
    print("rendering mirror_m_ring on sg13g2")
    text = render("mirror_m_ring", kit, mirror.schematic(kit, **MIRROR_SIZES["mirror_m"]))
    lines = text.splitlines()
    assert lines[1] == ".subckt mirror_m_ring DR D1 G S B"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 12
    assert devices[0][:5] == ["XD_0", "S", "B", "S", "B"] and devices[-1][:5] == ["XD_11", "S", "B", "S", "B"]
    assert [device[0] for device in devices if device[0].startswith("XR")] == ["XR_5", "XR_6"]
    assert sum(device[0].startswith("XO1") for device in devices) == 8
    assert all(device[2] == "G" for device in devices[1:-1])
    assert {device[1] for device in devices[1:-1]} | {device[3] for device in devices[1:-1]} == {"S", "DR", "D1"}
    assert all(device[5:] == ["sg13_lv_nmos", "W=2u", "L=1u"] for device in devices)


@pytest.mark.parametrize("ratio, fingers, message", [
    ((1, 2.5), 2, "positive whole numbers"),
    ((1, 0), 2, "positive whole numbers"),
    ((1,), 2, "a reference and at least one output"),
    ((1, 1), 2, "under the 4 that ratio 1:1 needs"),
    ((1, 4), 1, "under the 2 that ratio 1:4 needs"),
    ((1, 4), 3, "multiple of 2"),
    ((1, 4), "2", "whole number"),
])
def test_mirror_refuses_bad_ratios(ratio, fingers, message):
    print(f"asking for a mirror of ratio {ratio} with {fingers} fingers")
    with pytest.raises(DesignError, match=message):
        mirror.generate(load_kit("sky130"), ratio=ratio, fingers=fingers)


def test_mirror_refuses_nokit():
    print("asking for the kit nokit")
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def ratio_at_tt(kit, schematic):
    command = ["signoff", "sim", f"signoff/primitives_{kit}.toml", "mirror_ratio", "--corner", "tt"]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("mirror_ratio tt:"))
    figures = dict(item.strip().split("=") for item in line.split(":", 1)[1].split(","))
    return float(figures["ratio"])


@pytest.mark.ngspice
@pytest.mark.parametrize("kit", KITS)
def test_ratio_bench_against_schematic(kit):
    print(f"running mirror_ratio on the extracted and the schematic {kit} netlists at tt")
    extracted, drawn = ratio_at_tt(kit, False), ratio_at_tt(kit, True)
    print(f"{kit}: extracted {extracted:.4f}, schematic {drawn:.4f}")

    # An output and reference exchanged would read 0.25
    assert abs(extracted - drawn) <= 0.02 * drawn
    assert abs(drawn - 4) <= 0.04
