"""Runs the channel study decks over corners, seeds and table variants."""
import argparse
import dataclasses
import hashlib
import json
import os
import re
import shlex
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
from ring_monitor import kit, measure, sizing  # noqa: E402
from ring_monitor.sizing import Size  # noqa: E402

MODELS = kit.models().parent
RUNS = ROOT / "build" / "study"
BENCHES = ["oscillation", "startup", "standby", "shifter", "stop", "flush"]
CORNERS = [(process, temp, 1.2) for process in ("tt", "ss", "ff", "sf", "fs") for temp in (-40, 27, 125)]
CROSSINGS = [("ss", -40, 1.08), ("sf", -40, 1.08), ("ff", 125, 1.08), ("ff", 125, 1.32)]
VALUE = re.compile(r"^(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*) = ([-+0-9.eE]+)\s*$")  # print lines only, not meas lines
PHASE = re.compile(r"^stop (phase=.*)$")
MEASURED = ("t_edge_ns", "early_period_error", "t_release_ns", "vr_held_v", "vr_release_v", "t_rail_ns", "settled_period_ns")
FAILURE = re.compile(r"(?im)^\s*error|timestep too small|simulation\(s\) aborted")


# CHANNEL VARIANTS
def channel(settings, name="ring_nmos"):
    table = sizing.CHANNELS[name]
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
def header(process, temp, vdd, seed, solver, cell="ring_nmos"):
    section = f"mos_{process}" + ("_mismatch" if seed else "")
    option = " klu" if solver == "klu" else ""
    # The PMOS-weighted channel's benches shunt every node with 100 Gohm, so that the inner nodes of its PMOS stacks,
    # with no voltage across them in standby, do not leave the operating point singular at the cold corners (design
    # study of the PMOS-weighted channel, Operating point at the cold corners).
    shunt = " rshunt=1e11" if sizing.CHANNELS[cell].weighted == "pmos" else ""
    return (f".lib {MODELS}/cornerMOSlv.lib {section}\n"
            f".option seed={seed or 1}{option}{shunt}\n.temp {temp}\n.param vdd={vdd}\n.include {cell}.spi\n")


def deck(bench, params, cell="ring_nmos"):
    """The study deck with its parameters set, written for ring_nmos and turned to the given cell."""
    text = (HERE / f"{bench}.sp").read_text()
    title, rest = re.sub(r"\bring_nmos\b", cell, text).split("\n", 1)
    # The decks probe ring_nmos's last ring node, which is another node in ring_pmos.
    written, last = (sizing.ring_node(sizing.CHANNELS[name].stages - 1) for name in ("ring_nmos", cell))
    rest = rest.replace(f"xdut.{written}", f"xdut.{last}")
    for name, value in params.items():
        rest, count = re.subn(rf"(?m)(^\.param .*\b{name}=)\S+", rf"\g<1>{value}", rest)
        if count != 1:
            raise SystemExit(f"{bench}.sp has no parameter {name}")
    return title, rest


def simulator(folder):
    """Environment for ngspice runs below the folder, with the kit's init file on one thread."""
    return kit.simulator(folder, "set norefvalue")


def run(job):
    bench, (process, temp, vdd), seed, folder, table, scope, params, environment, solver = job
    folder.mkdir(parents=True)
    text = netlist(table, scope)
    (folder / f"{table.name}.spi").write_text(text)
    title, rest = deck(bench, params, table.name)
    (folder / "deck.sp").write_text(f"{title}\n{header(process, temp, vdd, seed, solver, table.name)}{rest}")
    start = time.time()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    seconds = time.time() - start
    (folder / "run.log").write_text(done.stdout + done.stderr)
    result = {"bench": bench, "channel": table.name, "process": process, "temp": temp, "vdd": vdd, "seed": seed,
              **params, "seconds": round(seconds, 1), "netlist": hashlib.sha1(text.encode()).hexdigest()[:12],
              "folder": str(folder)}
    phases = []
    for line in done.stdout.splitlines():
        match = VALUE.match(line)
        if match and match[1] not in result:
            result[match[1]] = float(match[2])
        match = PHASE.match(line)
        if match:
            phases.append({key: float(value) for key, value in (item.split("=") for item in match[1].split())})
    if phases:
        result["phases"] = phases
    if done.returncode or FAILURE.search(done.stdout + done.stderr):
        result["ngspice"] = f"failed, see {folder / 'run.log'}"
    return measured(result)


