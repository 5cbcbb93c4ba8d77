"""Each ring's periods and the supply current per period of the slower ring, from the record of monitor_long.sp."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ring_monitor.measure import crossings  # noqa: E402

HALF = 0.6  # V, mid-supply at 1.2 V
LONG_PERIODS = 20  # of the slower ring


def main(folder):
    record = np.loadtxt(Path(folder) / "long.txt", skiprows=1)
    time, current = record[:, 0], -record[:, 3]
    edges = {ring: np.array(crossings(time, record[:, column], HALF)) for ring, column in (("n", 1), ("p", 2))}
    if min(len(found) for found in edges.values()) < 4:
        sys.exit("error: a ring has fewer than four rises in the record")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])

    # FIRST PERIOD AGAINST THE REST
    for ring, found in edges.items():
        periods = np.diff(found)
        settled = periods[1:].mean()
        print(f"first_period_error_{ring} = {(periods[0] - settled) / settled:.6g}")
        print(f"settled_freq_{ring}_mhz = {1e-6 / settled:.6g}")
        print(f"periods_{ring} = {len(periods)}")

    # CURRENT OVER EACH PERIOD OF THE SLOWER RING
    # The long figure starts after the first period and takes twenty periods where the record holds them.
    slow = max(edges.values(), key=lambda found: found[1] - found[0])
    fast = edges["p"] if slow is edges["n"] else edges["n"]
    means = np.diff(np.interp(slow, time, charge)) / np.diff(slow) * 1e6
    end = min(1 + LONG_PERIODS, len(slow) - 1)
    start, stop = slow[1], slow[end]
    whole = (np.interp(stop, time, charge) - np.interp(start, time, charge)) / (stop - start) * 1e6
    inside = np.count_nonzero((fast >= start) & (fast <= stop)) - 1
    print(f"idd_first_ua = {means[0]:.6g}")
    print(f"idd_long_ua = {whole:.6g}")
    print(f"idd_long_periods = {end - 1}")
    print(f"idd_long_fast_periods = {inside}")
    print(f"idd_period_low_ua = {means.min():.6g}")
    print(f"idd_period_high_ua = {means.max():.6g}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
