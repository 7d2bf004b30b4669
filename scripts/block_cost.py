#!/usr/bin/env python3
# Simulation cost of an extracted OTA per time point

import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from giaprimlib import DesignError  # noqa: E402
from giaprimlib.sizing.kitdata import measure  # noqa: E402

PERIOD = 390.625e-9
PERIODS = 256
EDGE = 1e-9


def deck(kit, cell, netlist, ota, vdd, r1):
    """The OTA as an integrator driven by an NRZ square wave at half the clock, R1 and C1 ideal, its trim units parked."""
    load = ota["load"]
    c1 = load["feedback_units"] * load["unit_f"]
    parked = load["parked_units"] * load["unit_f"]
    lines = [f".include {netlist}",
             f"Vdd vdd 0 {vdd}", f"Vcm vcm 0 {vdd / 2}", f"Ib vdd ib {ota['ibias_a']}",
             f"Vin in 0 pulse({vdd / 2 - 0.1} {vdd / 2 + 0.1} 0 {EDGE} {EDGE} {PERIOD - EDGE} {2 * PERIOD})",
             "Ein inn vcm in vcm -1",
             f"R1p in sp {r1}", f"R1n inn sn {r1}",
             f"C1p sp outn {c1}", f"C1n sn outp {c1}", f"Cpp outp vcm {parked}", f"Cpn outn vcm {parked}",
             f"Xdut sp sn outp outn vcm ib vdd 0 {cell}"]
    control = [f"tran 1n {PERIODS * PERIOD} 0 100n", "let points = length(time)", "print points", "rusage time"]
    return measure.deck(kit, f"cost of {cell}", "tt", "typ", 27, lines, control)


def count(text):
    """MOS devices and all devices of an extracted netlist, every finger and dummy a line of its own."""
    devices = [line for line in text.splitlines() if re.match(r"^[Xx]\S* ", line)]
    mos = [line for line in devices if re.search(r"(nfet|pfet|sg13_lv_[np]mos)", line)]
    if not mos:
        raise DesignError("the netlist holds no MOS device")
    return len(mos), len(devices)


def timing(output):
    """Time points and analysis seconds that the run printed."""
    points = re.search(r"^points\s*=\s*(\S+)", output, re.M)
    seconds = re.search(r"Total analysis time.*?=\s*(\S+)", output)
    if not points or not seconds:
        raise DesignError("the run printed no point count or analysis time")
    try:
        points, seconds = float(points.group(1)), float(seconds.group(1))
    except ValueError:
        raise DesignError(f"the run printed {points.group(1)} points in {seconds.group(1)} s") from None
    if points < 1 or seconds <= 0:
        raise DesignError(f"the run printed {points:g} points in {seconds:g} s")
    return points, seconds


def summary(kit, cell, mos, devices, points, seconds):
    return (f"block cost: {kit} {cell}: {mos} transistors of {devices} devices, {points:.0f} points "
            f"({points / PERIODS:.1f} a period), {seconds:.2f} s, {1e3 * seconds / points:.3f} ms a point")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="block_cost")
    parser.add_argument("kit")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    config = ROOT / "signoff" / f"dsm_{args.kit}.toml"
    print(f"block cost: extracting {args.cell} from {config.name}", flush=True)
    result = subprocess.run(["signoff", "extract", str(config), args.cell], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr)
        return 1
    with tempfile.TemporaryDirectory(prefix="cost-") as folder:
        netlist = Path(folder) / f"{args.cell}.spice"
        shutil.copyfile(ROOT / "build" / "extracted" / f"{args.cell}.spice", netlist)
        sizing = json.loads((ROOT / "build" / args.kit / "sizing.json").read_text())
        vdd = measure.KITS[args.kit]["vdd"]
        text = deck(args.kit, args.cell, netlist, sizing["ota"][args.cell], vdd, sizing["inputs"]["r1_ohm"])
        print(f"block cost: running {PERIODS} periods at tt", flush=True)
        try:
            mos, devices = count(netlist.read_text())
            points, seconds = timing(measure.run_output(args.kit, f"cost of {args.cell}", text))
        except DesignError as error:
            print(f"block cost: {error}")
            return 1
    print(summary(args.kit, args.cell, mos, devices, points, seconds))
    return 0


if __name__ == "__main__":
    sys.exit(main())
