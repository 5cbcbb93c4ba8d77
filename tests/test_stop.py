import re
from pathlib import Path

import pytest
from channel_decks import VALUE, check_channel_decks, run_channel_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DECKS = {"ring_nmos": BENCHES / "channel_stop.sp", "ring_pmos": BENCHES / "pmos_stop.sp"}
SHARED = BENCHES / "stop_common.sp"
ECHO = re.compile(r"^phase (\d+) at (\S+) of the period: run falls (\S+) ns after EN with (\d+) pulses of (\S+) "
                  r"and (\d+) edges after the close")

# STAND-IN CHANNEL
# The shifter output ls is high for 10 ns of every 40 ns, from 29.75 ns to 39.75 ns between mid-supply crossings,
# and OUT follows ls through the output gate 0.3 ns later, so OUT rises at 30.05 ns and every 40 ns after and the
# bench's reference rise is 70.05 ns. lsx falls 2 ns before OUT rises, as it does 2.25 ns before in the extracted
# ring_nmos, and rises as ls falls, 0.3 ns before OUT falls. run falls once the EN edge, delayed by a line, has
# arrived, and with free=0 only while lsx is high, as the run latch does. It can't fall before the time opens.
# run is low for the first 5 ns, as the latch holds it until the release. Once run is low, the written pattern
# extra drives OUT.
STAND_IN = """.subckt {cell} vdd vss en out
Vls ls 0 {shifter}
Vlow low 0 {lsx_low}
Tdelay en 0 late 0 z0=50 td={delay}
Rlate late 0 50
Bclear 0 held I = (time > {opens} && v(late) < 0.6 && ({free} > 0 || v(low) < 0.6) && v(held) < 1.2) ? 1m : 0
Chold held 0 10f
Rhold held 0 1e12
Blsx {lsx} 0 V = 1.2 - v(low)
Brun {run} 0 V = (time > 5n && v(held) < 0.6) ? 1.2 : 0
Bgate gated 0 V = v(ls) * (v(held) < 0.6 ? 1 : 0)
Tout gated 0 lagged 0 z0=50 td=300p
Rout lagged 0 50
Vextra extra 0 pwl({extra})
Bout out 0 V = v(lagged) + v(extra) * (v(held) > 0.6 ? 1 : 0)
.ends {cell}
"""
SHIFTER = "pulse(0 1.2 29.7n 100p 100p 9.9n 40n)"
LSX_LOW = "pulse(0 1.2 28n 100p 100p 11.6n 40n)"
REFERENCE = 70.05
PERIOD = 40.0
HIGH = 10.0
LAG = 0.3  # ls to OUT
MARGIN = 2.0
LATE_OPEN = "90n"  # after EN's rise at 2 ns has come through a line of two periods

# PHASES BY HAND
# In the reference period lsx falls at 68.05 ns and rises at 79.75 ns, and OUT falls at 80.05 ns. EN falls 0.10,
# 0.05 and 0.02 of the period before the lsx fall, 0.01 before the OUT fall and 0.01 after the lsx rise, and
# (EN - 70.05)/40 gives the phases. The latch closes at once where lsx is high, and at the fourth phase it waits
# 0.1 ns for lsx to rise.
EN = [64.05, 66.05, 67.25, 79.65, 80.15]
PHASES = [-0.15, -0.10, -0.07, 0.24, 0.2525]
CLOSES = [0, 0, 0, 0.1, 0]


def run_deck(tmp_path, cell="ring_nmos", shifter=SHIFTER, delay="1p", free=0, extra="0 0 1u 0", run="run", opens="40n",
             lsx="lsx", root=ROOT):
    """The bench deck on the stand-in, as the sign-off feeds it: its figures, its error lines and its phase lines."""
    stand_in = STAND_IN.format(cell=cell, shifter=shifter, lsx_low=LSX_LOW, delay=delay, free=free, extra=extra, run=run,
                               opens=opens, lsx=lsx)
    lines, errors = run_channel_deck(tmp_path, DECKS[cell], stand_in, root, 120)
    figures, echoed = {}, []
    for line in lines:
        match = VALUE.match(line)
        if match and match[1] in ("stop_pulse", "stop_edges"):
            figures[match[1]] = float(match[2])
        if match := ECHO.match(line):
            echoed.append({"phase": float(match[2]), "close": float(match[3]), "pulses": int(match[4]),
                           "edges": int(match[6])})
    return figures, errors, echoed


def cut_delay(width, phase):
    """Line delay with free=1 that cuts the reference pulse to a fraction of the high time at a phase: the gate
    closes at EN plus the delay, and OUT falls LAG later."""
    return f"{REFERENCE + width * HIGH - LAG - EN[phase]:.4f}n"


def step(time):
    """A written OUT rise whose mid-supply crossing is at the time (ns)."""
    return f"0 0 {time - 0.05:.4f}n 0 {time + 0.05:.4f}n 1.2"


