"""Projection of the monitor's sign-off run, from the timed monitor deck and the sign-off run p11."""
import argparse
import json
import math
import sys
from pathlib import Path

RUNS = Path(__file__).resolve().parent.parent / "build" / "study" / "budget"
BUDGET = 5400.0  # core-s, 45 minutes on two cores
LONGEST_CUT = 200  # ns, release cuts tried

# TIMED MONITOR DECK: median user s over simulated ns (runs mon_tt_27, mon_ss_m40)
RATE = {"tt_27": 89.993 / 310, "ss_m40": 145.210 / 550}

# RING_PMOS AFTER EXTRACTION (p11): frequency in MHz, start-up in ns after EN
FREQ = {"tt_27": 19.715, "ss_m40": 8.59047, "ff_125": 38.7884, "sf_27": 20.9637, "fs_27": 18.4817}
START = {"tt_27": 152.514, "ss_m40": 191.887, "ss_27": 194.201, "fs_m40": 136.462, "ff_125": 162.209}

# START-UP OVER OSCILLATION, job s per simulated ns of the channel benches in p11
STARTUP_SCALE = ((0.080 + 0.057) / (0.141 + 0.092) + (0.076 + 0.046) / (0.124 + 0.088)) / 2

# ITEMS TAKEN FROM p11 AS THEY ARE (core-s)
STOP = 91.0 + 79.5
DECKS = 2 * 2 * (10.0 + 1.1 + 5.6)  # both cores busy, and the monitor adds about two channels
STANDBY = 2.0
LAYOUT_FAULTS = 2 * 14 + 2 * 2 + 2 * 2 + 1 + 4 * 1  # drc, two lvs, guard rings, make layout, the monitor twice a channel
REBUILDS = 2 * 15  # skew and swapped outputs: make netlist layout and extraction

# AT THE SPEED OF p11: the bench ran 64.7 and 87.5 s as p11 jobs against 70.0 and 94.9 s here
SPEED = (64.7 / 69.977 + 87.5 / 94.926) / 2

TEMPS = {-40: "m40", 27: "27", 125: "125"}
CORNERS = [f"{p}_{t}" for p in ("tt", "ss", "ff", "sf", "fs") for t in ("m40", "27", "125")]
STEPS = [("today's rules: 250 ns, nine edges", (False, 9, 0.0)), ("windows from the first settled edge", (True, 9, 0.0)),
         ("start-up stops at seven edges", (True, 7, 0.0)), ("release 40 ns shorter", (True, 7, 40.0)),
         ("two periods of the slower ring", (True, 7, 40.0, 2)), ("one period of the slower ring", (True, 7, 40.0, 1))]


class ProjectionError(Exception):
    pass


# SCHEMATIC START-UP RUN
def schematic_run(path):
    """Settled period and first settled edge (ns) at each of the 15 corners."""
    try:
        results = json.loads(path.read_text())["results"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ProjectionError(f"can't read {path}: {error}") from error
    schematic = {}
    for result in results:
        corner = f"{result.get('process')}_{TEMPS.get(result.get('temp'), result.get('temp'))}"
        figures = (result.get("settled_period_ns"), result.get("t_edge_ns"))
        if "error" in result:
            raise ProjectionError(f"{path}: the run at {corner} failed: {result['error']}")
        if corner not in CORNERS or result.get("vdd") != 1.2 or corner in schematic:
            raise ProjectionError(f"{path}: a run at {corner}, {result.get('vdd')} V is not one of the 15 corners "
                                  "or repeats one")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in figures):
            raise ProjectionError(f"{path}: no settled period and first edge at {corner}: {figures}")
        schematic[corner] = figures
    missing = [corner for corner in CORNERS if corner not in schematic]
    if missing:
        raise ProjectionError(f"{path}: no run at {', '.join(missing)}")
    return schematic


def ratios(schematic):
    """Extracted over schematic period and first edge, at the corners that p11 has."""
    period = {corner: 1e3 / value for corner, value in FREQ.items()}
    return ({corner: period[corner] / schematic[corner][0] for corner in period},
            {corner: START[corner] / schematic[corner][1] for corner in START})


def by_temp(ratios, temp):
    same = [value for corner, value in ratios.items() if corner.endswith("_" + temp)]
    return sum(same) / len(same)


def rings(schematic):
    """Period and first settled edge (ns) of the extracted ring_pmos at every corner."""
    period_ratio, start_ratio = ratios(schematic)
    ring = {}
    for corner in CORNERS:
        temp = corner.split("_")[1]
        period = 1e3 / FREQ[corner] if corner in FREQ else schematic[corner][0] * by_temp(period_ratio, temp)
        edge = START[corner] if corner in START else schematic[corner][1] * by_temp(start_ratio, temp)
        ring[corner] = (period, edge)
    return ring


# WINDOWS AND COST
def rate(corner, rates=RATE):
    """Core-s per simulated ns: the ss_m40 run's at every -40 C corner and at ss_27, the tt_27 run's elsewhere."""
    return rates["ss_m40"] if corner.endswith("_m40") or corner == "ss_27" else rates["tt_27"]


