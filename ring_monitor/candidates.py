import argparse
import dataclasses
import json
import math
import re
import shlex
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ring_monitor import kit, sizing
from ring_monitor.sizing import Channel, Size

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).with_suffix(".sp")
RUNS = ROOT / "build" / "sizing"
FIGURES = ("freq_mhz", "idd_ua", "header_ua", "vr_v")
TIMEOUT = 600  # s, one run


# POINTS
@dataclass(frozen=True)
class Point:
    name: str
    process: str
    temp: int
    vdd: float
    tsettle: str  # counting starts here, after the run latch has opened
    tstop: str  # the run ends here at the latest


# The five process corners at 27 C, the two hot corners where the two rings come closest, and the slow cold
# low-supply crossing where the slower ring is slowest. The run latch opens 67 to 81 ns after EN at 27 C and 125 C
# on the schematic, and about 250 ns after EN at ss, -40 C and 1.08 V, where one period of a 51-stage
# PMOS-weighted ring is about 345 ns.
POINTS = tuple(Point(f"{process}_27", process, 27, 1.2, "130n", "900n")
               for process in ("tt", "ss", "ff", "sf", "fs")) + (
    Point("sf_125", "sf", 125, 1.2, "130n", "900n"),
    Point("ff_125", "ff", 125, 1.2, "130n", "900n"),
    Point("ss_m40_1v08", "ss", -40, 1.08, "450n", "2500n"),
)
POINT = {point.name: point for point in POINTS}
CORNERS = tuple(POINT)
TYPICAL = "tt_27"  # the point of the current and the mismatch draws
SEPARATION_CORNERS = ("tt_27", "ss_27", "ff_27", "sf_27", "fs_27", "sf_125", "ff_125")

# TARGETS
CURRENT_LIMIT_UA = 16.0  # both channels at tt_27, after extraction
FREQUENCY_SEPARATION = 0.20  # at every corner of SEPARATION_CORNERS, after extraction
SLOWER_RING_MHZ = {"tt_27": 18.0, "ss_m40_1v08": 4.0}  # the slower ring's frequency after extraction (design review D5)
SKEW_SEPARATION = 0.20  # of r = f_nmos / f_pmos between fs_27 and sf_27
MISMATCH_LIMIT_PCT = 0.75  # sigma/mean of each ring at tt_27, after extraction

# Extracted over schematic figures at tt_27. The current is the two channels' sum in the sign-off run of commit c431f37
# over the sizing run's N1 and P6. The spread is scaled by each ring's own ratio (Design study of the PMOS-weighted
# channel, Mismatch), and a ring without one is refused rather than given the other's.
CURRENT_EXTRACTION = (9.37 + 5.61) / (7.41 + 4.52)

# Extracted over schematic frequency of each ring at tt_27: the sign-off run of commit 86541a7 (ring_nmos 32.5014 MHz,
# ring_pmos 12.2797 MHz) over the sizing run's N1 and P6 (45.30 and 13.47 MHz). A ring without one is refused.
# For the 31-stage ring_pmos the estimate read 1.8 % high at tt_27 and 6.5 % high at ss, -40 C and 1.08 V
# (Design study of the PMOS-weighted channel, After extraction).
FREQUENCY_EXTRACTION = {
    "ring_nmos": 32.5014 / 45.30,
    "ring_pmos": 12.2797 / 13.47,
}
MISMATCH_EXTRACTION = {
    "ring_nmos": 0.64 / 0.44,  # first ring_nmos, before the run latch: 24 extracted draws over 40 on the schematic
    "ring_pmos": 0.384 / 0.390,  # 24 extracted draws of the table of commit c431f37 over P6's 20 in the sizing run
}

# A change to a signed-off table costs a new sign-off, so pairs that keep it are tried first.
SIGNED_OFF = {"ring_nmos": sizing.RING_NMOS}

