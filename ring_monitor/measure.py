"""Measurements on written waveforms, run as post scripts of the benches."""
import math
import os
import sys
from pathlib import Path

EDGE_LEVEL = 0.9  # of the supply, rising
LOW_LEVEL = 0.1  # the output must fall below this between counted edges
PERIOD_TOLERANCE = 0.2
JUDGED_PERIODS = 3  # after the start-up edge, and the early periods after EN
REFERENCE_PERIODS = 3  # the last periods of the record, after the judged ones
REFERENCE_DRIFT = 0.02  # spread of the reference periods over their mean
LIMIT_NS = 1000.0


class MeasureError(Exception):
    pass


class NotSettled(MeasureError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    header = [name.lower() for name in lines[0]]
    wanted = ["time"] + [name.lower() for name in names]
    if header != wanted:
        raise MeasureError(f"{path}: columns {' '.join(header)}, expected {' '.join(wanted)}")
    columns = [[] for _ in wanted]
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(wanted):
            raise MeasureError(f"{path}:{number}: {len(words)} values, expected {len(wanted)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    time = columns[0]
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not rise through the file")
    return columns


def crossing_time(time, values, index, level):
    """Time where the signal passes the level between samples index - 1 and index."""
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def crossings(time, values, level, rising=True):
    """Interpolated times where the signal passes the level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            found.append(crossing_time(time, values, index, level))
    return found


def full_swing_edges(time, values, vdd):
    """Rising crossings of 90 % of the supply, each after a fall below 10 %."""
    high, low = EDGE_LEVEL * vdd, LOW_LEVEL * vdd
    edges, armed = [], False
    for index in range(len(time)):
        if values[index] < low:
            armed = True
        if index and armed and values[index - 1] < high <= values[index]:
            edges.append(crossing_time(time, values, index, high))
            armed = False
    return edges


def periods_of(edges):
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


def reference_period(periods, judged):
    """Mean of the last periods of the record, which must follow the judged ones and agree among themselves."""
    if len(periods) < judged + REFERENCE_PERIODS:
        raise NotSettled(f"{len(periods)} periods, fewer than {judged} judged and {REFERENCE_PERIODS} reference periods after them")
    reference = periods[-REFERENCE_PERIODS:]
    mean = sum(reference) / REFERENCE_PERIODS
    drift = (max(reference) - min(reference)) / mean
    if drift > REFERENCE_DRIFT:
        raise NotSettled(f"the last {REFERENCE_PERIODS} periods drift by {100 * drift:.2f} %, more than {100 * REFERENCE_DRIFT:g} %")
    return mean


def first_settled_edge(edges):
    """The first edge whose next three periods each lie within 20 % of the reference period after them."""
    periods = periods_of(edges)
    settled = reference_period(periods, JUDGED_PERIODS)
    for index in range(len(periods) - REFERENCE_PERIODS - JUDGED_PERIODS + 1):
        following = periods[index:index + JUDGED_PERIODS]
        if all(abs(period - settled) <= PERIOD_TOLERANCE * settled for period in following):
            return edges[index]
    raise NotSettled(f"no edge is followed by {JUDGED_PERIODS} periods within {100 * PERIOD_TOLERANCE:g} % of the reference")


def enable_rise(time, enable, supply):
    """The supply's high level, and the time the enable first rises through half of it."""
    vdd = max(supply)
    if vdd <= 0:
        raise MeasureError("the supply never rises above zero")
    starts = crossings(time, enable, vdd / 2)
    if not starts:
        raise MeasureError("the enable never rises")
    return vdd, starts[0]


def edges_after_enable(time, out, enable, supply):
    """The time the enable rises, and the full-swing edges of the output after it."""
    vdd, start = enable_rise(time, enable, supply)
    return start, [edge for edge in full_swing_edges(time, out, vdd) if edge > start]


def window_end_ns(time, start, reason):
    """The end of a record with no settled edge, which must reach past the limit to read as a late start."""
    window = (time[-1] - start) * 1e9
    if window <= LIMIT_NS:
        raise MeasureError(f"{reason}, in a window of {window:.1f} ns that ends before the {LIMIT_NS:.0f} ns limit")
    return window


def startup_delay_ns(time, out, enable, supply):
    """Enable to the first settled full-swing edge, or the window's end where there is none."""
    start, edges = edges_after_enable(time, out, enable, supply)
    try:
        return (first_settled_edge(edges) - start) * 1e9
    except NotSettled as reason:
        return window_end_ns(time, start, reason)


def early_period_error(time, out, enable, supply):
    """Largest deviation of the first three periods after the enable from the reference period."""
    periods = periods_of(edges_after_enable(time, out, enable, supply)[1])
    settled = reference_period(periods, JUDGED_PERIODS)
    return max(abs(period / settled - 1) for period in periods[:JUDGED_PERIODS])


def startup_columns(folder):
    return read_wrdata(Path(folder) / "startup.txt", ["v(out)", "v(en)", "v(vdd)"])


FIGURES = {"t_edge_ns": startup_delay_ns, "early_period_error": early_period_error}
RINGS = {"n": "v(out_n)", "p": "v(out_p)"}


def channel_post(name):
    def post(folder):
        return {name: FIGURES[name](*startup_columns(folder))}
    return post


def monitor(folder):
    """The later settled edge of the two rings, and each settled ring's own edge and early periods.

    A ring that never settles gets neither figure of its own, and the later edge is then the window's end.
    """
    time, *outputs, enable, supply = read_wrdata(Path(folder) / "startup.txt", [*RINGS.values(), "v(en)", "v(vdd)"])
    start = enable_rise(time, enable, supply)[1]
    edges, early, unsettled = {}, {}, []
    for ring, out in zip(RINGS, outputs):
        ring_edges = edges_after_enable(time, out, enable, supply)[1]
        try:
            edges[f"t_edge_{ring}_ns"] = (first_settled_edge(ring_edges) - start) * 1e9
        except NotSettled as reason:
            unsettled.append(f"ring {ring}: {reason}")
            continue
        early[f"early_period_error_{ring}"] = early_period_error(time, out, enable, supply)
    if unsettled:
        latest = window_end_ns(time, start, "; ".join(unsettled))
    else:
        latest = max(edges.values())
    return {"t_edge_ns": latest, **edges, **early}


def startup(folder):
    """Both start-up figures of one record."""
    columns = startup_columns(folder)
    return {name: figure(*columns) for name, figure in FIGURES.items()}


POSTS = {"startup": ("t_edge_ns", channel_post("t_edge_ns")),
         "early": ("early_period_error", channel_post("early_period_error")),
         "monitor": ("monitor", monitor)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m ring_monitor.measure {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    label, post = POSTS[argv[0]]
    try:
        figures = post(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"error: {label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
