# Trim-group ratio post script and its bench on stand-in capacitors

import math
import re
import subprocess
from pathlib import Path

import pytest

from giaprimlib import DesignError
from giaprimlib.measure import caparray

ROOT = Path(__file__).resolve().parents[1]
GROUPS = [("C0", 22), ("C1", 1), ("C2", 2), ("C4", 4), ("C8", 8), ("C16", 16)]
UNIT = 75.0


def printed(values):
    return "\n".join(f"cap_{name.lower()}_ff = {value}" for name, value in values.items()) + "\n"


def errors(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


@pytest.mark.parametrize("worst, other", [("c16", "c2"), ("c2", "c16")])
def test_worst_group_in_either_order(worst, other):
    print(f"putting the worst group at {worst} and a smaller error at {other}")
    values = {name: units * UNIT for name, units in GROUPS}
    values[worst.upper()] *= 1.006
    values[other.upper()] *= 0.997
    figures = errors(caparray.figures(printed(values), GROUPS))
    print(figures)
    assert figures["ratio_error_pct"] == pytest.approx(0.6, rel=1e-3)
    assert figures[f"ratio_error_{worst}_pct"] == pytest.approx(0.6, rel=1e-3)
    assert figures[f"ratio_error_{other}_pct"] == pytest.approx(-0.3, rel=1e-3)


@pytest.mark.parametrize("scale, expected", [(1.0049, 0.49), (1.0051, 0.51), (0.9949, 0.51)])
def test_figures_just_inside_and_past_the_row(scale, expected):
    print(f"scaling C8 by {scale}, expecting a worst error of {expected}%")
    values = {name: units * UNIT for name, units in GROUPS}
    values["C8"] *= scale
    assert errors(caparray.figures(printed(values), GROUPS))["ratio_error_pct"] == pytest.approx(expected, rel=1e-3)


def test_a_drifting_reference_moves_every_group():
    print("reading the groups against a one-unit group that reads 1% high")
    values = {name: units * UNIT for name, units in GROUPS}
    values["C1"] *= 1.01
    figures = errors(caparray.figures(printed(values), GROUPS))
    assert all(figures[f"ratio_error_{name}_pct"] == pytest.approx(100 * (1 / 1.01 - 1), rel=1e-6)
               for name in ("c0", "c2", "c4", "c8", "c16"))


@pytest.mark.parametrize("text, message", [
    ("cap_c0_ff = 1650\n", "printed cap_c1_ff 0 times"),
    (printed({name: units * UNIT for name, units in GROUPS}).replace("cap_c4_ff = 300.0", "cap_c4_ff = lots"),
     "cap_c4_ff = lots, which is not a number"),
    (printed({name: units * UNIT for name, units in GROUPS}).replace("cap_c8_ff = 600.0", "cap_c8_ff = nan"),
     "cap_c8_ff = nan"),
    (printed({name: units * UNIT for name, units in GROUPS}) + "cap_c2_ff = 150\n", "printed cap_c2_ff 2 times"),
    (printed({name: (0.0 if name == "C1" else units * UNIT) for name, units in GROUPS}), "one-unit group C1 reads 0"),
])
def test_missing_or_garbled_output_fails(text, message):
    print(f"reading a bench output that should fail with '{message}'")
    with pytest.raises(DesignError, match=re.escape(message)):
        caparray.figures(text, GROUPS)


def test_command_fails_plainly(tmp_path, capsys):
    print("running the post script on a missing log, a garbled one and the kit nokit")
    assert caparray.main(["sky130", "--log", str(tmp_path / "run.log")]) == 1
    assert "is missing" in capsys.readouterr().err
    (tmp_path / "run.log").write_text("Error: no such subcircuit\n")
    assert caparray.main(["sky130", "--log", str(tmp_path / "run.log")]) == 1
    assert "printed cap_c0_ff 0 times" in capsys.readouterr().err
    assert caparray.main(["nokit", "--log", str(tmp_path / "run.log")]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# Ideal capacitors for each group, and a parasitic to ground on each switch-side net and the common plate
STAND_IN = """
.subckt caparray_m top b0 b1 b2 b4 b8 b16 b
C0 top b0 {c0}f
C1 top b1 {c1}f
C2 top b2 {c2}f
C4 top b4 {c4}f
C8 top b8 {c8}f
C16 top b16 {c16}f
Cptop top b 17f
Cp0 b0 b 70f
Cp1 b1 b 11f
Cp2 b2 b 19f
Cp4 b4 b 26f
Cp8 b8 b 52f
Cp16 b16 b 60f
.ends caparray_m
"""


@pytest.mark.ngspice
@pytest.mark.parametrize("worst", ["C16", "C2"])
def test_bench_on_stand_in_capacitors(tmp_path, worst):
    print(f"running caparray_groups on ideal capacitors with {worst} 0.4% high")
    values = {name.lower(): units * UNIT for name, units in GROUPS}
    values[worst.lower()] *= 1.004
    lines = (ROOT / "benches" / "caparray_groups.sp").read_text().splitlines()
    text = "\n".join([lines[0], ".param vdd=1.8", STAND_IN.format(**values), *lines[1:]]) + "\n"
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    (tmp_path / "run.log").write_text(result.stdout)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    print(figures)

    # The deck reads each group and parasitic, and the post script the worst
    for name, units in GROUPS:
        assert figures[f"cap_{name.lower()}_ff"] == pytest.approx(values[name.lower()], rel=1e-4)
    for name, farads in (("top", 17), ("c0", 70), ("c1", 11), ("c2", 19), ("c4", 26), ("c8", 52), ("c16", 60)):
        assert figures[f"parasitic_{name}_ff"] == pytest.approx(farads, rel=1e-3)
    post = errors(caparray.figures(result.stdout, GROUPS))
    assert post["ratio_error_pct"] == pytest.approx(0.4, rel=1e-2)
    assert math.isclose(post[f"ratio_error_{worst.lower()}_pct"], post["ratio_error_pct"], rel_tol=1e-9)