def train(count):
    """The stand-in's ls wave cut off after a number of pulses."""
    points = ["0 0"]
    for pulse in range(count):
        start = 29.7 + pulse * PERIOD
        points += [f"{start:.2f}n 0", f"{start + 0.1:.2f}n 1.2", f"{start + 10:.2f}n 1.2", f"{start + 10.1:.2f}n 0"]
    return "pwl(" + " ".join(points) + ")"


# PHASES
def test_phases_worked_out_by_hand(tmp_path):
    _, errors, echoed = run_deck(tmp_path)
    assert not errors
    assert [line["phase"] for line in echoed] == pytest.approx(PHASES, abs=0.001)
    assert [line["close"] for line in echoed] == pytest.approx(CLOSES, abs=0.02)


def test_close_is_sought_after_en(tmp_path):
    # run is also low before 5 ns, long before any EN edge, and that low time must not be read as the close.
    figures, errors, echoed = run_deck(tmp_path)
    assert not errors
    assert [line["close"] for line in echoed] == pytest.approx(CLOSES, abs=0.02)
    assert [line["edges"] for line in echoed] == [0] * 5
    assert figures["stop_edges"] == 0


# PULSE FIGURE
def test_whole_last_pulse_reads_one(tmp_path):
    # The first three phases close before the reference pulse, and the last two after it.
    figures, errors, echoed = run_deck(tmp_path)
    assert not errors
    assert [line["pulses"] for line in echoed] == [0, 0, 0, 1, 0]
    assert figures["stop_pulse"] == pytest.approx(1.0, abs=0.002)
    assert figures["stop_edges"] == 0


def test_pulse_cut_to_half(tmp_path):
    # A 10.7 ns line closes the gate at 64.05 + 10.7 = 74.75 ns in the first phase, and OUT falls at 75.05 ns, so
    # (75.05 - 70.05)/10 = 0.5. The second and third phases cut the pulse to 0.7 and 0.82, the fourth keeps it
    # whole and the last closes in the low time after it.
    figures, errors, _ = run_deck(tmp_path, delay=cut_delay(0.5, 0), free=1)
    assert not errors
    assert figures["stop_pulse"] == pytest.approx(0.5, abs=0.005)
    assert figures["stop_edges"] == 0


@pytest.mark.parametrize("width", [0.79, 0.81])
def test_cut_either_side_of_the_row(tmp_path, width):
    figures, errors, _ = run_deck(tmp_path, delay=cut_delay(width, 0), free=1)
    assert not errors
    assert figures["stop_pulse"] == pytest.approx(width, abs=0.002)


def test_narrowest_cut_comes_first(tmp_path):
    # 9 ns: (64.05 + 9 + 0.3 - 70.05)/10 = 0.33 at the first phase, then (66.05 + 9.3 - 70.05)/10 = 0.53 at the
    # second and 0.65 at the third.
    figures, errors, _ = run_deck(tmp_path, delay="9n", free=1)
    assert not errors
    assert figures["stop_pulse"] == pytest.approx(0.33, abs=0.005)


def test_narrowest_cut_comes_later(tmp_path):
    # 33 ns: the first three phases close in the low time after a whole reference pulse. The fourth keeps that
    # pulse whole too and then cuts the next one to (79.65 + 33.3 - 110.05)/10 = 0.29, narrower than the last
    # phase's (80.15 + 33.3 - 110.05)/10 = 0.34.
    figures, errors, echoed = run_deck(tmp_path, delay="33n", free=1)
    assert not errors
    assert [line["pulses"] for line in echoed] == [1, 1, 1, 2, 1]
    assert figures["stop_pulse"] == pytest.approx(0.29, abs=0.005)


def test_narrower_pulse_before_a_wider_one_in_a_phase(tmp_path):
    # The first phase cuts the reference pulse to 0.5 at 74.75 ns, and the written pulse from 78 to 86 ns follows
    # inside its run, 0.8 wide. Its run ends at 74.75 + 12 = 86.75 ns.
    extra = "0 0 77.95n 0 78.05n 1.2 85.95n 1.2 86.05n 0"
    figures, errors, echoed = run_deck(tmp_path, delay=cut_delay(0.5, 0), free=1, extra=extra)
    assert not errors
    assert echoed[0]["pulses"] == 2
    assert figures["stop_pulse"] == pytest.approx(0.5, abs=0.005)


# EDGE FIGURE
# The first phase closes at its EN edge, 64.05 ns, and its run goes on to 76.05 ns. The other phases close at
# 66.05 ns or later, so the step reaches OUT within their margin or not at all.
@pytest.mark.parametrize("after, edges", [(2.1, 1), (1.9, 0)])
def test_edge_after_the_close(tmp_path, after, edges):
    figures, errors, _ = run_deck(tmp_path, extra=step(EN[0] + after))
    assert not errors
    assert figures["stop_edges"] == edges
    assert "stop_pulse" not in figures  # OUT stays high, so the last pulse has no width


def test_pulse_after_the_close_counts_two_edges(tmp_path):
    # Both edges lie after the first phase's margin, and inside the margin of the phases that close after it.
    rise, fall = EN[0] + 2.15, EN[0] + 2.5
    extra = f"0 0 {rise - 0.05}n 0 {rise + 0.05}n 1.2 {fall - 0.05}n 1.2 {fall + 0.05}n 0"
    figures, errors, _ = run_deck(tmp_path, extra=extra)
    assert not errors
    assert figures["stop_edges"] == 2


