"""Projection of the monitor's sign-off run, from the timed monitor deck and the sign-off run p11."""
import json
import math
from pathlib import Path

RUNS = Path(__file__).resolve().parent.parent / "build" / "study" / "budget"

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

sweep = json.loads((RUNS / "sch_pmos_startup" / "results.json").read_text())["results"]
TEMPS = {-40: "m40", 27: "27", 125: "125"}
schematic = {f"{r['process']}_{TEMPS[r['temp']]}": (r["settled_period_ns"], r["t_edge_ns"]) for r in sweep}
period = {corner: 1e3 / value for corner, value in FREQ.items()}
period_ratio = {corner: period[corner] / schematic[corner][0] for corner in period}
start_ratio = {corner: START[corner] / schematic[corner][1] for corner in START}


def by_temp(ratios, temp):
    same = [value for corner, value in ratios.items() if corner.endswith("_" + temp)]
    return sum(same) / len(same)


CORNERS = [f"{p}_{t}" for p in ("tt", "ss", "ff", "sf", "fs") for t in ("m40", "27", "125")]
ring = {}
for corner in CORNERS:
    temp = corner.split("_")[1]
    ring[corner] = (period.get(corner, schematic[corner][0] * by_temp(period_ratio, temp)),
                    START.get(corner, schematic[corner][1] * by_temp(start_ratio, temp)))


def rate(corner):
    return RATE["ss_m40"] if corner.endswith("m40") or corner == "ss_27" else RATE["tt_27"]


def up(value, step):
    return math.ceil(value / step - 1e-9) * step


def oscillation(corner, first_edge, cut, periods=3):
    """EN at 1 ns, then the periods from the first settled edge or from the first edge after 250 ns."""
    T, edge = ring[corner]
    first = 1 + edge - cut
    if not first_edge and first < 250:
        first += math.ceil((250 - first) / T) * T
    return first + periods * T


def startup(corner, edges, cut):
    """EN at 5 ns, pauses every 50 ns from 250 ns, stops at the pause after the last edge of the slower ring."""
    T, edge = ring[corner]
    return max(250.0, up(5 + edge - cut + (edges - 1) * T, 50))


def budget(first_edge, edges, cut=0.0, periods=3):
    osc = sum(rate(c) * oscillation(c, first_edge, cut, periods) for c in CORNERS)
    samples = 40 * rate("tt_27") * oscillation("tt_27", first_edge, cut, periods)
    start = sum(STARTUP_SCALE * rate(c) * startup(c, edges, cut) for c in CORNERS)
    outputs = 2 * sum(rate(c) * oscillation(c, first_edge, cut, periods) for c in ("sf_27", "fs_27"))
    cap = up(1000 + 6 * ring["ss_m40"][0] + 5, 50)
    feedback = STARTUP_SCALE * rate("tt_27") * cap
    items = {"oscillation, 15 corners": osc, "oscillation, 40 samples": samples, "start-up, 15 corners": start,
             "skew and swapped outputs, 4 runs": outputs, "feedback open, start-up at tt_27": feedback,
             "stop benches": STOP, "layout faults and rebuilds": LAYOUT_FAULTS + REBUILDS, "DRC, LVS, PEX": DECKS,
             "standby": STANDBY}
    return items, sum(items.values()), cap


print(f"rates {RATE}, start-up scale {STARTUP_SCALE:.3f}")
print(f"period ratio {period_ratio}\nstart ratio {start_ratio}")
for corner in CORNERS:
    T, edge = ring[corner]
    print(f"| {corner} | {T:.1f}{'' if corner in FREQ else ' *'} | {edge:.0f}{'' if corner in START else ' *'} | "
          f"{oscillation(corner, False, 0):.0f} | {oscillation(corner, True, 0):.0f} | {startup(corner, 9, 0):.0f} | "
          f"{startup(corner, 7, 0):.0f} | {rate(corner):.3f} |")

items, planned, cap = budget(True, 7)
print("feedback cap", cap)
for name, value in items.items():
    print(f"| {name} | {value:.0f} |")
print("planned", round(planned), "over", round(planned - 5400), f"{(planned - 5400) / 5400:.1%}")

steps = [("today's rules: 250 ns, nine edges", (False, 9, 0.0)), ("windows from the first settled edge", (True, 9, 0.0)),
         ("start-up stops at seven edges", (True, 7, 0.0)), ("release 40 ns shorter", (True, 7, 40.0)),
         ("two periods of the slower ring", (True, 7, 40.0, 2)), ("one period of the slower ring", (True, 7, 40.0, 1))]
before = None
for name, args in steps:
    _, value, _ = budget(*args)
    print(f"| {name} | {value:.0f} | {'' if before is None else round(before - value)} | {value - 5400:+.0f} |")
    before = value
slope = budget(True, 7, 0.0)[1] - budget(True, 7, 10.0)[1]
print("release: saving per 10 ns", round(slope))
cut = 0.0
while budget(True, 7, cut)[1] > 5400 and cut < 200:
    cut += 1
print("release cut that closes it", cut, round(budget(True, 7, cut)[1]))

# AT THE SPEED OF p11: the bench ran 64.7 and 87.5 s as p11 jobs against 70.0 and 94.9 s here
speed = (64.7 / 69.977 + 87.5 / 94.926) / 2
fixed = STOP + LAYOUT_FAULTS + REBUILDS + DECKS + STANDBY
for name, args in steps:
    _, value, _ = budget(*args)
    scaled = (value - fixed) * speed + fixed
    print(f"at p11 speed {speed:.3f}: {name}: {scaled:.0f} ({scaled - 5400:+.0f})")