VALUE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
ERROR = re.compile(r"\berror\b|\bfatal\b|timestep too small|simulation\(s\) aborted", re.I)
PROBE = re.compile(r"measure\s+probe\b|\bmeas tran probe\b", re.I)  # the deck's own test for a slow corner


class SizingError(Exception):
    pass


# CANDIDATES
def variant(table, **changes):
    """The table with some fields replaced, its tap kept at the same distance from the last stage."""
    if "stages" in changes and "tap" not in changes:
        changes["tap"] = table.tap - (table.stages - changes["stages"])
    return dataclasses.replace(table, **changes)


# Every candidate sets each field that the search varies, so the list stays the same once a choice is committed.
NMOS_CANDIDATES = {
    "N1": variant(sizing.RING_NMOS, stages=51, stack=3, header=Size(14.0, 4.5, 4)),
    "N2": variant(sizing.RING_NMOS, stages=51, stack=4, header=Size(14.0, 4.5, 4)),
    "N3": variant(sizing.RING_NMOS, stages=51, stack=3, header=Size(12.0, 5.25, 4)),
}

PMOS_CANDIDATES = {
    "P1": variant(sizing.RING_PMOS, stages=51, stack=3, ring_n=Size(0.9, 0.13), header=Size(14.0, 4.5, 4)),
    "P2": variant(sizing.RING_PMOS, stages=51, stack=3, ring_n=Size(1.2, 0.13), header=Size(14.0, 4.5, 4)),
    "P3": variant(sizing.RING_PMOS, stages=51, stack=4, ring_n=Size(1.2, 0.13), header=Size(12.0, 5.25, 4)),
    "P4": variant(sizing.RING_PMOS, stages=51, stack=4, ring_n=Size(1.5, 0.13), header=Size(12.0, 5.25, 4)),
    "P5": variant(sizing.RING_PMOS, stages=51, stack=4, ring_n=Size(1.2, 0.13), header=Size(10.0, 6.3, 4)),
    "P6": variant(sizing.RING_PMOS, stages=51, stack=4, ring_n=Size(1.5, 0.13), header=Size(10.0, 6.3, 4)),
    "P7": variant(sizing.RING_PMOS, stages=41, stack=4, ring_n=Size(1.2, 0.13), header=Size(10.0, 6.3, 4)),
    # P6 with fewer stages, for the slower ring's speed (design review D5)
    **{f"P{8 + k}": variant(sizing.RING_PMOS, stages=stages, stack=4, ring_n=Size(1.5, 0.13), header=Size(10.0, 6.3, 4))
       for k, stages in enumerate((37, 35, 33, 31, 29, 27, 25))},
}


# RUNS
def simulator(folder):
    """Environment for ngspice runs below the folder, and the kit's MOS corner library."""
    try:
        return kit.simulator(folder), kit.models()
    except kit.KitError as error:
        raise SizingError(str(error)) from None


@dataclass(frozen=True)
class Job:
    cell: str
    netlist: str  # the cell's subcircuit
    point: Point
    seed: int | None  # mismatch sample, or None for the corner alone
    folder: Path


def deck(job, library):
    title, rest = DECK.read_text().split("\n", 1)
    if rest.count(" CHANNEL\n") != 1:
        raise SizingError(f"{DECK.name} must instantiate CHANNEL exactly once")
    point = job.point
    section = f"mos_{point.process}" + ("_mismatch" if job.seed else "")
    models = (f".lib {library} {section}\n.option klu seed={job.seed or 1}\n.temp {point.temp}\n"
              f".param vdd={point.vdd} tsettle={point.tsettle} tstop={point.tstop}\n.include {job.cell}.spi\n")
    return f"{title}\n{models}{rest.replace(' CHANNEL', ' ' + job.cell)}"


