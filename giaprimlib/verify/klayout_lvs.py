# Kit KLayout LVS on built cells

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from giaprimlib import DesignError
from giaprimlib.cells import signed_off
from giaprimlib.kits import load_kit

DECKS = {"sg13g2": "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"}
WORKERS = 2

# Only a hang guard; the largest cell takes well under a minute
TIMEOUT = 900

STATUS = re.compile(r"\|\s*Status\s*\|\s*(\w+)\s*\|")
OUTCOME = re.compile(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|")


def default_deck(kit_name):
    if kit_name not in DECKS:
        raise DesignError(f"the kit's KLayout LVS deck is run on {', '.join(DECKS)} only, not on {kit_name}")
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DECKS[kit_name]


def verdict(text):
    """Outcome of one deck run from its printed summary: (matched, words)."""
    statuses = STATUS.findall(text)
    outcomes = OUTCOME.findall(text)
    if len(statuses) != 1 or len(outcomes) != 1:
        raise DesignError(f"the deck's summary cannot be read ({len(statuses)} status and {len(outcomes)} outcome lines)")
    status, outcome = statuses[0], outcomes[0]
    if status == "PASS" and outcome == "Comparison mode: PASS (netlists match).":
        return True, outcome
    if status == "FAIL":
        return False, outcome
    raise DesignError(f"the deck's summary cannot be read (status {status!r}, outcome {outcome!r})")


def run_cell(python, deck, gds, view, folder):
    """One cell through the deck in a run folder of its own; returns (passed, line)."""
    cell = gds.stem
    if not view.is_file():
        return False, f"{cell}: no CDL view at {view}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [python, str(deck), f"--layout={gds}", f"--netlist={view}", f"--run_dir={folder}", f"--topcell={cell}"]
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return False, f"{cell}: the deck ran longer than {TIMEOUT} s"
    except OSError as error:
        return False, f"{cell}: the deck cannot run, {error.strerror}"
    seconds = time.monotonic() - start
    text = result.stdout + result.stderr
    (folder / "deck.log").write_text(text)
    if result.returncode != 0:
        errors = [line.split("|", 1)[-1].strip() for line in text.splitlines() if "ERROR" in line]
        return False, f"{cell}: the deck failed with exit {result.returncode}: {errors[-1] if errors else 'no message'}"
    try:
        matched, outcome = verdict(text)
    except DesignError as error:
        return False, f"{cell}: {error}"
    word = "match" if matched else "MISMATCH"
    return matched, f"{cell}: {word}, {outcome} ({seconds:.1f} s)"


def check_python(python):
    """The Python that runs the deck must hold the klayout module."""
    if not python:
        raise DesignError("PYTHON_EXE is not set, so no Python with the klayout module is known")
    try:
        result = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True, timeout=120)
    except OSError as error:
        raise DesignError(f"{python} cannot run: {error.strerror}") from None
    if result.returncode != 0:
        raise DesignError(f"{python} has no klayout module")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giaprimlib.verify.klayout_lvs")
    parser.add_argument("kit")
    parser.add_argument("build", help="the kit's build folder, holding gds/ and netlist/")
    parser.add_argument("--deck", help="the kit's run_lvs.py (default: under PDK_ROOT)")
    parser.add_argument("--python", default=os.environ.get("PYTHON_EXE"), help="Python with klayout (default: PYTHON_EXE)")
    args = parser.parse_args(argv)
    try:
        load_kit(args.kit)
        deck = Path(args.deck) if args.deck else default_deck(args.kit)
    except DesignError as error:
        print(f"klayout lvs: {error}")
        return 2
    build = Path(args.build)
    try:
        if not deck.is_file():
            raise DesignError(f"the deck {deck} is missing")
        check_python(args.python)
        cells = sorted((build / "gds").glob("*.gds"))
        if not cells:
            raise DesignError(f"{build / 'gds'} holds no GDS")
    except DesignError as error:
        print(f"klayout lvs: {error}")
        return 1

    # A lone guard ring holds no device, so neither this deck nor signoff's LVS can compare it
    judged = signed_off(load_kit(args.kit))
    present = {gds.stem: gds for gds in cells}
    for name in sorted(set(present) - set(judged)):
        print(f"klayout lvs: {name}: not compared, it holds no device and is built for the layout check's tests")
    if not set(present) & set(judged):
        print(f"klayout lvs: {build / 'gds'} holds no signed-off cell, only {', '.join(sorted(present))}")
        return 1

    # Count every signed-off cell without a GDS as failed
    missing = [name for name in judged if name not in present]
    for name in missing:
        print(f"klayout lvs: {name}: no GDS at {build / 'gds' / name}.gds, though the kit signs it off")
    cells = [present[name] for name in judged if name in present]

    # Run each cell in its own folder, two at a time
    runs = build / "klayout-lvs"
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = pool.map(lambda gds: run_cell(args.python, deck, gds, build / "netlist" / f"{gds.stem}.cdl",
                                                runs / gds.stem), cells)
        failed = 0
        for passed, line in results:
            print(f"klayout lvs: {line}", flush=True)
            failed += not passed
    failed += len(missing)
    print(f"klayout lvs: {len(judged) - failed} of {len(judged)} cells match")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
