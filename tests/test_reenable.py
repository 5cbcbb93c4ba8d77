import re
from pathlib import Path

import pytest
from channel_decks import VALUE, check_channel_decks, pulse_points, run_channel_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DECKS = {"ring_nmos": BENCHES / "channel_reenable.sp", "ring_pmos": BENCHES / "pmos_reenable.sp"}
SHARED = BENCHES / "reenable_common.sp"
FIGURES = ("reenable_pulse", "reenable_periods")
ECHO = re.compile(r"^cycle (\d+): EN low for (\S+) ns or (\S+) of the start-up time then (\d+) rises from (\S+) ns after "
                  r"EN with the narrowest pulse (\S+) and the worst period (\S+)\s*$")
OPEN = re.compile(r"^cycle (\d+): OUT is high at the end of the run so its last pulse has no width\s*$")

# STAND-IN CHANNEL
# OUT is a written wave with 100 ps edges, so each mid-supply crossing lies exactly at the time given. It does not
# follow EN: the tests write where the ring would run.
STAND_IN = """.subckt {cell} vdd vss en out
Vout out vss pwl({points})
.ends {cell}
"""
STARTUP = 100.0
PERIOD = 40.0
HIGH = 16.0
WINDOW = STARTUP + 4.5 * PERIOD  # 280 ns judged after each EN rise

# SCHEDULE BY HAND
# EN rises at 5.05 ns and OUT at 105.05, 145.05 and 185.05 ns, so S = 100 ns, P = 40 ns and H = 16 ns. The first EN
# fall crosses mid-supply at 185.05 + 0.75 * 40 + 0.05 = 215.10 ns, each EN rise T later, and each later fall
# S + 4.5 P = 280 ns after the rise before it:
#   cycle  T    EN falls                  EN rises
#   1      50   215.10                    265.10
#   2      60   265.10 + 280 = 545.10     605.10
#   3      70   885.10                    955.10
#   4      80   1235.10                   1315.10
#   5      90   1595.10                   1685.10
#   6      100  1965.10                   2065.10
#   7      85   2345.10                   2430.10
#   8      100  2710.10                   2810.10
#   9      110  3090.10                   3200.10
# The run ends at 3200.05 + 100 + 5.5 * 40 + 2 = 3522.05 ns.
SETTLED = [105.05, 145.05, 185.05]
OFF = [50.0, 60.0, 70.0, 80.0, 90.0, 100.0, 85.0, 100.0, 110.0]
ON = [265.10, 605.10, 955.10, 1315.10, 1685.10, 2065.10, 2430.10, 2810.10, 3200.10]


def clean(delay=STARTUP):
    """Whole pulses every period from a first rise a delay after EN, as (rise, width) in ns from the EN rise, up to
    the next EN fall. From the start-up time that is five rises: 100, 140, 180, 220 and 260 ns."""
    pulses, rise = [], delay
    while rise < WINDOW:
        pulses.append((rise, HIGH))
        rise += PERIOD
    return pulses


def cut(widths, delay=STARTUP):
    """The clean cycle with some pulses cut to fractions of the high time, by pulse number from 0."""
    return [(rise, widths.get(number, 1.0) * width) for number, (rise, width) in enumerate(clean(delay))]


def stretched(deviations):
    """The clean cycle with some periods stretched by fractions of a period, by period number from 0 (period 0 lies
    between the first two rises). Later rises move with it."""
    pulses, shift = [], 0.0
    for number, (rise, width) in enumerate(clean()):
        pulses.append((rise + shift, width))
        shift += deviations.get(number, 0.0) * PERIOD
    return pulses


def stall():
    """The ring starts early, its first pulse is cut to half, OUT then stays low for three periods and the clock
    resumes: rises at 40, 40 + 8 + 120 = 168, 208 and 248 ns."""
    return [(40.0, 0.5 * HIGH), (168.0, HIGH), (208.0, HIGH), (248.0, HIGH)]


