import re
from pathlib import Path

import pytest
from channel_decks import VALUE, pulse_points, run_channel_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "channel_restart.sp"
PMOS_DECK = ROOT / "benches" / "pmos_restart.sp"
FIGURES = ("restart_freq", "restart_pulse", "restart_periods")
START = re.compile(r"^start from standby: first rise (\S+) ns after EN and (\S+) MHz over four periods\s*$")
ECHO = re.compile(r"^cycle (\d+): EN fell (\S+) of a period after the third rise and stayed low for (\S+) ns,? then "
                  r"(\d+) rises from (\S+) ns after EN with the narrowest pulse (\S+),? the worst period (\S+) and the "
                  r"frequency off by (\S+)\s*$")
OPEN = re.compile(r"^cycle (\d+): OUT is high at the end of the run so its last pulse has no width\s*$")

# STAND-IN CHANNEL
# Every run starts at 0 and differs from the others only in EN, so OUT picks its written wave by the time EN last
# rose. The start node follows time (1 V per us) with a 1 ns lag while EN is low and holds while EN is high. Until the
# first stop (start below 0.1 V) OUT follows the standby wave, and after a later rise it follows the wave of the cycle
# whose scheduled return lies within 5 ns of start. While EN is low after a stop OUT is low, or until a release time
# it keeps the level the standby wave had when EN fell (the held node tracks that wave while EN is high). The waves
# are PWL sources with 100 ps edges whose corners are breakpoints, so each mid-supply crossing lies exactly at the
# time given. Rheld only gives the held node a DC path for the operating point.
STAND_IN = """.subckt {cell} vdd vss en out
Bstart vss start i = v(en) < 0.6 ? time*1e6 - v(start) : 0
Cstart start vss 1n
Bheld vss held i = v(en) > 0.6 ? v(standby) - v(held) : 0
Cheld held vss 1n
Rheld held vss 1t
Vstandby standby vss pwl({standby})
{sources}
Bout out vss v = v(start) < 0.1 ? v(standby) : (v(en) < 0.6 ? {stopped} : {select})
.ends {cell}
"""
STARTUP = 100.0
PERIOD = 40.0
HIGH = 16.0

# SCHEDULE BY HAND
# From standby EN crosses mid-supply at 5.05 ns. The standby wave's periods are 44, 40, 36 and 40 ns and its first
# pulse is 20 ns wide and its fourth 12 ns, so OUT rises at 105.05, 149.05, 189.05, 225.05 and 265.05 ns, and only
# the second period and pulse give P = 40 ns and H = 16 ns. S = 100 ns and the reference is 4 / 160 ns = 25 MHz.
# Every cycle starts from standby again, so EN starts to fall at 189.05 + 0.3 P = 201.05 ns in cycles 1 to 4 (in the
# high time, which ends at 205.05 ns) and at 189.05 + 0.75 P = 219.05 ns in cycles 5 to 8 (in the low time), and
# starts to rise 0.5, 1, 2 and 7 S later. Each edge crosses mid-supply 50 ps after it starts.
#   cycle  phase  off  t_fall   t_on     EN crossing
#   1      0.3    50   201.05   251.05   251.10
#   2      0.3    100  201.05   301.05   301.10
#   3      0.3    200  201.05   401.05   401.10
#   4      0.3    700  201.05   901.05   901.10
#   5      0.75   50   219.05   269.05   269.10
#   6      0.75   100  219.05   319.05   319.10
#   7      0.75   200  219.05   419.05   419.10
#   8      0.75   700  219.05   919.05   919.10
# The closest returns, cycles 1 and 5, are 18 ns apart, wider than the stand-in's 10 ns windows.
ON = [5.05, 251.10, 301.10, 401.10, 901.10, 269.10, 319.10, 419.10, 919.10]
PHASES = [0.3] * 4 + [0.75] * 4
OFFS = [50.0, 100.0, 200.0, 700.0] * 2