def read_figures(text):
    """The deck's printed figures, which must all be there exactly once, as positive numbers, after a clean run."""
    for line in text.splitlines():
        if ERROR.search(line) and not PROBE.search(line):
            raise SizingError(f"ngspice reports: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in found:
            raise SizingError(f"{match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise SizingError(f"{match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"{match[1]} is not a positive number: {match[2]}")
        found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SizingError(f"no {', '.join(missing)} in the output")
    return found


def new_job(key, table, point, seed, base):
    name = f"{key}_{table.name}_" + (f"mc_{seed}" if seed else point.name)
    return Job(table.name, sizing.spice(table), point, seed, base / name)


def run(job, environment, library):
    """One ngspice run in its own folder, giving its figures or the reason it has none."""
    folder = job.folder
    folder.mkdir(parents=True)
    (folder / f"{job.cell}.spi").write_text(job.netlist)
    (folder / "deck.sp").write_text(deck(job, library))
    start = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return {"error": f"no result within {TIMEOUT} s", "folder": str(folder)}
    seconds = round(time.time() - start, 1)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    try:
        if done.returncode:
            raise SizingError(f"ngspice exits with {done.returncode}")
        figures = read_figures(done.stdout + done.stderr)
    except SizingError as error:
        return {"error": f"{error}, see {folder / 'run.log'}", "seconds": seconds, "folder": str(folder)}
    return {**figures, "seconds": seconds, "folder": str(folder)}


def run_all(jobs, workers, environment, library):
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda item: run(item, environment, library), jobs))


# TARGETS
@dataclass
class Verdict:
    target: str
    value: object  # a figure, or whether a condition holds
    limit: float | None
    kind: str  # most, least or holds
    note: str = ""

    @property
    def margin(self):
        """Distance from the limit as a fraction of the limit, at least zero when met."""
        if self.kind == "holds":
            return math.inf if self.value is True else -math.inf
        if self.value is None:
            return -math.inf
        if self.kind == "most":
            return (self.limit - self.value) / self.limit
        if self.kind == "least":
            return (self.value - self.limit) / self.limit
        raise SizingError(f"{self.target}: unknown kind of limit {self.kind}")

    @property
    def passed(self):
        return self.margin >= 0


@dataclass
class Pair:
    nmos: str
    pmos: str
    verdicts: list = field(default_factory=list)

    @property
    def misses(self):
        return [verdict for verdict in self.verdicts if not verdict.passed]

    @property
    def score(self):
        """The smallest margin over the targets judged so far."""
        return min(verdict.margin for verdict in self.verdicts)


def separation(first, second):
    return abs(first - second) / max(first, second)


def own_ratio(ratios, channel, kind, figure):
    """The ring's own extracted over schematic figure; a ring without one is refused rather than given another's."""
    if channel not in ratios:
        raise SizingError(f"{channel} has no {kind} of its own for its {figure}")
    return ratios[channel]


def extraction(channel):
    return own_ratio(FREQUENCY_EXTRACTION, channel, "extraction ratio", "frequency")


