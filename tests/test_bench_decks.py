# Bench decks on stand-in cells with known values

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Ideal switches: each path closes when its phase is high
STAND_IN = """
.subckt switchquad_m A B X Y P N PB NB VB VP
S1 A X P 0 path_ax
S2 B Y P 0 path_by
S3 A Y N 0 path_ay
S4 B X N 0 path_bx
.model path_ax sw vt=0.5 vh=0 ron={ax} roff=1e12
.model path_by sw vt=0.5 vh=0 ron={by} roff=1e12
.model path_ay sw vt=0.5 vh=0 ron={ay} roff=1e12
.model path_bx sw vt=0.5 vh=0 ron={bx} roff=1e12
.ends switchquad_m
"""


def run_deck(tmp_path, deck, cell, vdd=1.2):
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    text = "\n".join([lines[0], f".param vdd={vdd}", cell, *lines[1:]]) + "\n"
    path = tmp_path / "deck.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


@pytest.mark.ngspice
@pytest.mark.parametrize("values, worst, spread", [
    ((1000, 1100, 2000, 2300), 2300, 300 / 2150),
    ((1100, 1000, 2300, 2000), 2300, 300 / 2150),
    ((2000, 2300, 1000, 1100), 2300, 300 / 2150),
    ((2300, 2000, 1100, 1000), 2300, 300 / 2150),
])
def test_switchquad_ron_takes_the_worst_in_either_order(tmp_path, values, worst, spread):
    ax, by, ay, bx = values
    print(f"running switchquad_ron on ideal switches of {values} Ohm")
    figures = run_deck(tmp_path, "switchquad_ron.sp", STAND_IN.format(ax=ax, by=by, ay=ay, bx=bx))
    print(figures)
    assert figures["ron_p_ax_ohm"] == pytest.approx(ax, rel=1e-3)
    assert figures["ron_p_by_ohm"] == pytest.approx(by, rel=1e-3)
    assert figures["ron_n_ay_ohm"] == pytest.approx(ay, rel=1e-3)
    assert figures["ron_n_bx_ohm"] == pytest.approx(bx, rel=1e-3)

    # The worst path and the larger spread lie in phase N in the first two cases and in phase P in the last two
    assert figures["ron_ohm"] == pytest.approx(worst, rel=1e-3)
    assert figures["path_diff_pct"] == pytest.approx(100 * spread, rel=1e-3)
