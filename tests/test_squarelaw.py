# Square-law estimate and the diff pair's drain-current bench

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from giaprimlib import DesignError
from giaprimlib.sizing import kitdata, squarelaw

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = 0.25
PAIR = {"w_um": 8.0, "l_um": 1.0}


def synthetic(corners):
    """A table whose devices follow the square law exactly, {corner: (threshold, kprime)}."""
    sweeps = []
    for corner, (threshold, kprime) in corners.items():
        volts = [round(0.02 * step, 2) for step in range(61)]
        currents = [kprime / 2 * 10 * max(volt - threshold, 0) ** 2 for volt in volts]
        sweeps.append({"device": "nmos", "corner": corner, "l_um": 1.0, "vgs_v": volts, "id_a": currents})
    return {"kit": "synthetic", "mos": {"w_um": 10.0, "vds_v": 0.6, "sweeps": sweeps}}


def test_fit_returns_the_square_law_parameters():
    print("fitting a table drawn from a known square law")
    table = synthetic({"tt": (0.4, 3e-4)})
    threshold, kprime = squarelaw.parameters(table, "nmos", "tt", 1.0, 0.7)
    assert threshold == pytest.approx(0.4, abs=1e-6)
    assert kprime == pytest.approx(3e-4, rel=1e-6)
    assert squarelaw.drain_current(table, "nmos", "tt", 8.0, 1.0, 0.7) == pytest.approx(1.5e-4 * 8 * 0.09, rel=1e-6)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_range_takes_least_and_greatest_in_either_order(order):
    print(f"bounding two corners given as {order}")
    parameters = {"slow": (0.5, 2e-4), "fast": (0.3, 4e-4)}
    table = synthetic({name: parameters[name] for name in order})
    biases = {name: 0.71 for name in order}
    low, high = squarelaw.current_range(table, "nmos", biases, 8.0, 1.0, TOLERANCE)

    # 35.28 uA less 25% and 268.96 uA plus 25%, rounded outwards
    assert (low, high) == (26, 337)


@pytest.mark.parametrize("vgs, message", [(0.03, "outside the table"), (1.19, "outside the table"),
                                          (0.2, "does not rise")])
def test_fit_refuses_points_it_cannot_use(vgs, message):
    print(f"fitting at {vgs} V")
    with pytest.raises(DesignError, match=message):
        squarelaw.parameters(synthetic({"tt": (0.4, 3e-4)}), "nmos", "tt", 1.0, vgs)


def test_missing_sweep_and_empty_corners_fail():
    print("asking for a sweep that the table lacks, and for no corner")
    table = synthetic({"tt": (0.4, 3e-4)})
    with pytest.raises(DesignError, match="no nmos sweep at ss"):
        squarelaw.parameters(table, "nmos", "ss", 1.0, 0.7)
    with pytest.raises(DesignError, match="no corner"):
        squarelaw.current_range(table, "nmos", {}, 8.0, 1.0, TOLERANCE)


def corners(kit):
    config = tomllib.loads((ROOT / "signoff" / f"primitives_{kit}.toml").read_text())
    return config, {corner["name"]: corner["vdd"] for corner in config["corner"]}


def row(config, name):
    return next(spec for spec in config["spec"] if spec["name"] == name)


@pytest.mark.parametrize("kit", kitdata.KITS)
def test_current_row_follows_the_estimate(kit):
    print(f"recomputing the drain-current row of {kit} from the kit table")
    config, supplies = corners(kit)
    biases = {name: vdd / 2 for name, vdd in supplies.items()}
    low, high = squarelaw.current_range(kitdata.load(kit), "nmos", biases, PAIR["w_um"], PAIR["l_um"], TOLERANCE)
    current = row(config, "diffpair_m_current")
    assert (current["min"], current["max"]) == (low, high)


def figures(text, corner):
    """The figures that signoff sim printed for one corner."""
    for line in text.splitlines():
        if line.startswith(f"diffpair_id {corner}:"):
            pairs = [item.strip().split("=") for item in line.split(":", 1)[1].split(",")]
            if any(len(pair) != 2 or not re.fullmatch(r"-?[0-9.]+(e-?[0-9]+)?", pair[1]) for pair in pairs):
                raise ValueError(f"garbled figures: {line}")
            return {name: float(value) for name, value in pairs}
    raise ValueError(f"no figures for corner {corner}")


@pytest.mark.parametrize("text, message", [
    ("diffpair_id tt: id_ua=nan", "garbled figures"),
    ("diffpair_id tt: id_ua", "garbled figures"),
    ("diffpair_id tt: id_ua=1, id_split1_ua", "garbled figures"),
    ("diffpair_id ss: id_ua=1", "no figures for corner tt"),
])
def test_figure_parser_refuses_garbled_or_missing_lines(text, message):
    print(f"parsing {text!r}, expecting '{message}'")
    with pytest.raises(ValueError, match=message):
        figures(text, "tt")


@pytest.mark.ngspice
@pytest.mark.parametrize("kit", kitdata.KITS)
def test_bench_against_square_law_at_tt(kit):
    print(f"running the extracted {kit} diffpair_m bench at tt and comparing with the square law")
    _, supplies = corners(kit)
    result = subprocess.run(["signoff", "sim", f"signoff/primitives_{kit}.toml", "diffpair_id", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    measured = figures(result.stdout, "tt")
    table = kitdata.load(kit)
    half = supplies["tt"] / 2
    high = squarelaw.drain_current(table, "nmos", "tt", PAIR["w_um"], PAIR["l_um"], half) * 1e6
    low = squarelaw.drain_current(table, "nmos", "tt", PAIR["w_um"], PAIR["l_um"], half - 0.1) * 1e6
    print(f"{kit}: bench {measured['id_ua']:.1f}, {measured['id_split1_ua']:.1f}, {measured['id_split2_ua']:.1f} uA; "
          f"square law {high:.1f}, {high:.1f}, {low:.1f} uA")

    # The second gate is 100 mV lower, so swapped halves would exchange the split currents
    for value, estimate in ((measured["id_ua"], high), (measured["id_split1_ua"], high),
                            (measured["id_split2_ua"], low)):
        assert abs(value / estimate - 1) <= TOLERANCE