def corner_verdicts(nmos, pmos):
    """Targets of two channels judged on their corner figures, {corner: {figure: value}} each.

    Frequencies are judged after extraction, estimated as each ring's schematic figure times its own ratio."""
    estimated = {}
    for channel, figures in (("ring_nmos", nmos), ("ring_pmos", pmos)):
        missing = [corner for corner in CORNERS if corner not in figures]
        if missing:
            raise SizingError(f"{channel} has no figures at {', '.join(missing)}")
        ratio = extraction(channel)
        estimated[channel] = {corner: figures[corner]["freq_mhz"] * ratio for corner in CORNERS}
    n, p = estimated["ring_nmos"], estimated["ring_pmos"]
    verdicts = []

    schematic = nmos[TYPICAL]["idd_ua"] + pmos[TYPICAL]["idd_ua"]
    verdicts.append(Verdict("current", schematic * CURRENT_EXTRACTION, CURRENT_LIMIT_UA, "most",
                            f"schematic sum {schematic:.3f} uA"))

    apart = {corner: separation(n[corner], p[corner]) for corner in SEPARATION_CORNERS}
    closest = min(SEPARATION_CORNERS, key=lambda corner: apart[corner])
    verdicts.append(Verdict("frequency separation", apart[closest], FREQUENCY_SEPARATION, "least",
                            f"closest at {closest}"))
    faster = {corner: n[corner] > p[corner] for corner in CORNERS}
    same = len(set(faster.values())) == 1
    leader = "ring_nmos" if faster[TYPICAL] else "ring_pmos"
    verdicts.append(Verdict("same ring faster", same, None, "holds",
                            f"{leader} at every corner" if same else "ratio_np crosses 1"))

    for corner, target in SLOWER_RING_MHZ.items():
        slower, schematic = ("ring_nmos", nmos) if n[corner] < p[corner] else ("ring_pmos", pmos)
        verdicts.append(Verdict(f"slower ring {corner}", min(n[corner], p[corner]), target, "least",
                                f"{slower}, schematic {schematic[corner]['freq_mhz']:.3f} MHz"))

    ratio_fs = n["fs_27"] / p["fs_27"]
    ratio_sf = n["sf_27"] / p["sf_27"]
    verdicts.append(Verdict("skew separation", separation(ratio_fs, ratio_sf), SKEW_SEPARATION, "least",
                            f"r_fs {ratio_fs:.4f}, r_sf {ratio_sf:.4f}"))
    verdicts.append(Verdict("skew sense", ratio_fs > ratio_sf, None, "holds",
                            "r_fs above r_sf" if ratio_fs > ratio_sf else "r_fs not above r_sf"))
    return verdicts


def spread(frequencies):
    """Schematic sigma/mean in %, from at least two samples."""
    if len(frequencies) < 2:
        raise SizingError(f"{len(frequencies)} mismatch samples, too few for a sigma")
    return 100 * statistics.stdev(frequencies) / statistics.mean(frequencies)


def uplift(channel):
    return own_ratio(MISMATCH_EXTRACTION, channel, "extraction uplift", "mismatch")


def mismatch_verdict(channel, samples):
    """Sigma/mean after extraction from the sample runs, failed when any run has no frequency."""
    factor = uplift(channel)
    failed = [sample for sample in samples if "freq_mhz" not in sample]
    if failed:
        return Verdict(f"mismatch {channel}", None, MISMATCH_LIMIT_PCT, "most",
                       f"{len(failed)} of {len(samples)} samples failed")
    schematic = spread([sample["freq_mhz"] for sample in samples])
    return Verdict(f"mismatch {channel}", schematic * factor, MISMATCH_LIMIT_PCT, "most",
                   f"schematic {schematic:.3f} % of {len(samples)} samples")


def ranked(pairs, kept=None):
    """Fewest misses first, then fewest changed signed-off tables, then the largest smallest margin.

    kept holds the candidates that leave a signed-off table as it is, or that belong to a channel not signed off;
    without it no pair counts as changing one."""
    def changes(pair):
        return 0 if kept is None else sum(key not in kept for key in (pair.nmos, pair.pmos))
    return sorted(pairs, key=lambda pair: (len(pair.misses), changes(pair), -pair.score))


# TABLE TEXT
def size_text(size):
    return f"Size({size.w!r}, {size.l!r}" + (f", {size.ng})" if size.ng != 1 else ")")


def table_text(variable, table):
    """The table as sizing.py writes it, with the fields that differ from the defaults."""
    lines = [f"{variable} = Channel("]
    for item in dataclasses.fields(Channel):
        value = getattr(table, item.name)
        if item.default is not dataclasses.MISSING and value == item.default:
            continue
        text = size_text(value) if isinstance(value, Size) else repr(value).replace("'", '"')
        lines.append(f"    {item.name}={text},")
    return "\n".join(lines + [")"])


def describe(table):
    text = f"{table.stages} stages, stack {table.stack}, header {table.header.w:g}/{table.header.l:g}"
    if table.weighted == "pmos":
        text += f", pull-down {table.ring_n.w:g}/{table.ring_n.l:g}"
    return text


