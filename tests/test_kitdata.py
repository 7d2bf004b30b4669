# Kit parameter tables

import json
import math
from pathlib import Path

import pytest

from giaprimlib import DesignError
from giaprimlib.sizing import kitdata
from giaprimlib.sizing.kitdata import SECTIONS, load
from giaprimlib.sizing.kitdata.measure import ngspice_version, parse, resistor, run, scalar

KITS = ("sky130", "sg13g2")
PASSIVES = ("typ", "rcmin", "rcmax")
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
GAMMA_LOW = 2 / 3
GAMMA_HIGH = 1.0


def numbers(value):
    if isinstance(value, dict):
        for item in value.values():
            yield from numbers(item)
    elif isinstance(value, list):
        for item in value:
            yield from numbers(item)
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        yield value


@pytest.mark.parametrize("kit", KITS)
def test_every_section(kit):
    print(f"loading the {kit} table and counting its entries")
    table = load(kit)
    for section in SECTIONS:
        assert section in table, section
    assert table["command"] == f"python -m giaprimlib.sizing.kitdata {kit}"
    assert table["ngspice"].startswith("ngspice-")
    assert "Generated" in table["generated"]
    assert set(table["corners"]) == {"tt", "ss_hot_rcmin", "ff_cold_rcmax"}
    for passive in PASSIVES:
        assert passive in table["passives"]
        assert table["resistor"][passive]["sheet_ohm_sq"] > 0
        assert table["capacitor"][passive]["area_ff_um2"] > 0
        assert len(table["resistor"][passive]["r_ratio"]) == len(table["resistor"]["temp_c"]) == 26
    sweeps = table["mos"]["sweeps"]
    assert len(sweeps) == 12
    for sweep in sweeps:
        assert len(sweep["vgs_v"]) == len(sweep["id_a"]) == len(sweep["gm_over_id"]) == 61
        assert sweep["vgs_v"][-1] == pytest.approx(table["vdd_v"])
    assert len(table["noise"]["rows"]) == 36
    assert all(math.isfinite(value) for value in numbers(table))

    # Keep the committed file small
    size = Path(kitdata.__file__).with_name(f"{kit}.json").stat().st_size
    print(f"{kit}.json holds {size} bytes")
    assert size < 100_000


def test_unknown_kit():
    print("asking for the table of nokit")
    with pytest.raises(DesignError, match="no kit table for 'nokit'"):
        load("nokit")


@pytest.mark.parametrize("text", ['{"kit": "sky130", "resistor": {', "[1, 2, 3]", '{"kit": NaN}', "\xff\xfe"])
def test_garbled_file(tmp_path, text):
    print(f"loading a garbled table that starts {text[:12]!r}")
    path = tmp_path / "sky130.json"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(DesignError, match="cannot be read|does not hold a JSON object") as caught:
        load("sky130", path)
    assert "Traceback" not in str(caught.value)


def test_missing_file(tmp_path):
    print("loading a table that is not there")
    with pytest.raises(DesignError, match="is missing, run python -m giaprimlib.sizing.kitdata sky130"):
        load("sky130", tmp_path / "sky130.json")


@pytest.mark.parametrize("section", ["resistor", "noise"])
def test_missing_section(tmp_path, section):
    print(f"loading a table without its {section} section")
    table = load("sg13g2")
    del table[section]
    path = tmp_path / "sg13g2.json"
    path.write_text(json.dumps(table))
    with pytest.raises(DesignError, match=f"has no {section} section"):
        load("sg13g2", path)


def test_wrong_kit_in_file(tmp_path):
    print("loading the sky130 table under the sg13g2 name")
    path = tmp_path / "sg13g2.json"
    path.write_text(json.dumps(load("sky130")))
    with pytest.raises(DesignError, match="belongs to kit 'sky130'"):
        load("sg13g2", path)


@pytest.mark.parametrize("kit", KITS)
def test_resistor_sum(kit):
    table = load(kit)["resistor"]
    width, length = table["w_um"], table["unit_l_um"]
    for passive in PASSIVES:
        row = table[passive]
        summed = row["sheet_ohm_sq"] * length / width + 2 * row["head_ohm"]
        print(f"{kit} {passive}: sheet x L/W + 2 x head = {summed:.0f} ohm, table {row['r_unit_ohm']:.0f} ohm")
        assert summed == pytest.approx(row["r_unit_ohm"], rel=0.01)


@pytest.mark.parametrize("kit", KITS)
def test_mim_sum(kit):
    table = load(kit)["capacitor"]
    assert table["sides_um"][1] == 20
    for passive in PASSIVES:
        row = table[passive]
        summed = row["area_ff_um2"] * 400 + row["perimeter_ff_um"] * 80
        print(f"{kit} {passive}: 20 x 20 um MIM from area and perimeter {summed:.2f} fF, table {row['c_ff'][1]:.2f} fF")
        assert summed == pytest.approx(row["c_ff"][1], rel=0.01)


