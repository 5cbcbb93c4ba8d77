import re
from pathlib import Path

import pytest
from channel_decks import VALUE, pulse_points, run_channel_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "channel_powerup.sp"
FIGURES = ("powerup_first_ns", "powerup_pulse", "powerup_periods")
ECHO = re.compile(r"^settled period (\S+) ns and high time (\S+) ns from standby,? first OUT rise (\S+) ns after "
                  r"the ramp\s*$")

# STAND-IN CHANNEL
# The deck runs twice on the same netlist, so OUT picks one of two written waves (0 to 1.2 V, 100 ps edges) by a node
# that remembers how the run began. The first run starts from the operating point, where the node sits at the supply,
# and the second starts every node at 0 V (uic), after which 1 Gohm into 1 F leaves it near 0 V for the whole run. OUT
# follows the standby wave while the node is above mid-supply and the power-up wave below it.
STAND_IN = """.subckt ring_nmos vdd vss en out
Rheld vdd held 1g
Cheld held vss 1
Vstandby standby vss pwl({standby})
Vpowerup powerup vss pwl({powerup})
Bout out vss v = v(held) > 0.6 ? v(standby) : v(powerup)
.ends ring_nmos
"""
PERIOD = 40.0
HIGH = 16.0

# SCHEDULE BY HAND
# From standby EN rises at 5.05 ns and OUT at 105.05, 145.05 and 185.05 ns, so P = 40 ns and H = 16 ns. The supply
# ramp ends at 10 ns, and the clean power-up wave rises at 30 ns and every 40 ns after, so its first rise comes 20 ns
# after the ramp and the run stops at the seventh rise, 270 ns.
SETTLED = 105.05
FIRST = 30.0


def clock(first=FIRST, count=8, widths=None, deviations=None):
    """(rise, width) in ns of count pulses from a first rise, some cut to fractions of the high time and some periods
    stretched by fractions of a period, both by number from 0 (period 0 lies between the first two rises). Later
    rises move with a stretched period."""
    widths, deviations = widths or {}, deviations or {}
    pulses, rise = [], first
    for number in range(count):
        pulses.append((rise, widths.get(number, 1.0) * HIGH))
        rise += (1.0 + deviations.get(number, 0.0)) * PERIOD
    return pulses


def points(pulses):
    """A wave's PWL points, held low to 5 us, past the end of either run."""
    return pulse_points(pulses, 5000.0)


def run_deck(tmp_path, powerup=None, settled=5):
    """The bench deck on the stand-in: its figures, its error lines and its echoed settled period, high time and
    first rise (None where it has no such line)."""
    standby = [(SETTLED + number * PERIOD, HIGH) for number in range(settled)]
    stand_in = STAND_IN.format(standby=points(standby), powerup=points(clock() if powerup is None else powerup))
    lines, errors = run_channel_deck(tmp_path, DECK, stand_in, ROOT, 60)
    figures, echoed = {}, None
    for line in lines:
        match = VALUE.match(line)
        if match and match[1] in FIGURES:
            figures[match[1]] = float(match[2])
        if match := ECHO.match(line):
            echoed = tuple(float(value) for value in match.groups())
    return figures, errors, echoed


# CLEAN POWER-UP
def test_clean_power_up(tmp_path):
    # The first rise 20 ns after the ramp, six pulses of 16 ns and five periods of 40 ns. The standby wave would put
    # it at 95.05 ns, so this also shows that the stand-in switches waves.
    figures, errors, echoed = run_deck(tmp_path)
    assert not errors
    assert echoed == pytest.approx((PERIOD, HIGH, 20.0), abs=0.001)
    assert figures == {"powerup_first_ns": pytest.approx(20.0, abs=0.001),
                       "powerup_pulse": pytest.approx(1.0, abs=0.001),
                       "powerup_periods": pytest.approx(0, abs=0.001)}


# EITHER SIDE OF THE ROWS
@pytest.mark.parametrize("width", [0.79, 0.81])
def test_cut_either_side_of_the_row(tmp_path, width):
    # The fourth pulse, at 150 ns, falls 0.79 * 16 = 12.64 or 0.81 * 16 = 12.96 ns after it rises.
    figures, errors, _ = run_deck(tmp_path, clock(widths={3: width}))
    assert not errors
    assert figures["powerup_pulse"] == pytest.approx(width, abs=0.002)
    assert figures["powerup_periods"] == pytest.approx(0, abs=0.001)


@pytest.mark.parametrize("deviation", [0.19, 0.21, -0.19, -0.21])
def test_period_either_side_of_the_row(tmp_path, deviation):
    # The third period is 47.6, 48.4, 32.4 or 31.6 ns, and the later rises move with it.
    figures, errors, _ = run_deck(tmp_path, clock(deviations={2: deviation}))
    assert not errors
    assert figures["powerup_periods"] == pytest.approx(abs(deviation), abs=0.002)
    assert figures["powerup_pulse"] == pytest.approx(1.0, abs=0.001)


# WORST OF UNEQUAL VALUES
@pytest.mark.parametrize("widths, deviations", [({0: 0.5, 5: 0.7}, {0: 0.15, 4: -0.3}),
                                                ({0: 0.7, 5: 0.5}, {0: -0.3, 4: 0.15})])
def test_narrowest_pulse_and_worst_period_in_either_order(tmp_path, widths, deviations):
    # The first pulse is 8 ns wide and the sixth 11.2 ns, or the other way round, and the first period is 46 ns and
    # the fifth 28 ns, or 28 and 46 ns. A short period counts by its size, so the worst is 0.3 either way.
    figures, errors, _ = run_deck(tmp_path, clock(widths=widths, deviations=deviations))
    assert not errors
    assert figures["powerup_pulse"] == pytest.approx(0.5, abs=0.002)
    assert figures["powerup_periods"] == pytest.approx(0.3, abs=0.002)


def test_late_start_and_seventh_pulse_are_not_judged(tmp_path):
    # The first rise comes at 250 ns, 240 ns after the ramp. The sixth period is 60 ns and the seventh pulse 4.8 ns,
    # but the run stops at the seventh rise and judges six pulses and five periods.
    figures, errors, echoed = run_deck(tmp_path, clock(250.0, widths={6: 0.3}, deviations={5: 0.5}))
    assert not errors
    assert echoed[2] == pytest.approx(240.0, abs=0.001)
    assert figures == {"powerup_first_ns": pytest.approx(240.0, abs=0.001),
                       "powerup_pulse": pytest.approx(1.0, abs=0.001),
                       "powerup_periods": pytest.approx(0, abs=0.001)}


# NO FIGURE
@pytest.mark.parametrize("count", [0, 6])
def test_too_few_rises_after_the_ramp_give_no_figure(tmp_path, count):
    # OUT stays low after the ramp, or gives six whole pulses and stays low, so the run goes on to 4 us.
    figures, errors, echoed = run_deck(tmp_path, clock(count=count))
    assert figures == {}
    assert echoed is None
    messages = [line for line in errors if line.startswith("Error")]
    assert len(messages) == 1
    assert re.fullmatch(rf"Error: OUT rose {count} times in \S+ after the supply ramp where seven are needed",
                        messages[0])


def test_two_rises_from_standby_give_no_figure(tmp_path):
    # The standby wave rises at 105.05 and 145.05 ns only. The power-up wave is clean but must not be run.
    figures, errors, echoed = run_deck(tmp_path, settled=2)
    assert figures == {}
    assert echoed is None
    messages = [line for line in errors if line.startswith("Error")]
    assert len(messages) == 1
    assert re.fullmatch(r"Error: OUT rose 2 times in \S+ with EN rising from standby", messages[0])