# REPORT
def figure_text(verdict):
    if verdict.kind == "holds":
        return "yes" if verdict.value else "no"
    if verdict.value is None:
        return "none"
    if verdict.target == "current":
        return f"{verdict.value:.2f} uA"
    if verdict.target.startswith("mismatch"):
        return f"{verdict.value:.3f} %"
    if verdict.target.startswith("slower ring"):
        return f"{verdict.value:.2f} MHz"
    return f"{100 * verdict.value:.1f} %"


def print_channel(key, table, results, committed):
    print(f"{key} {table.name}: {describe(table)}{' (committed)' if committed else ''}")
    for corner in CORNERS:
        result = results[key][corner]
        if "error" in result:
            print(f"  {corner:12s} run failed: {result['error']}")
        else:
            estimate = result["freq_mhz"] * extraction(table.name)
            print(f"  {corner:12s} {result['freq_mhz']:8.3f} MHz ({estimate:7.3f} extracted)"
                  f"  {result['idd_ua']:6.3f} uA supply  {result['header_ua']:6.3f} uA header  VR {result['vr_v']:.3f} V")


def print_pairs(pairs, kept):
    names = ["current", "frequency separation", "same ring faster", "slower ring tt_27", "slower ring ss_m40_1v08",
             "skew separation", "skew sense"]
    print(f"{'pair':8s} {'current':>9s} {'apart':>7s} {'1 side':>7s} {'slow tt':>10s} {'slow cold':>10s} {'skew':>7s} "
          f"{'sense':>6s} {'sigma n':>8s} {'sigma p':>8s}  verdict")
    for pair in pairs:
        found = {verdict.target: figure_text(verdict) for verdict in pair.verdicts}
        cells = [found[name] for name in names]
        verdict = "meets every target" if not pair.misses else "misses " + ", ".join(v.target for v in pair.misses)
        if pair.nmos not in kept or pair.pmos not in kept:
            verdict += ", changes a signed-off table"
        print(f"{pair.nmos + '+' + pair.pmos:8s} {cells[0]:>9s} {cells[1]:>7s} {cells[2]:>7s} {cells[3]:>10s} "
              f"{cells[4]:>10s} {cells[5]:>7s} {cells[6]:>6s} {found.get('mismatch ring_nmos', '-'):>8s} "
              f"{found.get('mismatch ring_pmos', '-'):>8s}  {verdict}")


def print_verdicts(pair):
    for item in pair.verdicts:
        print(f"  {item.target:22s} {figure_text(item):>10s}  {'pass' if item.passed else 'MISS'}  {item.note}")