@pytest.mark.parametrize("kit", KITS)
def test_temperature_and_corner_order(kit):
    table = load(kit)
    resistor_table = table["resistor"]
    temps = resistor_table["temp_c"]
    cold, hot = temps.index(-40), temps.index(85)
    print(f"{kit}: {resistor_table['tc_ppm_per_k']} ppm/K")
    assert resistor_table["tc_ppm_per_k"] < 0
    for passive in PASSIVES:
        ratio = resistor_table[passive]["r_ratio"]
        print(f"{kit} {passive}: R(-40)/R(27) {ratio[cold]}, R(85)/R(27) {ratio[hot]}")
        assert ratio[cold] / ratio[hot] > 1
        assert ratio[cold] > ratio[hot]
        assert ratio[hot] < ratio[cold]

    # Order the passive corners both ways
    low, high = resistor_table["rcmin"]["sheet_ohm_sq"], resistor_table["rcmax"]["sheet_ohm_sq"]
    print(f"{kit}: sheet resistance {low} (rcmin) and {high} (rcmax) ohm/sq")
    assert low < high
    assert high > low
    low, high = table["capacitor"]["rcmin"]["area_ff_um2"], table["capacitor"]["rcmax"]["area_ff_um2"]
    print(f"{kit}: MIM density {low} (rcmin) and {high} (rcmax) fF/um2")
    assert low < high
    assert high > low


@pytest.mark.parametrize("kit", KITS)
def test_noise_thermal_floor(kit):
    print(f"{kit}: 1 MHz noise against sqrt(4 k T gamma / gm), gamma {GAMMA_LOW:.3f} to {GAMMA_HIGH}")
    for row in load(kit)["noise"]["rows"]:
        # Remove the flicker noise, taken as 1/f from its 10 kHz value, because small devices still show it at 1 MHz
        floor_squared = row["nv_rthz_1meg"] ** 2 - row["nv_rthz_10k"] ** 2 / 100
        assert floor_squared > 0, row
        floor = math.sqrt(floor_squared) * 1e-9
        low = math.sqrt(4 * BOLTZMANN * KELVIN * GAMMA_LOW / row["gm_s"])
        high = math.sqrt(4 * BOLTZMANN * KELVIN * GAMMA_HIGH / row["gm_s"])
        label = f"{row['device']} L={row['l_um']} W={row['w_um']} Id={row['id_target_a']}"
        assert low / 2 <= floor <= 2 * high, f"{label}: {floor:.3g} V/rtHz against {low:.3g} to {high:.3g}"
        assert row["id_a"] == pytest.approx(row["id_target_a"], rel=0.01)
        assert row["band_nv_rthz"] > row["nv_rthz_1meg"]


def test_parse_refuses_bad_values():
    print("parsing printed values that are missing, NaN or not numbers")
    values = parse("Circuit: kitdata\nr_unit = 3.6858e+05\nr_nan = nan\n")
    assert scalar(values, "r_unit", "deck") == pytest.approx(368580)
    with pytest.raises(DesignError, match="r_nan is nan"):
        scalar(values, "r_nan", "deck")
    with pytest.raises(DesignError, match="expected one value of r_short"):
        scalar(values, "r_short", "deck")
    with pytest.raises(DesignError, match="not a number"):
        parse("gm = failed\n")


def test_failing_ngspice(tmp_path, monkeypatch):
    print("running a deck with an ngspice that fails")
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho 'Error: no such subcircuit' >&2\nexit 1\n")
    tool.chmod(0o755)
    init = tmp_path / "kits" / "sky130A/libs.tech/combined/spinit"
    init.parent.mkdir(parents=True)
    init.write_text("")
    monkeypatch.setenv("PATH", str(tool.parent))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    with pytest.raises(DesignError, match="ngspice failed with exit 1: Error: no such subcircuit"):
        run("sky130", "kitdata sky130 failing", "kitdata sky130 failing\n.end\n")
    with pytest.raises(DesignError, match="printed no version"):
        ngspice_version()

    # Fail as plainly without ngspice at all
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(DesignError, match="ngspice was not found on PATH"):
        run("sky130", "kitdata sky130 missing", "kitdata sky130 missing\n.end\n")


@pytest.mark.ngspice
def test_regenerate_resistor():
    print("running ngspice on the sky130 resistor at typ and 27 C")
    fresh = resistor("sky130", "typ", temperatures=False)
    stored = load("sky130")["resistor"]["typ"]
    for key in ("sheet_ohm_sq", "head_ohm", "r_short_ohm", "r_unit_ohm"):
        print(f"{key}: {fresh[key]:.6g} now, {stored[key]} in the table")
        assert fresh[key] == pytest.approx(stored[key], rel=1e-3)


def test_declared_coefficients_of_sky130():
    table = load("sky130")
    declared = table["resistor"]["typ"]["declared"]
    print(f"sky130 xhigh_po body: tc1 {declared['tc1']:.3e}, tc2 {declared['tc2']:.2e}, tnom {declared['tnom']:g}")

    # The body's tc1 is -1.47e-3 - 5e-7 rs at the nominal 2000 ohm per square
    assert declared["tc1"] == pytest.approx(-1.47e-3 - 5e-7 * 2000.0, rel=1e-3)
    assert declared["r_ratio"][0] > 1.1 and declared["r_ratio"][-1] < 0.9
    assert load("sg13g2")["resistor"]["typ"]["declared"] is None


@pytest.mark.xfail(strict=True, reason="listed miss: ngspice leaves out tc1 and tc2 of the xhigh_po body, "
                                        "whose value is an expression, so the simulated resistor is flat")
def test_simulated_drift_follows_declared_coefficients():
    resistor_table = load("sky130")["resistor"]
    simulated = resistor_table["typ"]["r_ratio"]
    declared = resistor_table["typ"]["declared"]["r_ratio"]
    print(f"sky130 R(-40)/R(27): simulated {simulated[0]:.4f}, declared {declared[0]:.4f}")
    assert simulated[0] == pytest.approx(declared[0], rel=0.01)
    assert simulated[-1] == pytest.approx(declared[-1], rel=0.01)
