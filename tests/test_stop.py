import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
DECKS = {"ring_nmos": BENCHES / "channel_stop.sp", "ring_pmos": BENCHES / "pmos_stop.sp"}
VALUE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|Fatal)\b|^Warning from checkvalid|simulation\(s\) aborted|Timestep too small", re.I)
INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"

# STAND-IN CHANNEL
# Before the gate OUT is a pulse train of 40 ns, high for 10 ns between mid-supply crossings, rising at 30.05 ns
# and every 40 ns after; the second rise, 70.05 ns, is the bench's reference, and lsx is its inverse. The long
# low time keeps the later phases from closing in the next pulse. run falls once the EN edge, delayed
# by a line, has arrived, and with free=0 only while the square wave is low, as the run latch does. It can't fall
# before the time opens. Once run is low, the written pattern extra drives OUT.
STAND_IN = """.subckt {cell} vdd vss en out
Vosc osc 0 {oscillator}
Tdelay en 0 late 0 z0=50 td={delay}
Rlate late 0 50
Bclear 0 held I = (time > {opens} && v(late) < 0.6 && ({free} > 0 || v(osc) < 0.6) && v(held) < 1.2) ? 1m : 0
Chold held 0 10f
Rhold held 0 1e12
Blsx {lsx} 0 V = 1.2 - v(osc)
Brun {run} 0 V = v(held) < 0.6 ? 1.2 : 0
Vextra extra 0 pwl({extra})
Bout out 0 V = v(osc) * (v(held) < 0.6 ? 1 : 0) + v(extra) * (v(held) > 0.6 ? 1 : 0)
.ends {cell}
"""
SQUARE = "pulse(0 1.2 30n 100p 100p 9.9n 40n)"
REFERENCE = 70.05
PERIOD = 40.0
HIGH = 10.0


def phases(cell="ring_nmos"):
    """EN times of the deck's phases (mid-supply, ns), from its anchors and offsets. The stand-in's lsx edges are
    its OUT edges, so anchor 0 is the reference rise and anchors 1 and 2 the fall after it."""
    text = DECKS[cell].read_text()

    def row(name):
        line = re.search(rf"(?m)^compose {name} values (.*)$", text)[1]
        return [float(word.strip("()")) for word in line.split()]

    edges = {0: REFERENCE, 1: REFERENCE + HIGH, 2: REFERENCE + HIGH}
    return [edges[anchor] + offset * PERIOD for anchor, offset in zip(row("anchors"), row("offsets"))]


def run_deck(tmp_path, cell="ring_nmos", oscillator=SQUARE, delay="1p", free=0, extra="0 0 1u 0", run="run", opens="40n",
             lsx="lsx"):
    """The bench deck on the stand-in, as the sign-off feeds it: its figures and its error lines."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    title, body = DECKS[cell].read_text().split("\n", 1)
    stand_in = STAND_IN.format(cell=cell, oscillator=oscillator, delay=delay, free=free, extra=extra, run=run, opens=opens,
                               lsx=lsx)
    (tmp_path / "deck.sp").write_text(f"{title}\n.option klu\n{stand_in}{body}\n.param vdd=1.2\n")
    (tmp_path / ".spiceinit").write_text(INIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True,
                          timeout=120)
    text = done.stdout + done.stderr
    figures = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in ("stop_pulse", "stop_edges"):
            figures[match[1]] = float(match[2])
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    if done.returncode:
        errors.append(f"exit code {done.returncode}")
    return figures, errors


def cut_delay(width, phase):
    """Line delay that closes the gate the given fraction of the high time into the pulse after a phase's EN edge."""
    start = phases()[phase] - REFERENCE
    return f"{width * HIGH - start}n"


# STAND-IN TIMING
def test_phases_straddle_both_edges():
    times = [time - REFERENCE for time in phases()]
    assert len(times) >= 5
    assert min(times) < 0 < HIGH < max(times)
    assert any(0 < time < HIGH for time in times)


# PULSE FIGURE
def test_whole_last_pulse_reads_one(tmp_path):
    figures, errors = run_deck(tmp_path)
    assert not errors
    assert figures["stop_pulse"] == pytest.approx(1.0, abs=0.002)
    assert figures["stop_edges"] == 0


def test_pulse_cut_to_half(tmp_path):
    # The first phase's EN edge lies 4 ns before the reference rise, so a 9 ns line closes the gate 5 ns into that
    # pulse: (66.05 + 9 - 70.05)/10 = 0.5. The other phases close later in their pulse or in a low time.
    figures, errors = run_deck(tmp_path, delay=cut_delay(0.5, 0), free=1)
    assert not errors
    assert figures["stop_pulse"] == pytest.approx(0.5, abs=0.005)
    assert figures["stop_edges"] == 0


