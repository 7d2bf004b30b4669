# The kit's KLayout LVS step and the CDL view

import os
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from giaprimlib import DesignError
from giaprimlib.cells import catalogue, signed_off
from giaprimlib.kits import load_kit
from giaprimlib.verify import klayout_lvs
from giaprimlib.layout.export import write_gds
from giaprimlib.netlist.render import render

ROOT = Path(__file__).resolve().parents[1]
KIT = load_kit("sg13g2")
DECKS = ROOT / "tests" / "cases"


def cdl_lines(name):
    _, circuit = catalogue(KIT)[name]
    return [line.rstrip() for line in render(name, KIT, circuit(KIT), cdl=True).splitlines()]


def test_cdl_view_of_diffpair_m_ring():
    print("rendering the CDL view of diffpair_m_ring")
    assert cdl_lines("diffpair_m_ring") == [
        "* diffpair_m_ring (sg13g2)",
        ".subckt diffpair_m_ring D1 D2 G1 G2 S B",
        "MD_0 S B S B sg13_lv_nmos W=2u L=1u",
        "MA_1 S G1 D1 B sg13_lv_nmos W=2u L=1u",
        "MA_2 D1 G1 S B sg13_lv_nmos W=2u L=1u",
        "MB_3 S G2 D2 B sg13_lv_nmos W=2u L=1u",
        "MB_4 D2 G2 S B sg13_lv_nmos W=2u L=1u",
        "MB_5 S G2 D2 B sg13_lv_nmos W=2u L=1u",
        "MB_6 D2 G2 S B sg13_lv_nmos W=2u L=1u",
        "MA_7 S G1 D1 B sg13_lv_nmos W=2u L=1u",
        "MA_8 D1 G1 S B sg13_lv_nmos W=2u L=1u",
        "MD_9 S B S B sg13_lv_nmos W=2u L=1u",
        ".ends diffpair_m_ring"]


def test_cdl_view_of_caparray_s():
    print("rendering the CDL view of caparray_s; its shorted dummies are left out")
    lines = cdl_lines("caparray_s")
    assert lines[:2] == ["* caparray_s (sg13g2)", ".subckt caparray_s TOP_A TOP_B BOT_A BOT_B B"]
    devices = [line.split() for line in lines if line.startswith(("C", "X", "M", "R"))]
    assert sorted(device[1:3] for device in devices) == [["TOP_A", "BOT_A"]] * 4 + [["TOP_B", "BOT_B"]] * 4
    assert all(device[0].startswith("C") and device[3:] == ["cap_cmim", "W=11.45u", "L=11.45u"] for device in devices)
    assert lines[-1] == ".ends caparray_s"


def test_cdl_view_refuses_a_kit_without_one_and_an_unknown_model():
    print("asking for a CDL view on sky130, and of a device whose model the view does not know")
    sky130 = load_kit("sky130")
    _, circuit = catalogue(sky130)["diffpair_s"]
    with pytest.raises(DesignError, match="sky130 has no CDL view"):
        render("diffpair_s", sky130, circuit(sky130), cdl=True)
    with pytest.raises(DesignError, match="device XQ_1 has no model"):
        render("odd", KIT, {"ports": ("A", "B"), "model": "npn13G2", "devices": [("XQ_1", "A", "B")]}, cdl=True)


def built(tmp_path, name, view=True):
    """A build folder holding one cell's GDS and, unless view is false, its CDL view."""
    layout, circuit = catalogue(KIT)[name]
    (tmp_path / "gds").mkdir()
    (tmp_path / "netlist").mkdir()
    path = tmp_path / "gds" / f"{name}.gds"
    write_gds(layout(KIT), KIT, path, cellname=name)
    if view:
        (tmp_path / "netlist" / f"{name}.cdl").write_text(render(name, KIT, circuit(KIT), cdl=True))
    return path


def cut_middle_gate(path):
    """Remove the poly of the gate nearest the middle of the row."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    poly_index = layout.find_layer(*KIT.layer(KIT.check_layers["poly"]))
    diff_index = layout.find_layer(*KIT.layer(KIT.check_layers["diff"]))
    poly = kdb.Region(cell.shapes(poly_index)).merged()
    gates = sorted((poly & kdb.Region(cell.shapes(diff_index))).each(), key=lambda gate: gate.bbox().center().x)
    middle = gates[len(gates) // 2]
    cell.shapes(poly_index).clear()
    cell.shapes(poly_index).insert(poly - poly.interacting(kdb.Region(middle)))
    layout.write(str(path))


def stand_ins(tmp_path, names):
    """A build folder of placeholder GDS files and views, for decks that never read them."""
    for folder in ("gds", "netlist"):
        (tmp_path / folder).mkdir(exist_ok=True)
    for name in names:
        (tmp_path / "gds" / f"{name}.gds").write_text("stand-in\n")
        (tmp_path / "netlist" / f"{name}.cdl").write_text("stand-in\n")


@pytest.fixture
def one_cell(monkeypatch):
    """Narrow the kit's signed-off cells to diffpair_s_ring, so one run of the real deck is enough."""
    monkeypatch.setattr(klayout_lvs, "signed_off", lambda kit: ["diffpair_s_ring"])


def step(tmp_path, capsys, *extra):
    code = klayout_lvs.main(["sg13g2", str(tmp_path), *extra])
    out = capsys.readouterr().out
    print(out)
    return code, out