# ring_pmos's deck stops the ring at 0.5, 0.6 and 0.75 of a period after the third rise, all in the low time, at
# 209.05, 213.05 and 219.05 ns, and lets EN start to rise 0.1, 0.2, 0.3, 0.7, 0.55 and 0.75 S later:
#   cycle  phase  off  t_fall   t_on     EN crossing
#   1      0.5    10   209.05   219.05   219.10
#   2      0.6    20   213.05   233.05   233.10
#   3      0.75   30   219.05   249.05   249.10
#   4      0.5    70   209.05   279.05   279.10
#   5      0.6    55   213.05   268.05   268.10
#   6      0.75   75   219.05   294.05   294.10
# The closest returns, cycles 5 and 4, are 11 ns apart.
PMOS_ON = [5.05, 219.10, 233.10, 249.10, 279.10, 268.10, 294.10]
PMOS_PHASES = [0.5, 0.6, 0.75] * 2
PMOS_OFFS = [10.0, 20.0, 30.0, 70.0, 55.0, 75.0]


def clock(first=STARTUP, count=6, widths=None, deviations=None, ratio=1.0):
    """(rise, width) in ns from EN's crossing of count pulses from a first rise, some cut to fractions of the high
    time and some periods stretched by fractions of a period, both by number from 0 (period 0 lies between the first
    two rises). Later rises move with a stretched period, and the whole clock can run at a ratio of the settled
    frequency. A width of None leaves OUT high."""
    widths, deviations = widths or {}, deviations or {}
    pulses, rise = [], first
    for number in range(count):
        width = widths.get(number, 1.0)
        pulses.append((rise, None if width is None else width * HIGH))
        rise += (1.0 + deviations.get(number, 0.0)) * PERIOD / ratio
    return pulses


STANDBY = clock(widths={0: 1.25, 3: 0.75}, deviations={0: 0.1, 2: -0.1})


def points(on, pulses):
    """A wave's PWL points, low from 0 and held to 6 us, past the end of every run."""
    return pulse_points([(on + rise, width) for rise, width in pulses], 6000.0)


def stand_in(cycles, standby, release, on=ON, cell="ring_nmos"):
    sources, select = [], "0"
    for cycle in range(len(on) - 1, 0, -1):
        sources.append(f"Vcycle{cycle} cycle{cycle} vss pwl({points(on[cycle], cycles.get(cycle, clock()))})")
        select = f"(abs(v(start) - {on[cycle] * 1e-3:.5f}) < 0.005 ? v(cycle{cycle}) : {select})"
    return STAND_IN.format(cell=cell, standby=points(on[0], standby), sources="\n".join(sources), select=select,
                           stopped=f"(v(start) < {release * 1e-3:.5f} ? v(held) : 0)")


def run_deck(tmp_path, cycles=None, standby=None, release=0.0, root=ROOT, cell="ring_nmos"):
    """The bench deck of the cell on the stand-in, as the sign-off feeds it: its figures, its error lines, its line on
    the start from standby (None where it has none) and its lines on the cycles."""
    deck, on = (DECK, ON) if cell == "ring_nmos" else (PMOS_DECK, PMOS_ON)
    text = stand_in(cycles or {}, STANDBY if standby is None else standby, release, on, cell)
    lines, errors = run_channel_deck(tmp_path, deck, text, root, 60)
    figures, start, echoed, opened = {}, None, [], []
    for line in lines:
        match = VALUE.match(line)
        if match and match[1] in FIGURES:
            figures[match[1]] = float(match[2])
        if match := START.match(line):
            start = {"first": float(match[1]), "mhz": float(match[2])}
        elif match := OPEN.match(line):
            opened.append(int(match[1]))
        elif match := ECHO.match(line):
            echoed.append({"cycle": int(match[1]), "phase": float(match[2]), "off": float(match[3]),
                           "rises": int(match[4]), "first": float(match[5]), "pulse": float(match[6]),
                           "period": float(match[7]), "drift": float(match[8]), "open": int(match[1]) in opened})
        else:
            assert not line.startswith(("cycle ", "start from")), f"unparsed line: {line}"
    return figures, errors, start, echoed


CLEAN = {"restart_freq": pytest.approx(0, abs=0.001), "restart_pulse": pytest.approx(1.0, abs=0.001),
         "restart_periods": pytest.approx(0, abs=0.001)}