@pytest.mark.parametrize("width", [0.79, 0.81])
def test_cut_either_side_of_the_row(tmp_path, width):
    figures, errors = run_deck(tmp_path, delay=cut_delay(width, 0), free=1)
    assert not errors
    assert figures["stop_pulse"] == pytest.approx(width, abs=0.002)


def test_narrowest_cut_comes_first(tmp_path):
    # 9 ns: (66.05 + 9 - 70.05)/10 = 0.5 at the first phase, then (68.05 + 9 - 70.05)/10 = 0.7 at the second.
    figures, _ = run_deck(tmp_path, delay="9n", free=1)
    assert figures["stop_pulse"] == pytest.approx((phases()[0] + 9 - REFERENCE) / HIGH, abs=0.005)
    assert (phases()[0] + 9 - REFERENCE) / HIGH < (phases()[1] + 9 - REFERENCE) / HIGH < 1


def test_narrowest_cut_comes_later(tmp_path):
    # 33 ns: the first three phases close in a low time after a whole pulse, and the one just before the fall cuts
    # the pulse that follows its whole one to (79.65 + 33 - 110.05)/10 = 0.26, narrower than the last phase's
    # (80.45 + 33 - 110.05)/10 = 0.34.
    figures, _ = run_deck(tmp_path, delay="33n", free=1)
    before_fall = (phases()[-2] + 33 - REFERENCE - PERIOD) / HIGH
    assert figures["stop_pulse"] == pytest.approx(before_fall, abs=0.005)
    assert before_fall < (phases()[-1] + 33 - REFERENCE - PERIOD) / HIGH


# EDGE FIGURE
# With the latch-like close the first phase closes at its EN edge, 66.05 ns, and its run goes on to 78.05 ns.
# The other phases close at 68.05 ns or later, so the written step reaches OUT inside their 2 ns margin.
@pytest.mark.parametrize("after, edges", [(2.1, 1), (1.9, 0)])
def test_edge_after_the_close(tmp_path, after, edges):
    crossing = phases()[0] + after
    figures, errors = run_deck(tmp_path, extra=f"0 0 {crossing - 0.05}n 0 {crossing + 0.05}n 1.2")
    assert not errors
    assert figures["stop_edges"] == edges
    assert "stop_pulse" not in figures  # OUT stays high, so the last pulse has no width


def test_pulse_after_the_close_counts_two_edges(tmp_path):
    # Both edges lie after the first phase's margin, and inside the margin of the phases that close after it.
    rise, fall = phases()[0] + 2.15, phases()[0] + 2.5
    extra = f"0 0 {rise - 0.05}n 0 {rise + 0.05}n 1.2 {fall - 0.05}n 1.2 {fall + 0.05}n 0"
    figures, errors = run_deck(tmp_path, extra=extra)
    assert not errors
    assert figures["stop_edges"] == 2


# NO FIGURE
def test_output_that_never_runs_gives_no_figure(tmp_path):
    figures, errors = run_deck(tmp_path, oscillator="0")
    assert figures == {}
    assert any("OUT rose 0 times" in line for line in errors)


def test_run_that_never_falls_gives_no_figure(tmp_path):
    figures, errors = run_deck(tmp_path, opens="1u")
    assert figures == {}
    assert any("run does not fall" in line for line in errors)


def test_missing_run_node_fails(tmp_path):
    figures, errors = run_deck(tmp_path, run="closed")
    assert figures == {}
    assert any("run does not fall" in line for line in errors)


def test_missing_lsx_node_fails(tmp_path):
    figures, errors = run_deck(tmp_path, lsx="other")
    assert figures == {}
    assert any("lsx does not fall and rise" in line for line in errors)


# TWO CHANNELS
def test_decks_differ_only_in_the_cell():
    nmos, pmos = (DECKS[cell].read_text() for cell in ("ring_nmos", "ring_pmos"))
    assert "ring_pmos" not in nmos and "ring_pmos" in pmos
    assert pmos.replace("ring_pmos", "ring_nmos") == nmos


def test_pmos_deck_runs_on_its_cell(tmp_path):
    figures, errors = run_deck(tmp_path, cell="ring_pmos")
    assert not errors
    assert figures == {"stop_pulse": pytest.approx(1.0, abs=0.002), "stop_edges": 0}