def wave(cycles=None, settled=3):
    """OUT's points: a settled clock of a few pulses from 105.05 ns, then each cycle's pulses after its EN rise (the
    clean cycle where none is given), held to 4 us, past the end of the run. A width of None leaves OUT high."""
    cycles = cycles or {}
    pulses = [(SETTLED[0] + number * PERIOD, HIGH) for number in range(settled)]
    for cycle, on in enumerate(ON, 1):
        pulses += [(on + rise, width) for rise, width in cycles.get(cycle, clean())]
    return pulse_points(pulses, 4000.0)


def run_deck(tmp_path, points=None, cell="ring_nmos", root=ROOT):
    """The bench deck on the stand-in, as the sign-off feeds it: its figures, its error lines and its cycle lines."""
    stand_in = STAND_IN.format(cell=cell, points=points or wave())
    lines, errors = run_channel_deck(tmp_path, DECKS[cell], stand_in, root, 60)
    figures, echoed, open_cycles = {}, [], set()
    for line in lines:
        match = VALUE.match(line)
        if match and match[1] in FIGURES:
            figures[match[1]] = float(match[2])
        if match := OPEN.match(line):
            open_cycles.add(int(match[1]))
        elif match := ECHO.match(line):
            echoed.append({"cycle": int(match[1]), "off": float(match[2]), "fraction": float(match[3]),
                           "rises": int(match[4]), "first": float(match[5]), "pulse": float(match[6]),
                           "period": float(match[7])})
        else:
            assert not line.startswith("cycle "), f"unparsed cycle line: {line}"
    for line in echoed:
        line["open"] = line["cycle"] in open_cycles
    return figures, errors, echoed


# SCHEDULE
def test_schedule_worked_out_by_hand(tmp_path):
    # Off times 50 to 110 ns are 0.5 to 1.1 of S = 100 ns. Each cycle's first rise lies S after its EN rise, and
    # five rises come before EN falls again.
    _, errors, echoed = run_deck(tmp_path)
    assert not errors
    assert [line["cycle"] for line in echoed] == list(range(1, 10))
    assert [line["off"] for line in echoed] == pytest.approx(OFF, abs=0.01)
    assert [line["fraction"] for line in echoed] == pytest.approx([off / STARTUP for off in OFF], abs=0.0001)
    assert [line["first"] for line in echoed] == pytest.approx([STARTUP] * 9, abs=0.01)
    assert [line["rises"] for line in echoed] == [5] * 9
    assert not any(line["open"] for line in echoed)


# CLEAN RESTART
def test_clean_restart_gives_whole_pulses_and_exact_periods(tmp_path):
    # Read to 0.001 of the high time and of the period.
    figures, errors, echoed = run_deck(tmp_path)
    assert not errors
    assert [line["pulse"] for line in echoed] == pytest.approx([1.0] * 9, abs=0.001)
    assert [line["period"] for line in echoed] == pytest.approx([0.0] * 9, abs=0.001)
    assert figures == {"reenable_pulse": pytest.approx(1.0, abs=0.001),
                       "reenable_periods": pytest.approx(0, abs=0.001)}


# EITHER SIDE OF THE ROWS
@pytest.mark.parametrize("width", [0.79, 0.81])
def test_cut_either_side_of_the_row(tmp_path, width):
    # The first pulse of cycle 3 falls 0.79 * 16 = 12.64 or 0.81 * 16 = 12.96 ns after it rises.
    figures, errors, _ = run_deck(tmp_path, wave({3: cut({0: width})}))
    assert not errors
    assert figures["reenable_pulse"] == pytest.approx(width, abs=0.002)
    assert figures["reenable_periods"] == pytest.approx(0, abs=0.001)