# CLEAN RESTARTS
@pytest.mark.parametrize("cell, phases, offs", [("ring_nmos", PHASES, OFFS), ("ring_pmos", PMOS_PHASES, PMOS_OFFS)])
def test_schedule_and_clean_restarts(tmp_path, cell, phases, offs):
    # Every cycle rises 100 ns after its EN crossing and every 40 ns after, with 16 ns pulses. The run ends at the
    # fall of the fifth pulse, so the sixth is never seen.
    figures, errors, start, echoed = run_deck(tmp_path, cell=cell)
    count = len(phases)
    assert not errors
    assert start == {"first": pytest.approx(STARTUP, abs=0.01), "mhz": pytest.approx(25.0, abs=0.001)}
    assert [line["cycle"] for line in echoed] == list(range(1, count + 1))
    assert [line["phase"] for line in echoed] == pytest.approx(phases, abs=0.0001)
    assert [line["off"] for line in echoed] == pytest.approx(offs, abs=0.01)
    assert [line["rises"] for line in echoed] == [5] * count
    assert [line["first"] for line in echoed] == pytest.approx([STARTUP] * count, abs=0.01)
    assert [line["pulse"] for line in echoed] == pytest.approx([1.0] * count, abs=0.001)
    assert [line["period"] for line in echoed] == pytest.approx([0.0] * count, abs=0.001)
    assert [line["drift"] for line in echoed] == pytest.approx([0.0] * count, abs=0.001)
    assert not any(line["open"] for line in echoed)
    assert figures == CLEAN


# EITHER SIDE OF THE LIMITS
@pytest.mark.parametrize("width", [0.79, 0.81])
def test_pulse_either_side_of_the_limit(tmp_path, width):
    # Cycle 5's fourth pulse falls 0.79 * 16 = 12.64 or 0.81 * 16 = 12.96 ns after it rises.
    figures, errors, _, echoed = run_deck(tmp_path, {5: clock(widths={3: width})})
    assert not errors
    assert [line["pulse"] for line in echoed] == pytest.approx([1.0] * 4 + [width] + [1.0] * 3, abs=0.002)
    assert figures == {**CLEAN, "restart_pulse": pytest.approx(width, abs=0.002)}


@pytest.mark.parametrize("deviation", [0.19, 0.21, -0.19, -0.21])
def test_period_either_side_of_the_limit(tmp_path, deviation):
    # Cycle 2's second period is 47.6, 48.4, 32.4 or 31.6 ns, and the later rises move with it. Its frequency then
    # runs over 160 + 40 * deviation ns.
    figures, errors, _, echoed = run_deck(tmp_path, {2: clock(deviations={1: deviation})})
    assert not errors
    assert echoed[1]["rises"] == 5
    assert echoed[1]["period"] == pytest.approx(abs(deviation), abs=0.002)
    assert figures == {"restart_freq": pytest.approx(abs(160 / (160 + 40 * deviation) - 1), abs=0.0005),
                       "restart_pulse": pytest.approx(1.0, abs=0.001),
                       "restart_periods": pytest.approx(abs(deviation), abs=0.002)}


@pytest.mark.parametrize("ratio", [1.019, 1.021, 0.981, 0.979])
def test_frequency_either_side_of_the_limit(tmp_path, ratio):
    # Cycle 7 runs at 1.019, 1.021, 0.981 or 0.979 of 25 MHz, every period 40 / ratio ns.
    figures, errors, _, echoed = run_deck(tmp_path, {7: clock(ratio=ratio)})
    assert not errors
    assert echoed[6]["rises"] == 5
    assert echoed[6]["drift"] == pytest.approx(abs(ratio - 1), abs=0.0002)
    assert figures == {"restart_freq": pytest.approx(abs(ratio - 1), abs=0.0002),
                       "restart_pulse": pytest.approx(1.0, abs=0.001),
                       "restart_periods": pytest.approx(abs(1 / ratio - 1), abs=0.0002)}


# WORST OF UNEQUAL VALUES
# NARROW cuts its first pulse to 0.5 and its third to 0.7, and stretches its first period by 0.15 and shortens its
# third by 0.25: rises at 100, 146, 186, 216 and 256 ns, 156 ns for four periods. SKEWED cuts them to 0.7 and 0.6,
# and shortens its first period by 0.3 and stretches its third by 0.15: rises at 100, 128, 168, 214 and 254 ns, 154 ns
# for four periods. So NARROW holds the narrowest pulse and SKEWED the worst period and the worst frequency, 160 / 154
# - 1, and inside each cycle the least value comes early in one and late in the other.
NARROW = clock(widths={0: 0.5, 2: 0.7}, deviations={0: 0.15, 2: -0.25})
SKEWED = clock(widths={0: 0.7, 2: 0.6}, deviations={0: -0.3, 2: 0.15})