def measured(result):
    """The run with its waveform figures measured afresh, and its error line if any."""
    result = {key: value for key, value in result.items() if key != "error"}
    errors = [f"ngspice {result['ngspice']}"] if "ngspice" in result else []
    if result["bench"] == "startup":
        for key in MEASURED:
            result.pop(key, None)
        for figures in (measure.startup, study_figures):
            try:
                result.update(figures(Path(result["folder"])))
            except measure.MeasureError as error:
                errors.append(str(error))
    if errors:
        result["error"] = "; ".join(errors)
    return result


def measure_version():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    version = git("log", "-1", "--format=%h", "--", "ring_monitor/measure.py").stdout.strip()
    changed = git("diff", "--quiet", "HEAD", "--", "ring_monitor/measure.py").returncode
    return version + (" with uncommitted changes" if changed else "")


# START-UP FIGURES
def crossings(times, values, level, after):
    return [time for time in measure.crossings(times, values, level) if time > after]


def first(found, what):
    if not found:
        raise measure.MeasureError(f"{what} never crosses its level")
    return found[0]


def study_figures(folder):
    """Release, rail and settled period, which the sign-off does not measure."""
    times, out, enable, supply = measure.read_wrdata(folder / "startup.txt", ["v(out)", "v(en)", "v(vdd)"])
    _, rail, release, _, _ = measure.read_wrdata(folder / "nodes.txt", ["v(xdut.vr)", "v(xdut.d)", "v(xdut.tapb)", "v(xdut.hg)"])
    vdd = max(supply)
    enabled = first(crossings(times, enable, vdd / 2, 0), "EN")
    released = first(crossings(times, release, vdd / 2, enabled), "d")
    held = rail[next(index for index, t in enumerate(times) if t >= (enabled + released) / 2)]
    figures = {"t_release_ns": (released - enabled) * 1e9, "vr_held_v": held,
               "vr_release_v": rail[next(index for index, t in enumerate(times) if t >= released)],
               "t_rail_ns": (first(crossings(times, rail, 0.9 * held, enabled), "VR") - enabled) * 1e9}
    edges = crossings(times, out, vdd / 2, released)
    if len(edges) < 4:
        raise measure.MeasureError(f"{len(edges)} OUT edges after the release, too few for a period")
    figures["settled_period_ns"] = (edges[-1] - edges[-4]) / 3 * 1e9
    return figures


# SUMMARY
def summary(results, swept=""):
    """Least and greatest of every figure over the runs, with the run that gives each."""
    lines = []
    names = {key: None for result in results for key, value in result.items()
             if isinstance(value, float) and key not in ("vdd", "seconds")}
    for name in names:
        found = [(result[name], label(result, swept)) for result in results if name in result]
        if found:
            least, greatest = min(found), max(found)
            lines.append(f"{name}: {least[0]:.6g} ({least[1]}) to {greatest[0]:.6g} ({greatest[1]})")
    return lines


def label(result, swept=""):
    text = f"{result['process']}_{result['temp']}_{result['vdd']}"
    if result["seed"]:
        text += f" seed {result['seed']}"
    if swept:
        text += f" {swept}={result[swept]}"
    return text