@pytest.mark.parametrize("deviation", [0.19, 0.21])
def test_stretch_either_side_of_the_row(tmp_path, deviation):
    # Cycle 3's second rise comes 40 * 1.19 = 47.6 or 40 * 1.21 = 48.4 ns after its first, and the rest follow a
    # period apart, the last at 260 + 8.4 = 268.4 ns, before EN falls at 280 ns.
    figures, errors, _ = run_deck(tmp_path, wave({3: stretched({0: deviation})}))
    assert not errors
    assert figures["reenable_periods"] == pytest.approx(deviation, abs=0.002)
    assert figures["reenable_pulse"] == pytest.approx(1.0, abs=0.001)


# WORST OF UNEQUAL VALUES
@pytest.mark.parametrize("early, late", [(0.5, 0.7), (0.7, 0.5)])
def test_narrowest_pulse_in_either_cycle(tmp_path, early, late):
    # Cycle 2's second pulse is 0.5 * 16 = 8 ns wide and cycle 7's fourth 0.7 * 16 = 11.2 ns, or the other way round.
    figures, errors, echoed = run_deck(tmp_path, wave({2: cut({1: early}), 7: cut({3: late})}))
    assert not errors
    assert [echoed[1]["pulse"], echoed[6]["pulse"]] == pytest.approx([early, late], abs=0.002)
    assert figures["reenable_pulse"] == pytest.approx(0.5, abs=0.002)


@pytest.mark.parametrize("early, late", [(0.3, 0.15), (0.15, 0.3)])
def test_worst_period_in_either_cycle(tmp_path, early, late):
    # Cycle 2's second period is 1.3 * 40 = 52 ns and cycle 7's third 1.15 * 40 = 46 ns, or the other way round.
    figures, errors, echoed = run_deck(tmp_path, wave({2: stretched({1: early}), 7: stretched({2: late})}))
    assert not errors
    assert [echoed[1]["period"], echoed[6]["period"]] == pytest.approx([early, late], abs=0.002)
    assert figures["reenable_periods"] == pytest.approx(0.3, abs=0.002)


@pytest.mark.parametrize("first, third", [(0.5, 0.7), (0.7, 0.5)])
def test_narrowest_of_two_pulses_in_a_cycle(tmp_path, first, third):
    # Cycle 4's first and third pulses are 8 and 11.2 ns wide, or 11.2 and 8 ns.
    figures, errors, echoed = run_deck(tmp_path, wave({4: cut({0: first, 2: third})}))
    assert not errors
    assert echoed[3]["pulse"] == pytest.approx(0.5, abs=0.002)
    assert figures["reenable_pulse"] == pytest.approx(0.5, abs=0.002)


@pytest.mark.parametrize("first, third", [(0.3, 0.15), (0.15, 0.3)])
def test_worst_of_two_periods_in_a_cycle(tmp_path, first, third):
    # Rises at 100, 152, 192, 238 and 278 ns, or 100, 146, 186, 238 and 278 ns, all before EN falls at 280 ns.
    figures, errors, echoed = run_deck(tmp_path, wave({4: stretched({0: first, 2: third})}))
    assert not errors
    assert echoed[3]["rises"] == 5
    assert echoed[3]["period"] == pytest.approx(0.3, abs=0.002)
    assert figures["reenable_periods"] == pytest.approx(0.3, abs=0.002)


# FAULTS
def test_stall_fails_both_figures(tmp_path):
    # Cycle 1, 50 ns off: the pulse at 40 ns is 8/16 = 0.5 wide, and the next rise comes 128 ns later, 128/40 - 1 =
    # 2.2 of a period late. Every other cycle is clean.
    figures, errors, echoed = run_deck(tmp_path, wave({1: stall()}))
    assert not errors
    assert echoed[0]["first"] == pytest.approx(40.0, abs=0.01)
    assert echoed[0]["rises"] == 4
    assert figures == {"reenable_pulse": pytest.approx(0.5, abs=0.002),
                       "reenable_periods": pytest.approx(2.2, abs=0.002)}


