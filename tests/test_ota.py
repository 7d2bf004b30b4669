# OTA sizing and schematic

import json
import math
import re
from pathlib import Path

import pytest

from giaprimlib import DesignError, cells
from giaprimlib.blocks import ota as block
from giaprimlib.cells import RES_LENGTHS
from giaprimlib.kits import KITS, load_kit
from giaprimlib.sizing import description, ota
from giaprimlib.sizing.kitdata import load as load_table
from giaprimlib.sizing.passives import Passives

ROOT = Path(__file__).resolve().parents[1]


def sized(kit):
    path = ROOT / "build" / kit / "sizing.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make, which writes it, before the tests")
    return json.loads(path.read_text())["ota"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", ["ota1", "ota2"])
def test_output_stage_meets_its_formula(kit, name):
    amplifier = sized(kit)[name]
    entries = description.load()["kits"][kit][name]
    load = amplifier["load"]["c_load_f"]
    needed = 2 * math.pi * 1.73 * entries["unity_hz"] * load / entries["output"]["gm_over_id"]
    print(f"{kit} {name}: {amplifier['output_a'] * 1e6:.2f} uA a side against {needed * 1e6:.2f} uA for "
          f"{entries['unity_hz'] / 1e6:g} MHz into {load * 1e12:.2f} pF")
    assert amplifier["output_a"] >= needed
    assert ota.check_output(entries["unity_hz"], load, entries["output"]["gm_over_id"],
                            amplifier["output_a"]) == pytest.approx(needed)


@pytest.mark.parametrize("scale, passes", [(0.999, False), (1.001, True)])
def test_output_check_either_side_of_the_limit(scale, passes):
    # 2 pi 1.73 x 10 MHz x 1 pF at gm/Id 10 is 10.87 uA
    needed = 2 * math.pi * 1.73 * 10e6 * 1e-12 / 10
    print(f"checking {scale * needed * 1e6:.3f} uA against {needed * 1e6:.3f} uA")
    assert needed == pytest.approx(10.870e-6, rel=1e-3)
    if passes:
        ota.check_output(10e6, 1e-12, 10, scale * needed)
    else:
        with pytest.raises(DesignError, match="output current .* is under the 10.87 uA"):
            ota.check_output(10e6, 1e-12, 10, scale * needed)


def mirrored(amplifier, name):
    """Current (A) that a device in the bias row's mirror takes from the reference, by drawn width."""
    reference, device = amplifier["devices"]["MR"], amplifier["devices"][name]
    return amplifier["ibias_a"] * device["w_um"] * device["fingers"] / (reference["w_um"] * reference["fingers"])


def fresh(kit, name, load_f):
    entries = description.load()["kits"][kit][name]
    amplifier = ota.size(kit, load_table(kit), entries, {"c_load_f": load_f}, limit_um=ota.FINGER_LIMIT[kit],
                         least_um=ota.FINGER_LEAST[kit])
    return entries, amplifier


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", ["ota1", "ota2"])
def test_currents_and_miller_against_the_design_frequencies(kit, name):
    load = sized(kit)[name]["load"]["c_load_f"]
    entries, amplifier = fresh(kit, name, load)
    sink = amplifier["devices"]["MSA"]
    reference = amplifier["devices"]["MR"]

    # Output branch: gm2 = 2 pi 1.73 f_u C_L, drawn on the sink's width step of 0.01 um a finger
    needed = 2 * math.pi * 1.73 * entries["unity_hz"] * load / entries["output"]["gm_over_id"]
    step = entries["ibias_a"] * sink["fingers"] * 0.01 / (reference["w_um"] * reference["fingers"])
    output = mirrored(amplifier, "MSA")
    print(f"{kit} {name}: output {amplifier['output_a'] * 1e6:.3f} uA, mirrored {output * 1e6:.3f} uA, "
          f"needed {needed * 1e6:.3f} uA within {step * 1e9:.1f} nA")
    # Compare in uA and fF, because pytest.approx's default 1e-12 absolute tolerance hides a doubled 0.4 pF
    assert amplifier["output_a"] * 1e6 == pytest.approx(output * 1e6, rel=1e-9)
    assert needed <= output <= needed + step

    # Miller capacitor from gm1 at half the tail current
    tail = mirrored(amplifier, "MT")
    gm1 = entries["input"]["gm_over_id"] * tail / 2
    miller = gm1 / (2 * math.pi * entries["miller_hz"])
    print(f"{kit} {name}: Cc {amplifier['miller_f'] * 1e15:.2f} fF against {miller * 1e15:.2f} fF")
    assert amplifier["gm1_s"] * 1e6 == pytest.approx(gm1 * 1e6, rel=1e-9)
    assert amplifier["miller_f"] * 1e15 == pytest.approx(miller * 1e15, rel=1e-9)

    # Supply: the loads and the CMFB pair return both tails to VDD, beside the two output branches
    supply = tail + mirrored(amplifier, "MTC") + 2 * output
    print(f"{kit} {name}: supply {amplifier['supply_a'] * 1e6:.3f} uA against {supply * 1e6:.3f} uA")
    assert amplifier["supply_a"] * 1e6 == pytest.approx(supply * 1e6, rel=1e-9)


def test_sizing_against_hand_calculation():
    # sky130 ota1 into 2 pF: 2 pi 1.73 x 3.5 MHz x 2 pF / 12 is 6.341 uA a side, 18 x 0.5 uA / (2 pi 3.2 MHz)
    # is 447.6 fF, and the supply 1 + 1 + 2 x 6.341 uA is 14.68 uA
    _, amplifier = fresh("sky130", "ota1", 2e-12)
    print(f"sky130 ota1 into 2 pF: {amplifier['output_a'] * 1e6:.3f} uA a side, Cc "
          f"{amplifier['miller_f'] * 1e15:.1f} fF, supply {amplifier['supply_a'] * 1e6:.2f} uA")
    assert amplifier["output_a"] * 1e6 == pytest.approx(6.341, rel=3e-3)
    assert amplifier["miller_f"] * 1e15 == pytest.approx(447.6, rel=1e-3)
    assert amplifier["supply_a"] * 1e6 == pytest.approx(14.68, rel=3e-3)


def test_density_against_the_table():
    table = load_table("sky130")
    print("reading the current density of the sky130 nmos at L = 1 um from its sweep")
    low = ota.density(table, "nmos", 1.0, 20)
    high = ota.density(table, "nmos", 1.0, 8)

    # Lower gm/Id is stronger inversion, so more current per width, in either order of asking
    assert high > low > 0
    assert ota.density(table, "nmos", 1.0, 12) > ota.density(table, "nmos", 1.0, 15)
    with pytest.raises(DesignError, match="outside the nmos sweep"):
        ota.density(table, "nmos", 1.0, 60)
    with pytest.raises(DesignError, match="no nmos sweep at L = 3 um"):
        ota.density(table, "nmos", 3.0, 10)


@pytest.mark.parametrize("width, fingers", [(9.9, 1), (10.1, 2), (20.1, 4), (40.1, 8)])
def test_fingers_under_the_limit(width, fingers):
    print(f"splitting {width} um under a 10 um finger limit")
    assert ota.fingers_for(width, 10.0) == fingers


def devices(text):
    """MOS lines of a rendered OTA netlist as (subcircuit, model, W, L)."""
    found = []
    cell = None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            cell = line.split()[1]
        match = re.match(r"X\S+ .* (\S+(?:nfet|pfet)\S*|sg13_lv_[np]mos) W=([\d.]+)u? L=([\d.]+)u?", line)
        if match:
            found.append((cell, match.group(1), float(match.group(2)), float(match.group(3))))
    return found


def test_schematic_against_written_counts_and_sizes():
    kit = load_kit("sky130")
    amplifier = sized("sky130")["ota1"]
    print("rendering the sky130 ota1 schematic and counting its fingers")
    text = block.schematic(kit, "ota1", amplifier, RES_LENGTHS["sky130"])
    found = devices(text)

    # 28 transistors: the ABBA pair with its two dummies, the bias and load rows of six, and four pairs of one
    counts = {}
    for cell, _, _, _ in found:
        counts[cell] = counts.get(cell, 0) + 1
    assert counts == {"ota1_bias": 6, "ota1_sinks": 2, "ota1_pair": 10, "ota1_cmfb": 2, "ota1_loads": 6,
                      "ota1_stage2": 2}
    pair = {(model, w, l) for cell, model, w, l in found if cell == "ota1_pair"}
    assert pair == {("sky130_fd_pr__nfet_01v8", 4.0, 4.0)}
    loads = {(model, l) for cell, model, _, l in found if cell == "ota1_loads"}
    assert loads == {("sky130_fd_pr__pfet_01v8", 4.0)}
    assert text.rstrip().endswith(".ends ota1")
    assert ".subckt ota1 INP INN OUTP OUTN VCM IBIAS VDD VSS" in text

    # Each Miller capacitor of four units, a nulling resistor of one strip of its own length in series with
    # it, and the sense resistors of the modulator's unit
    assert len(re.findall(r"^XCA_\d+ XA ZA|^XCA_\d+ TOP_A BOT_A", text, re.M)) == 4
    assert re.search(r"^Xcomp XA XB ZA ZB VSS ota1_comp$", text, re.M)
    assert re.search(r"^Xres OUTP CM OUTN VSS ota1_res$", text, re.M)
    assert re.search(r"^Xzero ZA OUTP ZB OUTN VSS ota1_zero$", text, re.M)


def test_nulling_resistor_from_sheet_and_head():
    passives = Passives.load("sky130")
    amplifier = sized("sky130")["ota1"]
    entries = description.load()["kits"]["sky130"]["ota1"]
    # RZ = k / gm2, with gm2 the output gm/Id times the drawn output current
    gm2 = entries["output"]["gm_over_id"] * amplifier["output_a"]
    assert amplifier["zero_ohm"] == pytest.approx(entries["zero_over_gm2"] / gm2, rel=1e-9)
    # The drawn strip, rounded up to 0.05 um, holds RZ from sheet and heads within one grid step
    drawn = passives.sheet * amplifier["zero_length_um"] / passives.resistor_width + 2 * passives.head
    step = passives.sheet * 0.05 / passives.resistor_width
    print(f"RZ {amplifier['zero_ohm']:.0f} ohm wanted, {drawn:.0f} ohm drawn, step {step:.0f} ohm")
    assert 0 <= drawn - amplifier["zero_ohm"] <= step


def test_refusals():
    print("asking for nokit, and for an OTA whose sizing entries are missing")
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        load_kit("nokit")
    entries = dict(description.load()["kits"]["sky130"]["ota1"])
    del entries["miller_hz"]
    with pytest.raises(DesignError, match="OTA sizing entry miller_hz is missing"):
        ota.size("sky130", load_table("sky130"), entries, {"c_load_f": 1e-12})
    with pytest.raises(DesignError, match="sizing entry kits.sky130.ota2 is missing"):
        kit_entries = {key: value for key, value in description.load()["kits"]["sky130"].items() if key != "ota2"}
        ota.design("sky130", load_table("sky130"), Passives.load("sky130"), kit_entries, {"c1_f": 2.6e-12, "c2_f": 0.6e-12,
                                                                       "r2_units": 18, "t_series_units": 13,
                                                                       "r_unit_ohm": 1e5, "r_unit_length_um": 13.6},
                   {"unit": 0.03, "fixed_units": 22, "bits": 5})
    amplifier = dict(sized("sky130")["ota1"])
    amplifier["devices"] = {name: size for name, size in amplifier["devices"].items() if name != "MPA"}
    with pytest.raises(DesignError, match="the OTA sizing has no device MPA"):
        block.rows(amplifier)


def test_blocks_need_a_readable_sizing(tmp_path):
    print("reading the sizing of a checkout that has none, and of one whose sizing is cut short")
    kit = load_kit("sky130")
    with pytest.raises(DesignError, match="sizing.json is missing: run the sizing"):
        cells.sizing(kit, tmp_path)
    path = tmp_path / "build" / "sky130" / "sizing.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"ota": {')
    with pytest.raises(DesignError, match="is not valid JSON"):
        cells.sizing(kit, tmp_path)