# COMMAND LINE
def corner(text):
    process, temp, vdd = text.split(",")
    return process, float(temp) if "." in temp else int(temp), float(vdd)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("tag")
    parser.add_argument("--channel", choices=sorted(sizing.CHANNELS), default="ring_nmos")
    parser.add_argument("--corner", type=corner, action="append", default=[], help="PROCESS,TEMP,VDD, such as ss,-40,1.08")
    parser.add_argument("--corners", action="store_true", help="the 15 specification corners")
    parser.add_argument("--crossings", action="store_true", help="the four supply and temperature crossings")
    parser.add_argument("--seeds", default="", help="first-last, mismatch samples at every corner")
    parser.add_argument("--scope", choices=["all", "header", "ring"], default="all")
    parser.add_argument("--set", action="append", default=[], help="FIELD=EXPRESSION on the channel table")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE of a deck parameter")
    parser.add_argument("--sweep", default="", help="NAME=V1,V2,... one run of the deck for each value")
    parser.add_argument("--solver", choices=["klu", "sparse"], default="klu", help="sparse: ngspice's default solver")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder that holds the run folder TAG")
    parser.add_argument("--force", action="store_true", help="replace an existing run folder")
    parser.add_argument("--remeasure", action="store_true", help="measure the stored waveforms of the run again")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    table = channel(args.set, args.channel)
    params = dict(item.split("=", 1) for item in args.param)
    points = args.corner + (CORNERS if args.corners else []) + (CROSSINGS if args.crossings else [])
    points = points or [("tt", 27, 1.2)]
    seeds = [None]
    if args.seeds:
        lowest, highest = map(int, args.seeds.split("-"))
        seeds = list(range(lowest, highest + 1))
    variants = [params]
    if args.sweep:
        name, values = args.sweep.split("=", 1)
        variants = [dict(params, **{name: value}) for value in values.split(",")]
    for variant in variants:
        deck(args.bench, variant, table.name)

    base = (args.runs / args.tag).resolve()
    if args.remeasure:
        try:
            record = json.loads((base / "results.json").read_text())
        except (OSError, json.JSONDecodeError) as error:
            print(f"can't read the record of {base}: {error}", file=sys.stderr)
            return 1
        record["results"] = [measured(result) for result in record["results"]]
        record["remeasured"] = {"command": command(argv), "date": time.strftime("%Y-%m-%d %H:%M"), "measure": measure_version()}
        (base / "results.json").write_text(json.dumps(record, indent=1))
        return report(record)
    if not kit.fresh_folder(base, args.force):
        print(f"{base} exists, give --force to replace it", file=sys.stderr)
        return 1
    environment = simulator(base)

    jobs = []
    for point in points:
        for seed in seeds:
            for variant in variants:
                name = f"{args.bench}_{point[0]}_{point[1]}_{point[2]}_{seed or 0}"
                if args.sweep:
                    swept = args.sweep.split("=")[0]
                    name += f"_{swept}_{variant[swept]}"
                jobs.append((args.bench, point, seed, base / name, table, args.scope, variant, environment, args.solver))
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, jobs))

    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    record = {"command": command(argv), "commit": commit, "measure": measure_version(), "table": repr(table),
              "sweep": args.sweep.split("=")[0],
              "date": time.strftime("%Y-%m-%d %H:%M"), "results": results}
    (base / "results.json").write_text(json.dumps(record, indent=1))
    return report(record)


def command(argv):
    return {"line": shlex.join(["python3", os.path.relpath(__file__), *argv]), "cwd": os.getcwd()}


def report(record):
    results = record["results"]
    for result in results:
        shown = {key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in result.items()
                 if key not in ("bench", "folder", "phases")}
        print(" ".join(f"{key}={value}" for key, value in shown.items()))
        for phase in result.get("phases", []):
            print("  " + " ".join(f"{key}={value:.6g}" for key, value in phase.items()))
    swept = record.get("sweep", "")
    for line in summary(results, swept):
        print(line)
    frequencies = [result["freq_n_mhz"] for result in results if result["seed"] and "freq_n_mhz" in result]
    if len(frequencies) > 1:
        mean, sigma = statistics.mean(frequencies), statistics.stdev(frequencies)
        print(f"samples={len(frequencies)} mean={mean:.4f} sigma={sigma:.4f} sigma/mean={100 * sigma / mean:.3f} %")
    failed = [result for result in results if "error" in result]
    for result in failed:
        print(f"error at {label(result, swept)}: {result['error']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