@pytest.mark.parametrize("early, late", [(NARROW, SKEWED), (SKEWED, NARROW)])
def test_worst_of_unequal_cycles_in_either_order(tmp_path, early, late):
    # Cycles 2 and 7.
    figures, errors, _, echoed = run_deck(tmp_path, {2: early, 7: late})
    assert not errors
    for line, pulses in [(echoed[1], early), (echoed[6], late)]:
        narrow = pulses is NARROW
        assert line["pulse"] == pytest.approx(0.5 if narrow else 0.6, abs=0.002)
        assert line["period"] == pytest.approx(0.25 if narrow else 0.3, abs=0.002)
        assert line["drift"] == pytest.approx(160 / (156 if narrow else 154) - 1, abs=0.0005)
    assert figures == {"restart_freq": pytest.approx(160 / 154 - 1, abs=0.0005),
                       "restart_pulse": pytest.approx(0.5, abs=0.002),
                       "restart_periods": pytest.approx(0.3, abs=0.002)}


# LATE AND MISSING RESTARTS
def test_late_restart_is_measured_from_its_own_rises(tmp_path):
    # Cycle 4 first rises 1.5 us after EN, as after a long flush wait. Its fifth period is 60 ns and its sixth pulse
    # 4.8 ns, but the run ends at the fall of the fifth pulse and never sees them.
    pulses = clock(1500.0, widths={5: 0.3}, deviations={4: 0.5})
    figures, errors, _, echoed = run_deck(tmp_path, {4: pulses})
    assert not errors
    assert echoed[3] == {"cycle": 4, "phase": 0.3, "off": pytest.approx(700.0, abs=0.01), "rises": 5,
                         "first": pytest.approx(1500.0, abs=0.01), "pulse": pytest.approx(1.0, abs=0.001),
                         "period": pytest.approx(0, abs=0.001), "drift": pytest.approx(0, abs=0.001), "open": False}
    assert figures == CLEAN


def test_silent_and_single_rise_cycles(tmp_path):
    # Cycle 3 gives no rise: a pulse of 0, a period deviation of 1 and no frequency. Cycle 6 gives one whole pulse:
    # a pulse of 1, but still a period deviation of 1 and no frequency. Both runs go on to 2 us after EN.
    figures, errors, _, echoed = run_deck(tmp_path, {3: [], 6: clock(count=1)})
    assert not errors
    assert echoed[2] == {"cycle": 3, "phase": 0.3, "off": pytest.approx(200.0, abs=0.01), "rises": 0,
                         "first": -1.0, "pulse": 0.0, "period": 1.0, "drift": 1.0, "open": False}
    assert echoed[5] == {"cycle": 6, "phase": 0.75, "off": pytest.approx(100.0, abs=0.01), "rises": 1,
                         "first": pytest.approx(STARTUP, abs=0.01), "pulse": pytest.approx(1.0, abs=0.001),
                         "period": 1.0, "drift": 1.0, "open": False}
    assert figures == {"restart_freq": 1.0, "restart_pulse": 0.0, "restart_periods": 1.0}


# NO FIGURE
@pytest.mark.parametrize("count", [0, 4])
def test_too_few_rises_from_standby_give_no_figure(tmp_path, count):
    # OUT gives no pulse or four whole pulses from standby and stays low, so no cycle is run.
    figures, errors, start, echoed = run_deck(tmp_path, standby=clock(count=count))
    assert figures == {}
    assert start is None
    assert echoed == []
    messages = [line for line in errors if line.startswith("Error")]
    assert len(messages) == 1
    assert re.fullmatch(rf"Error: OUT rose {count} times in \S+ with EN held high", messages[0])


