import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ring_monitor import sizing

BENCHES = {"ring_nmos": Path("benches/channel_oscillation.sp"), "ring_pmos": Path("benches/pmos_oscillation.sp")}
DECK = "oscillation.sp"
LOG = "oscillation.log"
MODEL = "sg13_lv_nmos"
INNER_DEVICE = "nsg13_lv_nmos"  # the PSP instance inside the kit's subcircuit
GATE, SUPPLY, RAIL = "hg", "vdd", "vr"
BENCH_FIGURES = ("freq_mhz", "idd_ua", "vr_v")
MONITOR_FIGURES = ("freq_n_mhz", "freq_p_mhz", "idd_ua", "vr_n_v", "vr_p_v")
MAY_FAIL = {"probe"}  # the bench's own test for a slow corner, which reruns longer
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)")
CHARGE = re.compile(r"(?i)^\s*meas\s+tran\s+charge(?:_([a-z]))?\s+integ\s+\S+\s+(from=.*)$")
WINDOW = re.compile(r"^\s*from=\s*(\S+)\s+to=\s*(\S+)\s*$")
FAILED_MEASURE = re.compile(r"error:\s*measure\s+(\w+)|\bmeas\w*\s+\w+\s+(\w+)\s.*\bfailed!", re.I)
ERROR = re.compile(r"\berror\b|\bfatal\b|timestep too small|simulation\(s\) aborted", re.I)
PARAMETER = re.compile(r"""[^\s=]+=(?:\{[^{}]*\}|'[^']*'|[^\s{}'"]+)""")
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "mil": 25.4e-6, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    sign: int  # +1 with its drain on VDD, -1 with its drain on VR
    width: float  # um, over all its gate fingers and multipliers
    channel: str = ""  # letter of the monitor's channel, empty in a channel's own netlist


# NETLIST
def base_name(net):
    """The net's name without the piece that RC extraction appends after a double underscore."""
    return net.split("__", 1)[0].lower()


def logical_lines(text, source):
    """Lines with their continuations joined and comments removed, each with its first line's number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.sub(r"(;|\s\$\s).*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{source}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return [(number, line) for number, line in lines]


def subckt_lines(text, cell, source):
    """The element lines of one subcircuit, leaving out those of subcircuits defined inside it."""
    body, depth = None, 0
    for number, line in logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                body, depth = [], 1
            continue
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
            if depth == 0:
                return body
        elif depth == 1:
            body.append((number, line))
    if body is None:
        raise BenchError(f"{source}: no .subckt {cell}")
    raise BenchError(f"{source}: .subckt {cell} has no .ends")


def parse_instance(line, where):
    """Name, nodes, subcircuit and parameters of an X line."""
    if line.count("{") != line.count("}") or line.count("'") % 2:
        raise BenchError(f"{where}: unbalanced braces or quotes: {line}")
    text = re.sub(r"\s*=\s*", "=", line)
    words = []
    while text:
        text = text.lstrip()
        match = PARAMETER.match(text) or re.match(r"\S+", text)
        words.append(match[0])
        text = text[match.end():]
    positional = 0
    while positional < len(words) and "=" not in words[positional]:
        positional += 1
    parameters = words[positional:]
    if positional < 3 or any(not PARAMETER.fullmatch(word) for word in parameters):
        raise BenchError(f"{where}: can't read the instance: {line}")
    values = {}
    for word in parameters:
        key, value = word.split("=", 1)
        if key.lower() in values:
            raise BenchError(f"{where}: {key} is given twice: {line}")
        values[key.lower()] = value
    return words[0], words[1:positional - 1], words[positional - 1], values


def spice_number(text):
    """A plain SPICE number with an optional scale suffix, or None."""
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def finger_width(name, parameters, where):
    """Total width in um, w times m. On the kit's MOSFET w already spans every gate finger, so ng does not count."""
    if "w" not in parameters:
        raise BenchError(f"{where}: {name} has no w")
    width = spice_number(parameters["w"])
    multiplier = spice_number(parameters.get("m", "1"))
    if width is None or width <= 0:
        raise BenchError(f"{where}: can't read the width of {name}: w={parameters['w']}")
    if multiplier is None or multiplier <= 0 or multiplier != int(multiplier):
        raise BenchError(f"{where}: can't read the multiplier of {name}: m={parameters['m']}")
    return width * multiplier * 1e6