def test_a_built_cell_matches(tmp_path, capsys, one_cell):
    print("running the kit's deck on a built diffpair_s_ring")
    built(tmp_path, "diffpair_s_ring")
    code, out = step(tmp_path, capsys)
    assert code == 0 and "diffpair_s_ring: match" in out and "1 of 1 cells match" in out


def test_a_cut_gate_fails_with_the_cell_name(tmp_path, capsys, one_cell):
    print("running the kit's deck on diffpair_s_ring with its middle gate cut")
    cut_middle_gate(built(tmp_path, "diffpair_s_ring"))
    code, out = step(tmp_path, capsys)
    assert code == 1 and "diffpair_s_ring: MISMATCH" in out and "0 of 1 cells match" in out


def test_a_missing_view_fails(tmp_path, capsys, one_cell):
    print("running the step on a GDS without its CDL view")
    built(tmp_path, "diffpair_s_ring", view=False)
    code, out = step(tmp_path, capsys)
    assert code == 1 and "diffpair_s_ring: no CDL view" in out


def test_an_unreadable_summary_fails(tmp_path, capsys, one_cell):
    print("running the step with a deck whose summary cannot be read")
    built(tmp_path, "diffpair_s_ring")
    code, out = step(tmp_path, capsys, "--deck", str(DECKS / "klayout_lvs_garbled_deck.py"))
    assert code == 1 and "diffpair_s_ring: the deck's summary cannot be read" in out


def test_a_missing_deck_or_klayout_module_fails(tmp_path, capsys, one_cell):
    print("running the step with no deck, and with a Python that lacks the klayout module")
    built(tmp_path, "diffpair_s_ring")
    code, out = step(tmp_path, capsys, "--deck", str(tmp_path / "absent.py"))
    assert code == 1 and "is missing" in out
    bare = tmp_path / "bare-python"
    bare.write_text("#!/bin/sh\nexit 1\n")
    bare.chmod(0o755)
    code, out = step(tmp_path, capsys, "--python", str(bare))
    assert code == 1 and "has no klayout module" in out


def test_a_pass_summary_with_a_failing_exit_fails(tmp_path, capsys, one_cell):
    print("running the step with a deck that prints a PASS summary and exits 1")
    stand_ins(tmp_path, ["diffpair_s_ring"])
    code, out = step(tmp_path, capsys, "--deck", str(DECKS / "klayout_lvs_pass_then_exit_deck.py"))
    assert code == 1 and "diffpair_s_ring: the deck failed with exit 1" in out and "0 of 1 cells match" in out


def test_every_signed_off_cell_passes_a_stand_in_deck(tmp_path, capsys):
    names = signed_off(KIT)
    print(f"running a passing stand-in deck on all {len(names)} signed-off cells and guardring_s")
    stand_ins(tmp_path, [*names, "guardring_s"])
    code, out = step(tmp_path, capsys, "--deck", str(DECKS / "klayout_lvs_pass_deck.py"))
    assert code == 0 and f"{len(names)} of {len(names)} cells match" in out
    assert "guardring_s: not compared" in out


def test_a_missing_signed_off_cell_fails(tmp_path, capsys):
    names = signed_off(KIT)
    print("running a passing stand-in deck on every signed-off cell but ota1")
    assert "ota1" in names
    stand_ins(tmp_path, [name for name in names if name != "ota1"])
    code, out = step(tmp_path, capsys, "--deck", str(DECKS / "klayout_lvs_pass_deck.py"))
    assert code == 1 and "ota1: no GDS at" in out
    assert f"{len(names) - 1} of {len(names)} cells match" in out


def test_a_lone_ring_only_fails(tmp_path, capsys):
    print("running the step on a folder that holds guardring_s only")
    stand_ins(tmp_path, ["guardring_s"])
    code, out = step(tmp_path, capsys, "--deck", str(DECKS / "klayout_lvs_pass_deck.py"))
    assert code == 1 and "holds no signed-off cell, only guardring_s" in out


def test_an_empty_folder_fails(tmp_path, capsys):
    print("running the step on an empty gds folder")
    stand_ins(tmp_path, [])
    code, out = step(tmp_path, capsys, "--deck", str(DECKS / "klayout_lvs_pass_deck.py"))
    assert code == 1 and "holds no GDS" in out


def test_kits_without_the_deck(tmp_path, capsys):
    print("asking for the step on sky130 and on nokit")
    for kit, message in (("sky130", "sg13g2 only, not on sky130"), ("nokit", "unknown kit 'nokit'")):
        assert klayout_lvs.main([kit, str(tmp_path)]) == 2
        assert message in capsys.readouterr().out


@pytest.mark.parametrize("text, matched", [
    ("| Status           | PASS    |\n| Outcome          | Comparison mode: PASS (netlists match).    |", True),
    ("| Status           | FAIL    |\n| Outcome          | Comparison mode: FAIL (netlists do not match).  |", False),
])
def test_summary_reader(text, matched):
    print(f"reading a summary that says {'match' if matched else 'mismatch'}")
    assert klayout_lvs.verdict(text)[0] is matched


@pytest.mark.parametrize("text", [
    "",
    "| Status | PASS |",
    "| Status | PASS |\n| Outcome | Comparison mode: PASS (netlists match). |\n| Status | FAIL |",
    "| Status | PASS |\n| Outcome | Extraction only. |",
    "| Status | MAYBE |\n| Outcome | Comparison mode: PASS (netlists match). |",
])
def test_summary_reader_refuses_garbled_text(text):
    print(f"reading a garbled summary {text[:30]!r}")
    with pytest.raises(DesignError, match="summary cannot be read"):
        klayout_lvs.verdict(text)
