"""Charge of the faster channel's output edges, from the record of channel_record.sp, and the error that a window
of the given length (ns) makes in its mean supply current at every phase."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ring_monitor.measure import crossings  # noqa: E402

HALF = 0.6  # V
SETTLED = 250e-9  # s, after the release
GRID = 1e-12  # s


def settled_crossings(time, out, rising):
    found = np.array(crossings(time, out, HALF, rising))
    return found[found > SETTLED]


def main(window_ns, folder):
    record = np.loadtxt(Path(folder) / "record.txt", skiprows=1)
    time, current, out = record[:, 0], -record[:, 1], record[:, 2]
    rises, falls = settled_crossings(time, out, True), settled_crossings(time, out, False)
    if len(rises) < 4:
        sys.exit("error: fewer than four settled rises in the record")
    first, last = rises[0], rises[-1]
    period = (last - first) / (len(rises) - 1)
    charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
    grid = np.arange(first, last, GRID)
    cumulative = np.interp(grid, time, charge)
    average = (cumulative[-1] - cumulative[0]) / (grid[-1] - grid[0])
    print(f"period_ns = {period * 1e9:.6g}")
    print(f"idd_ua = {average * 1e6:.6g}")

    # CHARGE ABOVE THE MEAN WITHIN 4 NS OF EACH EDGE
    for name, edges in (("rise", rises), ("fall", falls)):
        inside = edges[(edges - 4e-9 > first) & (edges + 4e-9 < last)]
        low, high = np.interp(inside - 4e-9, time, charge), np.interp(inside + 4e-9, time, charge)
        print(f"{name}_charge_fc = {np.mean(high - low - average * 8e-9) * 1e15:.6g}")

    # SWING OF THE CUMULATIVE CHARGE ABOUT THE MEAN OVER ONE PERIOD
    steps = int(round(period / GRID))
    deviation = cumulative - average * (grid - grid[0])
    print(f"charge_swing_fc = {np.ptp(deviation[:steps + 1]) * 1e15:.6g}")

    # A WINDOW OF THE GIVEN LENGTH AT EVERY PHASE
    window = window_ns * 1e-9
    length = int(round(window / GRID))
    starts = np.flatnonzero((grid < first + period) & (np.arange(len(grid)) + length < len(grid)))
    errors = (cumulative[starts + length] - cumulative[starts]) / window - average
    print(f"window_error_low_ua = {errors.min() * 1e6:.6g}")
    print(f"window_error_high_ua = {errors.max() * 1e6:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 study/edge_charge.py WINDOW_NS")
    main(float(sys.argv[1]), os.environ.get("SIGNOFF_DIR", "."))