def channel_prefix(letter):
    """Magic flattens the monitor, so each channel's nets carry its instance name (xn, xp) in front."""
    return f"x{letter}_" if letter else ""


def header_fingers(text, cell, source="netlist", channel=""):
    """NMOS fingers with the gate on hg, one side on VDD and the other on VR, hg and VR of the given channel."""
    gate_net, rail = (channel_prefix(channel) + net for net in (GATE, RAIL))
    fingers = []
    for number, line in subckt_lines(text, cell, source):
        if line[0].lower() != "x":
            continue
        where = f"{source}:{number}"
        name, nodes, model, parameters = parse_instance(line, where)
        if model.lower() != MODEL:
            continue
        if len(nodes) != 4:
            raise BenchError(f"{where}: {MODEL} needs 4 nodes, {name} has {len(nodes)}")
        drain, gate, source_net = (base_name(net) for net in nodes[:3])
        if gate != gate_net or {drain, source_net} != {SUPPLY, rail}:
            continue
        fingers.append(Finger(name, 1 if drain == SUPPLY else -1, finger_width(name, parameters, where), channel))
    if not fingers:
        raise BenchError(f"{source}: no {MODEL} in {cell} with its gate on {gate_net} between {SUPPLY.upper()} and {rail.upper()}")
    return fingers


def stage_table(cell):
    if cell not in sizing.CHANNELS:
        raise BenchError(f"no stage table for {cell}; there are {', '.join(sorted(sizing.CHANNELS))}")
    return sizing.CHANNELS[cell]


def headers(cell):
    """(channel letter, stage table) of each header in the cell: a channel's own, or one for each channel of the monitor."""
    if cell == sizing.MONITOR:
        return [(letter.lower(), channel) for letter, channel in sizing.MONITOR_CHANNELS.items()]
    return [("", stage_table(cell))]


def checked_fingers(text, cell, source="netlist"):
    """The header fingers, which must add up to the header width of each channel's own stage table."""
    checked = []
    for letter, channel in headers(cell):
        fingers = header_fingers(text, cell, source, letter)
        total = sum(finger.width for finger in fingers)

        # Only float rounding is allowed for. One 5 nm grid step on one finger must already fail.
        if not math.isclose(total, channel.header.w, rel_tol=1e-9):
            names = ", ".join(finger.name for finger in fingers)
            place, table = cell, "the stage table"
            if letter:
                place, table = f"{cell} on {channel_prefix(letter)}{GATE}", f"the stage table of {channel.name}"
            raise BenchError(f"{source}: the header fingers found in {place} ({names}) add up to {total:.6g} um, "
                             f"{table} gives {channel.header.w:.6g} um")
        checked += fingers
    return checked


# DECK
def current_vectors(instance, finger):
    device = f"@n.{instance}.{finger.name}.{INNER_DEVICE}".lower()
    return f"{device}[ids]", f"{device}[sdint]"


def build_deck(bench, header, netlist, cell, fingers):
    """The bench with the kit and the netlist included, and a measure of each finger's drain current."""
    lines = bench.splitlines()
    if not lines:
        raise BenchError("the bench is empty")
    labels = [line.strip().lower() for line in lines]
    instances = [line.split()[0] for line in lines if re.match(rf"(?i)^x\S*\s.*\s{re.escape(cell)}\s*$", line)]
    found = [((match[1] or "").lower(), match[2]) for line in lines if (match := CHARGE.match(line))]
    windows = dict(found)
    channels = sorted({finger.channel for finger in fingers})
    charges = ", ".join(f"charge_{letter}" if letter else "charge" for letter in channels)
    if len(instances) != 1:
        raise BenchError(f"the bench places {len(instances)} instances of {cell}, expected one")
    if ".control" not in labels or "* figures" not in labels or len(found) != len(windows) or sorted(windows) != channels:
        raise BenchError(f"the bench needs a .control line, one charge measure for each header ({charges}) "
                         "and a '* FIGURES' label")

    # Drain currents of PSP are given from the side that acts as drain, so sdint restores the instance's own sense.
    saves, measures = [], ["* HEADER FINGERS"]
    for index, finger in enumerate(fingers, start=1):
        ids, sdint = current_vectors(instances[0], finger)
        saves.append(f"save {ids} {sdint}")
        measures.append(f"let finger_{index} = {ids} * {sdint}")
        measures.append(f"meas tran header_{index} integ finger_{index} {windows[finger.channel]}")
    measures.append("")

    control, label = labels.index(".control"), labels.index("* figures")
    body = lines[1:control + 1] + saves + lines[control + 1:label] + measures + lines[label:]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


