# Sizing command

import argparse
import json
import subprocess
import sys
from pathlib import Path

from giaprimlib import DesignError
from giaprimlib.sizing.description import ROOT
from giaprimlib.sizing.design import size


def commit():
    """The commit that the sizing ran from, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head}-dirty" if dirty else head


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giaprimlib.sizing")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    command = "python -m giaprimlib.sizing " + " ".join(f"--kit {kit}" for kit in args.kit)
    try:
        for kit in args.kit:
            print(f"sizing: {kit}")
            result = size(kit)
            result["generator"] = command
            result["commit"] = commit()
            path = Path(args.out) / kit / "sizing.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1, default=float) + "\n")
            loop, trim = result["loop"], result["trim"]
            print(f"sizing: {kit} k1 {loop['k1']:.4f}, c {loop['c']:.4f}, zero {loop['zero_hz'] / 1e3:.2f} kHz, "
                  f"re-trim interval {trim['retrim_interval_k']} K, written to {path}")
    except DesignError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