def up(value, step):
    return math.ceil(value / step - 1e-9) * step


def oscillation(ring, corner, first_edge, cut, periods=3):
    """EN at 1 ns, then the periods from the first settled edge or from the first edge after 250 ns."""
    period, edge = ring[corner]
    first = 1 + edge - cut
    if not first_edge and first < 250:
        first += math.ceil((250 - first) / period) * period
    return first + periods * period


def startup(ring, corner, edges, cut):
    """EN at 5 ns, pauses every 50 ns from 250 ns, stops at the pause after the last edge of the slower ring."""
    period, edge = ring[corner]
    return max(250.0, up(5 + edge - cut + (edges - 1) * period, 50))


def budget(ring, first_edge, edges, cut=0.0, periods=3, rates=RATE):
    osc = sum(rate(c, rates) * oscillation(ring, c, first_edge, cut, periods) for c in CORNERS)
    samples = 40 * rate("tt_27", rates) * oscillation(ring, "tt_27", first_edge, cut, periods)
    start = sum(STARTUP_SCALE * rate(c, rates) * startup(ring, c, edges, cut) for c in CORNERS)
    outputs = 2 * sum(rate(c, rates) * oscillation(ring, c, first_edge, cut, periods) for c in ("sf_27", "fs_27"))
    cap = up(1000 + 6 * ring["ss_m40"][0] + 5, 50)
    feedback = STARTUP_SCALE * rate("tt_27", rates) * cap
    items = {"oscillation, 15 corners": osc, "oscillation, 40 samples": samples, "start-up, 15 corners": start,
             "skew and swapped outputs, 4 runs": outputs, "feedback open, start-up at tt_27": feedback,
             "stop benches": STOP, "layout faults and rebuilds": LAYOUT_FAULTS + REBUILDS, "DRC, LVS, PEX": DECKS,
             "standby": STANDBY}
    return items, sum(items.values()), cap


def closing_cut(total, longest=LONGEST_CUT):
    """The shortest release cut in whole ns that brings the total within the budget, or None up to the longest."""
    for cut in range(longest + 1):
        if total(cut) <= BUDGET:
            return cut
    return None


# REPORT
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder that holds the run sch_pmos_startup")
    args = parser.parse_args(argv)
    try:
        schematic = schematic_run(args.runs / "sch_pmos_startup" / "results.json")
    except ProjectionError as error:
        print(error, file=sys.stderr)
        return 1
    ring = rings(schematic)
    period_ratio, start_ratio = ratios(schematic)

    print(f"rates {RATE}, start-up scale {STARTUP_SCALE:.3f}")
    print(f"period ratio {period_ratio}\nstart ratio {start_ratio}")
    for corner in CORNERS:
        period, edge = ring[corner]
        print(f"| {corner} | {period:.1f}{'' if corner in FREQ else ' *'} | {edge:.0f}{'' if corner in START else ' *'} | "
              f"{oscillation(ring, corner, False, 0):.0f} | {oscillation(ring, corner, True, 0):.0f} | "
              f"{startup(ring, corner, 9, 0):.0f} | {startup(ring, corner, 7, 0):.0f} | {rate(corner):.3f} |")

    items, planned, cap = budget(ring, True, 7)
    print("feedback cap", cap)
    for name, value in items.items():
        print(f"| {name} | {value:.0f} |")
    print("planned", round(planned), "over", round(planned - BUDGET), f"{(planned - BUDGET) / BUDGET:.1%}")
    flat = budget(ring, True, 7, rates={"tt_27": RATE["tt_27"], "ss_m40": RATE["tt_27"]})[1]
    print("planned with every corner at the tt_27 rate", round(flat))

    before = None
    for name, steps in STEPS:
        value = budget(ring, *steps)[1]
        print(f"| {name} | {value:.0f} | {'' if before is None else round(before - value)} | {value - BUDGET:+.0f} |")
        before = value
    print("release: saving per 10 ns", round(budget(ring, True, 7, 0.0)[1] - budget(ring, True, 7, 10.0)[1]),
          "over the first 10 ns,", round((budget(ring, True, 7, 0.0)[1] - budget(ring, True, 7, 40.0)[1]) / 4),
          "over the first 40 ns")
    cut = closing_cut(lambda cut: budget(ring, True, 7, cut)[1])
    if cut is None:
        print(f"no release cut up to {LONGEST_CUT} ns closes it")
    else:
        print("release cut that closes it", cut, round(budget(ring, True, 7, cut)[1]))

    fixed = STOP + LAYOUT_FAULTS + REBUILDS + DECKS + STANDBY
    for name, steps in STEPS:
        value = budget(ring, *steps)[1]
        scaled = (value - fixed) * SPEED + fixed
        print(f"at p11 speed {SPEED:.3f}: {name}: {scaled:.0f} ({scaled - BUDGET:+.0f})")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
