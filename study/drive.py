"""Runs the ring_nmos study decks over corners, seeds and table variants."""
import argparse
import dataclasses
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from ring_monitor import sizing  # noqa: E402
from ring_monitor.sizing import Size  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
RUNS = Path("/work/runs/study")
CORNERS = [(process, temp, 1.2) for process in ("tt", "ss", "ff", "sf", "fs") for temp in (-40, 27, 125)]
CROSSINGS = [("ss", -40, 1.08), ("sf", -40, 1.08), ("ff", 125, 1.08), ("ff", 125, 1.32)]
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


# CHANNEL VARIANTS
def channel(settings):
    table = sizing.RING_NMOS
    for setting in settings:
        key, expression = setting.split("=", 1)
        table = dataclasses.replace(table, **{key: eval(expression, {"Size": Size, "None": None})})
    return table


def netlist(table, scope):
    """The product subcircuit, with mismatch switched off outside the scope."""
    groups = {device.name: device.group for device in sizing.devices(table)}
    lines = []
    for line in sizing.spice(table).splitlines():
        if line.startswith("XM") and scope != "all":
            group = groups[line.split()[0][2:]]
            inside = (group == "header") if scope == "header" else (group == "ring")
            if not inside:
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


# RUNS
def environment():
    folder = RUNS / "init"
    folder.mkdir(parents=True, exist_ok=True)
    text = (PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(text + "set num_threads=1\n")
    return dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")


def header(process, temp, vdd, seed):
    section = f"mos_{process}" + ("_mismatch" if seed else "")
    return (f".lib {MODELS}/cornerMOSlv.lib {section}\n"
            f".option seed={seed or 1} klu\n.temp {temp}\n.param vdd={vdd}\n.include ring_nmos.spi\n")


def run(job):
    bench, (process, temp, vdd), seed, folder, table, scope, params = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring_nmos.spi").write_text(netlist(table, scope))
    body = (HERE / f"{bench}.sp").read_text()
    title, rest = body.split("\n", 1)
    for name, value in params.items():
        rest, count = re.subn(rf"(?m)(^\.param .*\b{name}=)\S+", rf"\g<1>{value}", rest)
        assert count == 1, f"{bench} has no parameter {name}"
    (folder / "deck.sp").write_text(f"{title}\n{header(process, temp, vdd, seed)}{rest}")
    start = time.time()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment(), capture_output=True, text=True)
    seconds = time.time() - start
    (folder / "run.log").write_text(done.stdout + done.stderr)
    result = {"bench": bench, "process": process, "temp": temp, "vdd": vdd, "seed": seed, "scope": scope,
              "seconds": round(seconds, 1), "folder": str(folder)}
    for line in done.stdout.splitlines():
        match = VALUE.match(line)
        if match and match[1] not in result:
            result[match[1]] = float(match[2])
    if bench == "startup" and (folder / "startup.dat").exists():
        result.update(startup(folder / "startup.dat", vdd, float(params.get("tenable", "10n").rstrip("n")) * 1e-9))
    if done.returncode or re.search(r"(?im)^\s*error|timestep too small|simulation\(s\) aborted", done.stdout + done.stderr):
        result["error"] = True
    return result


# START-UP FIGURES
def crossings(times, values, level, rising=True):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found.append(times[index - 1] + (times[index] - times[index - 1]) * before / (before - after))
    return found


def startup(path, vdd, enable):
    rows = [list(map(float, line.split())) for line in path.read_text().splitlines() if line.strip()]
    times = [row[0] for row in rows]
    out, rail, release, tap, gate = ([row[column] for row in rows] for column in (1, 3, 5, 7, 9))
    edges = crossings(times, out, 0.9 * vdd)
    middles = crossings(times, out, 0.5 * vdd)
    periods = [b - a for a, b in zip(middles, middles[1:])]
    figures = {"edges": len(edges)}
    released = crossings(times, release, 0.5 * vdd)
    if released:
        figures["t_release_ns"] = (released[0] - enable) * 1e9
        at = next(i for i, t in enumerate(times) if t >= released[0])
        figures["vr_release_v"] = rail[at]
        figures["vr_min_v"] = min(rail[at:])
    figures["vr_end_v"] = rail[-1]
    held = crossings(times, tap, 0.5 * max(rail))
    if held:
        figures["t_hold_ns"] = (held[0] - enable) * 1e9
    raised = crossings(times, gate, 0.9 * vdd)
    if raised:
        figures["t_gate_ns"] = (raised[0] - enable) * 1e9
    if len(periods) >= 6:
        settled = statistics.mean(periods[-3:])
        figures["period_end_ns"] = settled * 1e9
        figures["first_periods"] = [round(p / settled, 4) for p in periods[:4]]
        for index, edge in enumerate(edges):
            following = [b - a for a, b in zip(edges[index:index + 4], edges[index + 1:index + 4])]
            if len(following) == 3 and all(abs(p / settled - 1) <= 0.2 for p in following):
                figures["t_edge_ns"] = (edge - enable) * 1e9
                break
    figures.setdefault("t_edge_ns", math.nan)
    return figures


# COMMAND LINE
def corner(text):
    process, temp, vdd = text.split(",")
    return process, float(temp) if "." in temp else int(temp), float(vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["oscillation", "startup", "standby", "shifter"])
    parser.add_argument("tag")
    parser.add_argument("--corner", type=corner, action="append", default=[])
    parser.add_argument("--corners", action="store_true", help="the 15 specification corners")
    parser.add_argument("--crossings", action="store_true", help="the four supply and temperature crossings")
    parser.add_argument("--seeds", default="", help="first-last, mismatch samples at the first corner")
    parser.add_argument("--scope", choices=["all", "header", "ring"], default="all")
    parser.add_argument("--set", action="append", default=[], help="FIELD=EXPRESSION on the channel table")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE of a deck parameter")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    table = channel(args.set)
    params = dict(item.split("=", 1) for item in args.param)
    points = args.corner + (CORNERS if args.corners else []) + (CROSSINGS if args.crossings else [])
    points = points or [("tt", 27, 1.2)]
    seeds = [None]
    if args.seeds:
        first, last = map(int, args.seeds.split("-"))
        seeds = list(range(first, last + 1))
    base = RUNS / args.tag
    if base.exists():
        shutil.rmtree(base)
    jobs = [(args.bench, point, seed, base / f"{args.bench}_{point[0]}_{point[1]}_{point[2]}_{seed or 0}", table, args.scope, params)
            for point in points for seed in seeds]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, jobs))
    summary = {"table": repr(table), "settings": args.set, "params": params, "date": time.strftime("%Y-%m-%d %H:%M"), "results": results}
    (base / "results.json").write_text(json.dumps(summary, indent=1))
    for result in results:
        shown = {key: (round(value, 4) if isinstance(value, float) else value) for key, value in result.items()
                 if key not in ("bench", "folder", "scope")}
        print(" ".join(f"{key}={value}" for key, value in shown.items()))
    if args.seeds:
        name = "freq_n_mhz"
        values = [result[name] for result in results if name in result]
        mean = statistics.mean(values)
        print(f"samples={len(values)} mean={mean:.4f} sigma={statistics.stdev(values):.4f} "
              f"sigma/mean={100 * statistics.stdev(values) / mean:.3f} %")


if __name__ == "__main__":
    main()
