# Block cost script

import importlib.util
import re
from pathlib import Path

import pytest

from giaprimlib import DesignError

SPEC = importlib.util.spec_from_file_location("block_cost", Path(__file__).resolve().parents[1] / "scripts" / "block_cost.py")
block_cost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(block_cost)

NETLIST = """* extracted
.subckt ota1 INP INN OUTP OUTN VCM IBIAS VDD VSS
X0 XA INP T VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X1 XB INN T VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X3 OUTP XA VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1
X4 ZA OUTP VSS sky130_fd_pr__res_xhigh_po_0p35 l=6.8
X5 XA ZA sky130_fd_pr__cap_mim_m3_1 w=7 l=7
C0 XA VSS 1f
R0 XA XA_1 2.0
.ends
"""

# Lines as Magic extracts them from the SG13G2 OTA1
SG13G2_NETLIST = """* ota1, extracted by Magic
.subckt ota1 INP INN OUTP OUTN VCM IBIAS VDD VSS
X0 VDD nc nc VDD sg13_lv_pmos ad=85.49999f pd=0.83u as=85.49999f ps=0.83u w=0.45u l=4u pre_layout=0
X1 IBIAS IBIAS VSS VSS sg13_lv_nmos ad=66.49999f pd=0.73u as=66.49999f ps=0.73u w=0.35u l=4u pre_layout=0
X2 VSS VSS cap_cmim l=9.75u w=1.14u
X3 t INN xb VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X9 xb zb cap_cmim l=9.75u w=9.75u
X13 net_44_57_51_33 net_46_57_35_555 VSS rhigh l=15.345u w=0.5u
X15 VSS VSS VSS rhigh l=15.345u w=0.5u
X24 OUTP xa VDD VDD sg13_lv_pmos ad=1.045p pd=5.88u as=1.87p ps=11.68u w=5.5u l=0.5u pre_layout=0
X25 t VSS t VSS sg13_lv_nmos ad=0.76p pd=4.38u as=5.1008p ps=65.67u w=4u l=4u pre_layout=0
Rfloat0 net_39_57_35_985 0 1e15
Cw0 IBIAS INN 1.37043e-15
Cw14 INN INP 8.5479e-15
.ends
"""

OUTPUT = """points               = 4.316000e+03
Total analysis time (seconds) = 2.43
"""

OTA = {"ibias_a": 1e-6, "load": {"unit_f": 200e-15, "feedback_units": 17, "parked_units": 31}}
VDD = 1.2
R1 = 250e3


def test_count_of_every_finger_and_dummy():
    print("counting a netlist of four MOS devices, one of them a dummy, a resistor and a capacitor")
    # Parasitic C and R elements are not devices of the kit and do not count
    assert block_cost.count(NETLIST) == (4, 6)


def test_count_of_sg13g2_devices():
    print("counting SG13G2 lines of three nmos, two pmos, two rhigh and two cap_cmim, with parasitics")
    assert block_cost.count(SG13G2_NETLIST) == (5, 9)


@pytest.mark.parametrize("kept, dropped, expected", [
    ("sg13_lv_nmos", "sg13_lv_pmos", (3, 7)),
    ("sg13_lv_pmos", "sg13_lv_nmos", (2, 6)),
])
def test_count_of_one_sg13g2_polarity(kept, dropped, expected):
    print(f"counting the SG13G2 lines with {kept} as the only MOS device")
    text = "\n".join(line for line in SG13G2_NETLIST.splitlines() if dropped not in line)
    assert block_cost.count(text) == expected


@pytest.mark.parametrize("netlist", [NETLIST, SG13G2_NETLIST])
def test_count_refuses_a_netlist_without_mos(netlist):
    print("counting a netlist with no MOS device")
    text = "\n".join(line for line in netlist.splitlines() if "fet" not in line and "_lv_" not in line)
    with pytest.raises(DesignError, match="no MOS device"):
        block_cost.count(text)


def elements(text):
    """Element lines of a deck by name, between its title and its control block."""
    lines = text.splitlines()
    found = {}
    for line in lines[1:lines.index(".control")]:
        if line and not line.startswith((".", "*")):
            words = line.split()
            found[words[0]] = words[1:]
    return found


def node_voltages(found, level):
    """DC node voltages with every pulse source at one of its two levels."""
    voltages = {"0": 0.0}
    sources = {name: words for name, words in found.items() if name[0] in "VE"}
    while sources:
        for name, words in list(sources.items()):
            plus, minus = words[0], words[1]
            if minus not in voltages:
                continue
            if name[0] == "V":
                pulse = re.match(r"pulse\((\S+) (\S+)", " ".join(words[2:]))
                value = float(pulse.group(level + 1)) if pulse else float(words[2])
                voltages[plus] = voltages[minus] + value
            else:
                control_plus, control_minus, gain = words[2], words[3], float(words[4])
                if control_plus not in voltages or control_minus not in voltages:
                    continue
                voltages[plus] = voltages[minus] + gain * (voltages[control_plus] - voltages[control_minus])
            del sources[name]
    return voltages