# COMMAND LINE
def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m ring_monitor.candidates")
    parser.add_argument("tag", nargs="?", default="size", help="run folder below --runs")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs side by side")
    parser.add_argument("--samples", type=int, default=20, help="mismatch seeds 1 to N for each sampled ring")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--force", action="store_true", help="replace an existing run folder")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2")

    # Each ring's spread and frequency need its own ratios, so a candidate without them is refused before any run.
    candidates = {**NMOS_CANDIDATES, **PMOS_CANDIDATES}
    try:
        for name in sorted({table.name for table in candidates.values()}):
            uplift(name)
            extraction(name)
    except SizingError as error:
        print(error, file=sys.stderr)
        return 1

    base = (args.runs / args.tag).resolve()
    if not kit.fresh_folder(base, args.force):
        print(f"{base} exists, give --force to replace it", file=sys.stderr)
        return 1
    try:
        environment, library = simulator(base)
    except SizingError as error:
        print(error, file=sys.stderr)
        return 1
    started = time.time()
    kept = {key for key, table in candidates.items() if SIGNED_OFF.get(table.name, table) == table}

    # CORNERS
    keys = [(key, corner) for key in candidates for corner in CORNERS]
    jobs = [new_job(key, candidates[key], POINT[corner], None, base) for key, corner in keys]
    results = {key: {} for key in candidates}
    for (key, corner), result in zip(keys, run_all(jobs, args.jobs, environment, library)):
        results[key][corner] = result
    failed = [result["error"] for figures in results.values() for result in figures.values() if "error" in result]
    committed = {sizing.RING_NMOS, sizing.RING_PMOS}
    for key, table in candidates.items():
        print_channel(key, table, results, table in committed)
    print()

    # PAIRS
    complete = {key for key in candidates if all("error" not in results[key][corner] for corner in CORNERS)}
    pairs = []
    for nmos in NMOS_CANDIDATES:
        for pmos in PMOS_CANDIDATES:
            if nmos in complete and pmos in complete:
                pairs.append(Pair(nmos, pmos, corner_verdicts(results[nmos], results[pmos])))

    # MISMATCH, BEST FIRST
    sampled, chosen = {}, None
    for pair in ranked([pair for pair in pairs if not pair.misses], kept):
        wanted = [(key, seed) for key in (pair.nmos, pair.pmos) if key not in sampled
                  for seed in range(1, args.samples + 1)]
        jobs = [new_job(key, candidates[key], POINT[TYPICAL], seed, base) for key, seed in wanted]
        draws = run_all(jobs, args.jobs, environment, library)
        for key in dict(wanted):
            samples = [draw for (owner, _), draw in zip(wanted, draws) if owner == key]
            failed += [sample["error"] for sample in samples if "error" in sample]
            sampled[key] = (samples, mismatch_verdict(candidates[key].name, samples))
        pair.verdicts += [sampled[pair.nmos][1], sampled[pair.pmos][1]]
        if not pair.misses:
            chosen = pair
            break

    print_pairs(ranked(pairs, kept), kept)
    print()
    best = chosen or (ranked(pairs, kept)[0] if pairs else None)
    if best is None:
        print("no pair of candidates has figures at every corner, so none is chosen")
    elif chosen:
        print(f"chosen: {chosen.nmos} + {chosen.pmos}, which meets every target")
    else:
        drawn = any(verdict.target.startswith("mismatch") for verdict in best.verdicts)
        print(f"no pair meets every target; best: {best.nmos} + {best.pmos}, which misses "
              f"{', '.join(v.target for v in best.misses)}{'' if drawn else ', mismatch not drawn'}")
    if best:
        if best.nmos not in kept:
            print(f"the choice changes the signed-off ring_nmos table ({best.nmos})")
        print_verdicts(best)
        print()
        print(table_text("RING_NMOS", candidates[best.nmos]))
        print()
        print(table_text("RING_PMOS", candidates[best.pmos]))
    minutes = (time.time() - started) / 60
    print(f"\nrun folder {base}, {minutes:.1f} min")

    # RECORD
    record = {
        "command": shlex.join(["python3", "-m", "ring_monitor.candidates", *argv]),
        "date": time.strftime("%Y-%m-%d %H:%M"),
        "commit": git("rev-parse", "HEAD"),
        "uncommitted": git("diff", "--name-only", "HEAD").split(),
        "minutes": round(minutes, 1),
        "candidates": {key: repr(table) for key, table in candidates.items()},
        "corners": results,
        "samples": {key: samples for key, (samples, _) in sampled.items()},
        "pairs": [{"nmos": pair.nmos, "pmos": pair.pmos, "verdicts": [dataclasses.asdict(v) for v in pair.verdicts]}
                  for pair in ranked(pairs, kept)],
        "chosen": [chosen.nmos, chosen.pmos] if chosen else None,
        "best": [best.nmos, best.pmos] if best else None,
    }
    (base / "results.json").write_text(json.dumps(record, indent=1))
    for error in failed:
        print(f"run failed: {error}", file=sys.stderr)
    if failed or best is None:
        return 1
    return 0 if chosen else 2


if __name__ == "__main__":
    raise SystemExit(main())