@pytest.mark.parametrize("release, stuck", [(272.0, [1]), (6000.0, [1, 2, 3, 4])])
def test_out_high_when_en_returns_gives_no_figure(tmp_path, release, stuck):
    # OUT freezes at its level when EN falls: high in cycles 1 to 4, which stop in the high time, and low in cycles
    # 5 to 8. It is let go at 272 ns, between the returns of cycle 1 (251.05 ns) and cycle 2 (301.05 ns), or never.
    # In the first case OUT is still high at 251.05 ns in cycle 2's run, so cycle 2 must be judged at its own return.
    # Every other cycle is measured whole.
    figures, errors, _, echoed = run_deck(tmp_path, release=release)
    assert figures == {}
    assert [line for line in errors if line.startswith("Error")] == [
        f"Error: OUT is high when EN rises again in cycle {cycle}" for cycle in stuck]
    assert [line["cycle"] for line in echoed] == [cycle for cycle in range(1, 9) if cycle not in stuck]
    for line in echoed:
        assert line["rises"] == 5
        assert line["first"] == pytest.approx(STARTUP, abs=0.01)
        assert [line["pulse"], line["period"], line["drift"]] == pytest.approx([1.0, 0, 0], abs=0.001)


def test_missing_shared_bench_fails(tmp_path):
    # $ROOT points at the test's own directory, which holds no benches.
    figures, errors, start, echoed = run_deck(tmp_path, root=tmp_path)
    assert figures == {}
    assert start is None
    assert echoed == []
    assert any("restart_common.sp" in line for line in errors)


# PULSE LEFT OPEN
@pytest.mark.parametrize("cycle, count", [(1, 3), (8, 5)])
def test_pulse_that_never_falls_leaves_out_the_pulse_figure(tmp_path, cycle, count):
    # The cycle's last pulse rises and OUT stays high to 2 us after EN. Its first pulse is cut to 0.9, which the
    # cycle still reports, and its periods are whole.
    pulses = clock(count=count, widths={0: 0.9, count - 1: None})
    figures, errors, _, echoed = run_deck(tmp_path, {cycle: pulses})
    assert not errors
    assert [line["cycle"] for line in echoed if line["open"]] == [cycle]
    line = echoed[cycle - 1]
    assert line["rises"] == count
    assert line["pulse"] == pytest.approx(0.9, abs=0.002)
    assert line["period"] == pytest.approx(0, abs=0.001)
    assert line["drift"] == pytest.approx(0, abs=0.001)
    assert figures == {"restart_freq": pytest.approx(0, abs=0.001), "restart_periods": pytest.approx(0, abs=0.001)}


# DECK BUGS
def test_pulse_figure_above_the_settled_high_time(tmp_path):
    # Every restart pulse is 1.05 * 16 = 16.8 ns wide.
    wide = clock(widths=dict.fromkeys(range(6), 1.05))
    figures, errors, _, echoed = run_deck(tmp_path, dict.fromkeys(range(1, 9), wide))
    assert not errors
    assert [line["pulse"] for line in echoed] == pytest.approx([1.05] * 8, abs=0.002)
    assert figures == {**CLEAN, "restart_pulse": pytest.approx(1.05, abs=0.002)}


# RING_PMOS
def test_pmos_deck_holds_its_cell_schedule_and_shunt():
    title, *lines = PMOS_DECK.read_text().splitlines()
    kept = [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]
    assert title.startswith("ring_pmos channel:")
    assert kept == ["xdut vdd 0 en out ring_pmos", ".control", "compose phases values 0.5 0.6 0.75 0.5 0.6 0.75",
                    "compose offs values 0.1 0.2 0.3 0.7 0.55 0.75", ".endc", ".option rshunt=1e11",
                    ".include $ROOT/benches/restart_common.sp", ".end"]


@pytest.mark.parametrize("early, late", [(NARROW, SKEWED), (SKEWED, NARROW)])
def test_pmos_worst_of_unequal_cycles_in_either_order(tmp_path, early, late):
    # Cycles 1 and 5, whose returns are the first and the fourth in time.
    figures, errors, _, echoed = run_deck(tmp_path, {1: early, 5: late}, cell="ring_pmos")
    assert not errors
    assert [echoed[0]["pulse"], echoed[4]["pulse"]] == pytest.approx(
        [0.5 if pulses is NARROW else 0.6 for pulses in (early, late)], abs=0.002)
    assert figures == {"restart_freq": pytest.approx(160 / 154 - 1, abs=0.0005),
                       "restart_pulse": pytest.approx(0.5, abs=0.002),
                       "restart_periods": pytest.approx(0.3, abs=0.002)}
