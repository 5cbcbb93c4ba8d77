import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "study" / "monitor_budget.sp"
FIGURES = ("freq_n_mhz", "spread_n", "freq_p_mhz", "spread_p", "tsim_ns")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small", re.I)
INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
CORNER = ".temp 27\n.param vdd=1.2 tstop=310n\n"
STOP = 310.0  # ns

# STAND-IN CHANNELS
# OUT of each cell is a source of known period, so the deck needs no models of the kit. A PULSE from 20 ns
# rises through mid-supply at 20.05 ns and every period after.
STAND_IN = """.subckt {cell} vdd vss en out
Vout out vss {source}
.ends {cell}
"""


def square(period):
    return f"pulse(0 1.2 20n 100p 100p {period / 2 - 0.1:g}n {period:g}n)"


def train(rises, high=10.0):
    """PWL with OUT crossing mid-supply upwards at the given times (ns), each pulse high for a fixed time."""
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise - 0.05:.3f}n 0", f"{rise + 0.05:.3f}n 1.2", f"{rise + high - 0.05:.3f}n 1.2",
                   f"{rise + high + 0.05:.3f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def after(start, periods):
    """Rise times from a start, one for each period added."""
    rises = [start]
    for period in periods:
        rises.append(rises[-1] + period)
    return rises


# RUNS
def run_deck(tmp_path, ring_nmos=square(30), ring_pmos=square(50), corner=CORNER, netlists=None):
    """The deck in its own run folder on stand-in netlists: its figures, its error lines and its exit status."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    run = tmp_path / "run"
    run.mkdir()
    (run / "corner.spice").write_text(corner)
    (run / ".spiceinit").write_text(INIT)
    if netlists is None:
        netlists = tmp_path / "netlists"
        netlists.mkdir()
        for cell, source in (("ring_nmos", ring_nmos), ("ring_pmos", ring_pmos)):
            (netlists / f"{cell}.spice").write_text(STAND_IN.format(cell=cell, source=source))
    environment = dict(os.environ, NETLISTS=str(netlists), SPICE_USERINIT_DIR=str(run), OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", str(DECK)], cwd=run, env=environment, capture_output=True, text=True,
                          timeout=120)
    text = done.stdout + done.stderr
    figures = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in FIGURES:
            figures[match[1]] = float(match[2])
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    return figures, errors, done.returncode


# FREQUENCIES
@pytest.mark.parametrize("periods", [(30, 50), (50, 30)], ids=["nmos_faster", "pmos_faster"])
def test_frequencies_of_both_rings(tmp_path, periods):
    figures, errors, code = run_deck(tmp_path, ring_nmos=square(periods[0]), ring_pmos=square(periods[1]))
    assert code == 0 and not errors
    assert figures["freq_n_mhz"] == pytest.approx(1e3 / periods[0], rel=1e-4)
    assert figures["freq_p_mhz"] == pytest.approx(1e3 / periods[1], rel=1e-4)
    assert figures["spread_n"] == pytest.approx(0, abs=1e-6)
    assert figures["spread_p"] == pytest.approx(0, abs=1e-6)
    assert figures["tsim_ns"] == pytest.approx(STOP, abs=1e-6)


# SPREAD
# The three last periods have a mean of 35 ns and one of them lies 10 ns off it, above or below, so the spread is
# 10/35 and the frequency 1e3/35 MHz. The 60 ns period before them must not count.
@pytest.mark.parametrize("periods", [(30, 30, 45), (45, 30, 30), (40, 40, 25)])
@pytest.mark.parametrize("cell", ["n", "p"])
def test_spread_of_unequal_periods(tmp_path, cell, periods):
    unequal = train(after(40, (60, *periods)))
    figures, errors, code = run_deck(tmp_path, **{f"ring_{cell}mos": unequal})
    assert code == 0 and not errors
    assert figures[f"spread_{cell}"] == pytest.approx(10 / 35, rel=1e-4)
    assert figures[f"freq_{cell}_mhz"] == pytest.approx(1e3 / 35, rel=1e-4)
    other = "p" if cell == "n" else "n"
    assert figures[f"spread_{other}"] == pytest.approx(0, abs=1e-6)


# RISES BEFORE THE STOP
# The fourth rise of the train crosses mid-supply half a nanosecond before or after the stop.
@pytest.mark.parametrize("shift", [-0.5, 0.5], ids=["four", "three"])
@pytest.mark.parametrize("cell", ["n", "p"])
def test_four_rises_before_the_stop(tmp_path, cell, shift):
    rises = after(STOP + shift - 150, (50, 50, 50))
    figures, errors, code = run_deck(tmp_path, **{f"ring_{cell}mos": train(rises)})
    if shift < 0:
        assert code == 0 and not errors
        assert figures[f"freq_{cell}_mhz"] == pytest.approx(20.0, rel=1e-4)
        assert set(figures) == set(FIGURES)
    else:
        assert code != 0
        assert figures == {}
        assert errors == [f"Error: out_{cell} rose 3 times before the stop and three periods need four rises"]


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("present", [(), ("ring_nmos",)], ids=["empty", "no_ring_pmos"])
def test_missing_netlist_fails(tmp_path, present):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell in present:
        (netlists / f"{cell}.spice").write_text(STAND_IN.format(cell=cell, source=square(30)))
    figures, errors, code = run_deck(tmp_path, netlists=netlists)
    assert code != 0
    assert figures == {}
    assert any("Could not find include file" in line for line in errors)


def test_netlist_of_another_cell_fails(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "ring_nmos.spice").write_text(STAND_IN.format(cell="ring_nmos", source=square(30)))
    (netlists / "ring_pmos.spice").write_text(STAND_IN.format(cell="ring_other", source=square(50)))
    figures, errors, code = run_deck(tmp_path, netlists=netlists)
    assert code != 0
    assert figures == {}
    assert any("unknown subckt" in line for line in errors)


def test_corner_without_stop_time_fails(tmp_path):
    figures, _, code = run_deck(tmp_path, corner=".temp 27\n.param vdd=1.2\n")
    assert code != 0
    assert figures == {}