# OUTPUT
def read_values(text):
    """Each printed name with its value and the rest of its line, the last one where a name comes twice."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = (match[2], match[3])
    return values


def number(name, word):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"ngspice printed {name} = {word}, not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"ngspice printed {name} = {word}")
    return value


def mean_current(name, value, rest):
    """A charge measure over its window, divided by the window that ngspice printed beside it."""
    window = WINDOW.match(rest)
    if not window:
        raise BenchError(f"ngspice printed {name} without its window")
    start, stop = number(name, window[1]), number(name, window[2])
    if stop <= start:
        raise BenchError(f"the window of {name} runs from {start:g} to {stop:g} s")
    return number(name, value) / (stop - start)


def error_lines(text, allowed=MAY_FAIL):
    found = []
    for line in text.splitlines():
        failed = FAILED_MEASURE.search(line)
        if failed and (failed[1] or failed[2]).lower() in allowed:
            continue
        if ERROR.search(line) or failed:
            found.append(line.strip())
    return found


def figures(code, stdout, stderr, fingers, required=BENCH_FIGURES):
    """The bench's figures and each header's current, from one ngspice run."""
    if code != 0:
        raise BenchError(f"ngspice exited with code {code}")
    errors = error_lines(stdout + "\n" + stderr)
    if errors:
        raise BenchError(f"ngspice: {errors[0]}")
    values = read_values(stdout)
    names = list(required) + [f"header_{index}" for index in range(1, len(fingers) + 1)]
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no {missing[0]}")
    result = {name: number(name, values[name][0]) for name in required}
    currents = [mean_current(f"header_{index}", *values[f"header_{index}"]) for index in range(1, len(fingers) + 1)]
    channels = list(dict.fromkeys(finger.channel for finger in fingers))
    for letter in channels:
        name = f"header_{letter}_ua" if letter else "header_ua"
        result[name] = sum(finger.sign * current for finger, current in zip(fingers, currents) if finger.channel == letter) * 1e6
        if result[name] <= 0:
            raise BenchError(f"header current of {result[name]:.6g} uA is not positive ({name})")
    for letter in channels:
        result[f"header_{letter}_fingers" if letter else "header_fingers"] = sum(finger.channel == letter for finger in fingers)
    return result


# RUN
def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this as a command bench")
    return {name: Path(os.environ[name]) for name in ENVIRONMENT}


def read_file(path, what):
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"can't read the {what} {path}: {error.strerror}") from None


def write_file(path, text):
    try:
        path.write_text(text)
    except OSError as error:
        raise BenchError(f"can't write {path}: {error.strerror}") from None


def run_ngspice(folder):
    # One thread, because signoff runs the corners side by side.
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=env, capture_output=True, text=True, errors="replace")
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    write_file(folder / LOG, done.stdout + done.stderr)
    return done.returncode, done.stdout, done.stderr


def bench_of(cell, given=None):
    """The given bench, or else the cell's own."""
    headers(cell)
    if given is not None:
        return given
    if cell not in BENCHES:
        raise BenchError(f"{cell} has no bench of its own; give --bench")
    return BENCHES[cell]


def measure(cell, bench_path=None):
    bench_path = bench_of(cell, bench_path)
    paths = environment()
    netlist = read_file(paths["SIGNOFF_NETLIST"], "netlist")
    read_file(paths["SIGNOFF_HEADER"], "header")
    fingers = checked_fingers(netlist, cell, str(paths["SIGNOFF_NETLIST"]))
    bench = read_file(bench_path.resolve(), "bench")
    deck = build_deck(bench, paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], cell, fingers)
    folder = paths["SIGNOFF_DIR"]
    write_file(folder / DECK, deck)
    return figures(*run_ngspice(folder), fingers, MONITOR_FIGURES if cell == sizing.MONITOR else BENCH_FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ring_monitor.oscillation")
    parser.add_argument("--cell", default="ring_nmos")
    parser.add_argument("--bench", type=Path, help="the deck around the cell; by default the cell's own")
    options = parser.parse_args(argv)
    try:
        result = measure(options.cell, options.bench)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