def capacitance(found, first, second):
    return sum(float(words[2]) for name, words in found.items()
               if name[0] == "C" and {words[0], words[1]} == {first, second})


def written_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return block_cost.deck("sg13g2", "ota1", tmp_path / "ota1.spice", OTA, VDD, R1)


def test_deck_drives_the_inputs_with_opposite_signs(tmp_path, monkeypatch):
    print("tracing each OTA input back through R1 to its source and comparing the two about VCM")
    found = elements(written_deck(tmp_path, monkeypatch))
    pins = dict(zip(["inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss"], found["Xdut"][:8]))
    assert found["Xdut"][8] == "ota1"
    sources = {}
    for pin in ("inp", "inn"):
        resistors = [words for name, words in found.items() if name[0] == "R" and pins[pin] in words[:2]]
        assert len(resistors) == 1, f"{pin} is reached by {len(resistors)} resistors"
        words = resistors[0]
        assert float(words[2]) == R1
        sources[pin] = words[1] if words[0] == pins[pin] else words[0]
    for level in (0, 1):
        voltages = node_voltages(found, level)
        common = voltages[pins["vcm"]]
        positive = voltages[sources["inp"]] - common
        negative = voltages[sources["inn"]] - common
        print(f"  pulse level {level}: {positive:+.3f} V on INP and {negative:+.3f} V on INN about "
              f"VCM = {common:.3f} V")
        assert common == pytest.approx(VDD / 2)
        assert voltages[pins["vdd"]] == pytest.approx(VDD) and pins["vss"] == "0"
        assert abs(positive) == pytest.approx(0.1)
        assert negative == pytest.approx(-positive)


def test_deck_puts_the_feedback_units_in_c1_and_parks_the_rest(tmp_path, monkeypatch):
    unit = OTA["load"]["unit_f"]
    feedback, parked = OTA["load"]["feedback_units"] * unit, OTA["load"]["parked_units"] * unit
    print(f"expecting C1 = {feedback * 1e12:.2f} pF from each input to the opposite output and "
          f"{parked * 1e12:.2f} pF from each output to VCM")
    text = written_deck(tmp_path, monkeypatch)
    found = elements(text)
    inp, inn, outp, outn, vcm = found["Xdut"][:5]
    assert capacitance(found, inp, outn) == pytest.approx(feedback)
    assert capacitance(found, inn, outp) == pytest.approx(feedback)
    assert capacitance(found, outp, vcm) == pytest.approx(parked)
    assert capacitance(found, outn, vcm) == pytest.approx(parked)
    assert capacitance(found, inp, outp) == capacitance(found, inn, outn) == 0
    total = sum(float(words[2]) for name, words in found.items() if name[0] == "C")
    assert total == pytest.approx(2 * feedback + 2 * parked)

    # Check the bias, the netlist and the run that timing() reads
    assert float(found["Ib"][2]) == OTA["ibias_a"]
    assert f".include {tmp_path / 'ota1.spice'}" in text
    assert f"tran 1n {block_cost.PERIODS * block_cost.PERIOD}" in text and "print points" in text


def test_timing_of_a_run():
    print("reading the points and analysis time of a run")
    assert block_cost.timing(OUTPUT) == (4316.0, 2.43)


def test_cost_a_point_against_a_hand_division():
    points, seconds = block_cost.timing(OUTPUT)
    print("comparing the cost a point with 2.43 s / 4316 points = 0.563 ms, and 4316 / 256 = 16.9 points a period")
    line = block_cost.summary("sg13g2", "ota1", 30, 74, points, seconds)
    print(f"  {line}")
    assert re.search(r", (\S+) ms a point$", line).group(1) == "0.563"
    assert "(16.9 a period)" in line
    assert "30 transistors of 74 devices, 4316 points" in line


@pytest.mark.parametrize("output, message", [
    ("Total analysis time (seconds) = 2.43\n", "no point count"),
    ("points = 4316\n", "no point count or analysis time"),
    ("points = many\nTotal analysis time (seconds) = 2.43\n", "many points"),
    ("points = 0\nTotal analysis time (seconds) = 2.43\n", "0 points"),
    ("points = 4316\nTotal analysis time (seconds) = 0\n", "in 0 s"),
])
def test_timing_refuses(output, message):
    print(f"reading a run that cannot be timed: {message}")
    with pytest.raises(DesignError, match=message):
        block_cost.timing(output)


def test_timing_just_inside_its_bounds():
    print("reading one point in a millisecond")
    assert block_cost.timing("points = 1\nTotal analysis time (seconds) = 0.001\n") == (1.0, 0.001)
