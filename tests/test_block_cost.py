# Block cost script

import importlib.util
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

OUTPUT = """points               = 4.316000e+03
Total analysis time (seconds) = 2.43
"""


def test_count_of_every_finger_and_dummy():
    print("counting a netlist of four MOS devices, one of them a dummy, a resistor and a capacitor")
    # Parasitic C and R elements are not devices of the kit and do not count
    assert block_cost.count(NETLIST) == (4, 6)


def test_count_refuses_a_netlist_without_mos():
    print("counting a netlist with no MOS device")
    with pytest.raises(DesignError, match="no MOS device"):
        block_cost.count("\n".join(line for line in NETLIST.splitlines() if "fet" not in line))


def test_timing_of_a_run():
    print("reading the points and analysis time of a run")
    assert block_cost.timing(OUTPUT) == (4316.0, 2.43)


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