def test_late_restart_with_whole_pulses(tmp_path):
    # Cycle 5 gives no pulse for 150 ns and then whole ones at 150, 190, 230 and 270 ns: four rises and three
    # exact periods.
    figures, errors, echoed = run_deck(tmp_path, wave({5: clean(150.0)}))
    assert not errors
    assert echoed[4]["first"] == pytest.approx(150.0, abs=0.01)
    assert echoed[4]["rises"] == 4
    assert figures == {"reenable_pulse": pytest.approx(1.0, abs=0.001),
                       "reenable_periods": pytest.approx(0, abs=0.001)}


# NO FIGURE
def test_ring_that_never_runs_gives_no_figure(tmp_path):
    # OUT stays low, so the settled run goes on to 2 us and no cycle is run.
    figures, errors, echoed = run_deck(tmp_path, wave({cycle: [] for cycle in range(1, 10)}, settled=0))
    assert figures == {}
    assert echoed == []
    assert any("OUT rose 0 times" in line for line in errors)


def test_two_settled_rises_give_no_figure(tmp_path):
    # OUT rises at 105.05 and 145.05 ns only.
    figures, errors, echoed = run_deck(tmp_path, wave({cycle: [] for cycle in range(1, 10)}, settled=2))
    assert figures == {}
    assert echoed == []
    assert any("OUT rose 2 times" in line for line in errors)


@pytest.mark.parametrize("delay, rises", [(None, 0), (190.0, 3)])
def test_too_few_rises_in_a_cycle_give_no_figure(tmp_path, delay, rises):
    # Cycle 6 does not restart, or restarts at 190 ns and rises at 190, 230 and 270 ns.
    figures, errors, echoed = run_deck(tmp_path, wave({6: [] if delay is None else clean(delay)}))
    assert figures == {}
    assert [line["cycle"] for line in echoed] == [1, 2, 3, 4, 5, 7, 8, 9]
    messages = [line for line in errors if line.startswith("Error")]
    assert len(messages) == 1
    assert re.fullmatch(rf"Error: OUT rose {rises} times in cycle 6 where three periods need four rises", messages[0])


def test_output_high_when_en_rises_again_gives_no_figure(tmp_path):
    # Cycle 1's last pulse rises at 525.10 ns and falls at 615.10 ns, after cycle 2's EN rise at 605.10 ns.
    figures, errors, echoed = run_deck(tmp_path, wave({1: cut({4: 90.0 / HIGH})}))
    assert figures == {}
    assert [line["cycle"] for line in echoed] == [1, 3, 4, 5, 6, 7, 8, 9]
    assert [line for line in errors if line.startswith("Error")] == [
        "Error: OUT is high when EN rises again in cycle 2"]


def test_output_stuck_high_at_the_end_gives_no_pulse_figure(tmp_path):
    # Cycle 9's last pulse rises at 3460.10 ns and never falls. Its periods are still exact.
    pulses = clean()
    pulses[-1] = (pulses[-1][0], None)
    figures, errors, echoed = run_deck(tmp_path, wave({9: pulses}))
    assert not errors
    assert [line["open"] for line in echoed] == [False] * 8 + [True]
    assert figures == {"reenable_periods": pytest.approx(0, abs=0.001)}


def test_missing_shared_bench_fails(tmp_path):
    # $ROOT points at the test's own directory, which holds no benches.
    figures, errors, echoed = run_deck(tmp_path, root=tmp_path)
    assert figures == {}
    assert echoed == []
    assert any("reenable_common.sp" in line for line in errors)


# TWO CHANNELS
def test_decks_hold_only_their_cell_and_the_shared_bench():
    check_channel_decks(DECKS, SHARED)


def test_pmos_deck_runs_on_its_cell(tmp_path):
    # The clean stand-in under the ring_pmos name, read as on the ring_nmos deck.
    figures, errors, echoed = run_deck(tmp_path, cell="ring_pmos")
    assert not errors
    assert len(echoed) == 9
    assert figures == {"reenable_pulse": pytest.approx(1.0, abs=0.001),
                       "reenable_periods": pytest.approx(0, abs=0.001)}