@pytest.mark.parametrize("shift, edges", [(-0.5, 1), (0.5, 0)])
def test_edge_at_the_end_of_the_run(tmp_path, shift, edges):
    # The third phase closes at 67.25 ns and runs on for the margin and one high time, to 79.25 ns. The second
    # phase's run ends at 78.05 ns, and the last two close after the step.
    figures, errors, echoed = run_deck(tmp_path, extra=step(EN[2] + MARGIN + HIGH + shift))
    assert not errors
    assert [line["edges"] for line in echoed] == [0, 0, edges, 0, 0]
    assert figures["stop_edges"] == edges


def test_close_near_the_limit_keeps_its_window(tmp_path):
    # With a 79.7 ns line the first phase closes at 143.75 ns and runs to 155.75 ns. The step half a nanosecond
    # before that end lies inside the windows of the first three phases, and the last two close after it.
    figures, errors, echoed = run_deck(tmp_path, delay=f"{2 * PERIOD - 0.3}n", free=1, opens=LATE_OPEN,
                                       extra=step(EN[0] + 2 * PERIOD - 0.3 + MARGIN + HIGH - 0.5))
    assert not errors
    assert [line["edges"] for line in echoed] == [1, 1, 1, 0, 0]
    assert figures["stop_edges"] == 3


# NO FIGURE
def test_output_that_never_runs_gives_no_figure(tmp_path):
    figures, errors, _ = run_deck(tmp_path, shifter="0")
    assert figures == {}
    assert any("OUT rose 0 times" in line for line in errors)


@pytest.mark.parametrize("rises", [2, 3])
def test_settled_rises(tmp_path, rises):
    figures, errors, _ = run_deck(tmp_path, shifter=train(rises))
    if rises < 3:
        assert figures == {}
        assert any(f"OUT rose {rises} times" in line for line in errors)
    else:
        assert not errors
        assert figures == {"stop_pulse": pytest.approx(1.0, abs=0.002), "stop_edges": 0}


def test_output_stuck_high_after_a_whole_pulse_gives_no_pulse_figure(tmp_path):
    # The fourth phase closes at 79.75 ns and keeps the whole reference pulse, which ends at 80.05 ns. OUT then
    # rises at 80.75 ns, inside the margin, and stays high. The last phase closes at 80.15 ns and sees the same
    # rise inside its margin, and the first three phases end their runs before it.
    figures, errors, echoed = run_deck(tmp_path, extra=step(80.75))
    assert not errors
    assert [line["pulses"] for line in echoed] == [0, 0, 0, 1, 0]
    assert [line["edges"] for line in echoed] == [0] * 5
    assert figures == {"stop_edges": 0}


def test_run_that_never_falls_gives_no_figure(tmp_path):
    figures, errors, _ = run_deck(tmp_path, opens="1u")
    assert figures == {}
    assert any("run does not fall" in line for line in errors)


def test_one_phase_that_does_not_close_gives_no_figure(tmp_path):
    # run can fall from 144.35 ns on, 0.3 ns after the first phase's two periods and inside those of the others.
    figures, errors, echoed = run_deck(tmp_path, opens=f"{EN[0] + 2 * PERIOD + 0.3}n")
    assert figures == {}
    assert len(echoed) == 4
    assert [line for line in errors if "run does not fall" in line] == [
        "Error: run does not fall within two periods of EN at phase 1"]


@pytest.mark.parametrize("shift", [-0.3, 0.3])
def test_close_either_side_of_two_periods(tmp_path, shift):
    figures, errors, echoed = run_deck(tmp_path, delay=f"{2 * PERIOD + shift}n", free=1, opens=LATE_OPEN)
    if shift < 0:
        assert not errors
        assert len(echoed) == 5
        assert set(figures) == {"stop_pulse", "stop_edges"}
    else:
        assert figures == {}
        assert echoed == []
        assert sum("run does not fall" in line for line in errors) == 5


def test_missing_run_node_fails(tmp_path):
    figures, errors, _ = run_deck(tmp_path, run="closed")
    assert figures == {}
    assert any("run does not fall" in line for line in errors)


def test_missing_lsx_node_fails(tmp_path):
    figures, errors, _ = run_deck(tmp_path, lsx="other")
    assert figures == {}
    assert any("lsx does not fall and rise" in line for line in errors)


def test_missing_shared_bench_fails(tmp_path):
    figures, errors, _ = run_deck(tmp_path, root=tmp_path)
    assert figures == {}
    assert errors


# TWO CHANNELS
def test_decks_hold_only_their_cell_and_the_shared_bench():
    check_channel_decks(DECKS, SHARED)


def test_pmos_deck_runs_on_its_cell(tmp_path):
    figures, errors, _ = run_deck(tmp_path, cell="ring_pmos")
    assert not errors
    assert figures == {"stop_pulse": pytest.approx(1.0, abs=0.002), "stop_edges": 0}
