"""The locked skew goals of the monitor, worked from its oscillation bench at fs_27 and sf_27.

signoff's faults check can't take a goal as the check that catches a fault, so the planted skew faults run this
command in their copies instead. It fails where skew_separation or skew_sense is below the specification's 0.10.
"""
import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/ring_monitor.toml"
RUN = Path("build/skew")
ROWS = {"ratio_fs": "fs_27", "ratio_sf": "sf_27"}
LIMIT = 0.10


class SkewError(Exception):
    pass


def ratios(path):
    """ratio_fs and ratio_sf, each at its own corner, from a values.csv of signoff."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SkewError(f"can't read {path}: {error.strerror}") from None
    found = {}
    for row in rows:
        name, where = row.get("row"), row.get("where")
        if name not in ROWS or ROWS[name] != where:
            continue
        if name in found:
            raise SkewError(f"{path}: {name} at {where} is given twice")
        try:
            value = float(row.get("value") or "")
        except ValueError:
            raise SkewError(f"{path}: {name} at {where} reads {row.get('value')!r}, not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise SkewError(f"{path}: {name} at {where} reads {value}")
        found[name] = value
    missing = [f"{name} at {where}" for name, where in ROWS.items() if name not in found]
    if missing:
        raise SkewError(f"{path} has no {', '.join(missing)}")
    return found["ratio_fs"], found["ratio_sf"]


def goals(ratio_fs, ratio_sf):
    larger = max(ratio_fs, ratio_sf)
    return {"skew_separation": abs(ratio_fs - ratio_sf) / larger, "skew_sense": (ratio_fs - ratio_sf) / larger}


def simulate():
    """The oscillation bench at the two corners, without samples. Its exit status is not read, because the rows
    of the bench that hold at tt_27 alone are judged at these corners too."""
    command = ["signoff", "sim", CONFIG, "oscillation", "--corner", ",".join(ROWS.values()), "--samples", "0",
               "-j", "2", "--out", str(RUN)]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise SkewError("signoff is not installed") from None
    print(done.stdout, end="")
    print(done.stderr, end="", file=sys.stderr)
    return RUN / "spec" / "values.csv"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ring_monitor.skew")
    parser.add_argument("--values", type=Path, help="a values.csv to read in place of a new run")
    options = parser.parse_args(argv)
    try:
        values = options.values or simulate()
        figures = goals(*ratios(values))
    except SkewError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    failed = False
    for name, value in figures.items():
        if value < LIMIT:
            print(f"fail: {name} {value:.6g} is below {LIMIT}")
            failed = True
        else:
            print(f"{name} = {value:.6g}, at least {LIMIT}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
