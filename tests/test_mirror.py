# Common-centroid mirror on both kits

import subprocess
from pathlib import Path

import pytest

from giaprimlib import DesignError
from giaprimlib.cells import MIRROR_SIZES
from giaprimlib.kits import KITS, load_kit
from giaprimlib.netlist.render import render
from giaprimlib.primitives import mirror
from layouts import merged, written

ROOT = Path(__file__).resolve().parents[1]


def gates_of(tmp_path, kit, name):
    """Centres (nm) of the gates over diffusion, left to right, in the written cell."""
    layout = written(tmp_path, kit, name)
    names = kit.check_layers
    poly, diff = merged(layout, kit, names["poly"]), merged(layout, kit, names["diff"])
    return sorted(gate.bbox().center().x for gate in (poly & diff.interacting(poly)).merged().each())


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("size", sorted(MIRROR_SIZES))
def test_mirror_devices_dummies_and_centroid(tmp_path, kit_name, size):
    kit = load_kit(kit_name)
    values = MIRROR_SIZES[size]
    name = f"{size}_ring"
    print(f"counting fingers and centroids of {kit_name} {name}")
    centres = gates_of(tmp_path, kit, name)
    gates, _ = mirror.finger_plan(values["ratio"], values["fingers"])
    assert len(centres) == len(gates) == values["fingers"] * sum(values["ratio"]) + 2
    assert gates[0] is None and gates[-1] is None and all(gate is not None for gate in gates[1:-1])

    # Each device's fingers must centre on the row within one finger pitch
    pitch = centres[1] - centres[0]
    middle = (centres[0] + centres[-1]) / 2
    labels = {gate[0] for gate in gates[1:-1]}
    assert len(labels) == len(values["ratio"])
    for label in labels:
        places = [centre for centre, gate in zip(centres, gates) if gate and gate[0] == label]
        assert abs(sum(places) / len(places) - middle) <= pitch, label
    counts = {label: sum(1 for gate in gates if gate and gate[0] == label) for label in labels}
    assert counts["R"] * values["ratio"][1] == counts["O1"] * values["ratio"][0]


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
