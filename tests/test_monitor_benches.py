import re
import shutil
import subprocess
from pathlib import Path

import pytest

from test_monitor_budget import train

BENCHES = Path(__file__).resolve().parents[1] / "benches"
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)
SUPPLY = 1.2


def square(start, period, top=SUPPLY, bottom=0.0):
    """OUT rising through mid-supply at start (ns) and every period after."""
    rise = 0.2
    return f"pulse({bottom} {top} {start - rise / 2}n {rise}n {rise}n {period / 2 - rise}n {period}n)"


def run_deck(folder, deck, out_n, out_p, load="Rl VDD VSS 100k"):
    """The deck around a stand-in ring_monitor whose outputs are sources: exit status and printed figures."""
    assert shutil.which("ngspice"), "ngspice is needed"
    lines = (BENCHES / deck).read_text().splitlines()
    standin = [".subckt ring_monitor VDD VSS EN_N EN_P OUT_N OUT_P", f"Vn OUT_N VSS {out_n}", f"Vp OUT_P VSS {out_p}",
               load, ".ends"]
    (folder / "deck.sp").write_text("\n".join([lines[0], f".param vdd={SUPPLY}", *standin, *lines[1:]]) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    return done.returncode, {name: float(value) for name, value in VALUE.findall(done.stdout)}


# OSCILLATION
@pytest.mark.parametrize("fast, slow", [("n", "p"), ("p", "n")])
def test_each_ring_reads_its_own_period_in_either_order(tmp_path, fast, slow):
    outputs = {fast: square(100, 30), slow: square(150, 50)}
    code, figures = run_deck(tmp_path, "oscillation.sp", outputs["n"], outputs["p"])
    assert code == 0
    assert figures[f"freq_{fast}_mhz"] == pytest.approx(1e3 / 30, rel=1e-5)
    assert figures[f"freq_{slow}_mhz"] == pytest.approx(1e3 / 50, rel=1e-5)
    assert figures["ratio_np"] == pytest.approx(figures["freq_n_mhz"] / figures["freq_p_mhz"], rel=1e-6)
    assert figures["window_ns"] == pytest.approx(200, abs=0.2)


def test_current_of_a_known_load(tmp_path):
    """100 kohm across 1.2 V draws 12 uA over any window."""
    code, figures = run_deck(tmp_path, "oscillation.sp", square(100, 30), square(150, 50))
    assert code == 0
    assert figures["idd_ua"] == pytest.approx(12.0, rel=1e-4)


@pytest.mark.parametrize("slow", ["n", "p"])
def test_current_is_taken_over_the_slower_period(tmp_path, slow):
    """A 60 uA pulse drawn from 160 to 170 ns lies inside the slower ring's first period (150 to 200 ns) and outside
    the faster one's (100 to 130 ns), so it adds 12 uA to the 12 uA of the resistor."""
    outputs = {slow: square(150, 50), ("p" if slow == "n" else "n"): square(100, 30)}
    load = "Rl VDD VSS 100k\nIpulse VDD VSS pulse(0 60u 160n 10p 10p 10n 1)"
    code, figures = run_deck(tmp_path, "oscillation.sp", outputs["n"], outputs["p"], load)
    assert code == 0
    assert figures["idd_ua"] == pytest.approx(24.0, rel=2e-3)


def test_first_period_is_read(tmp_path):
    """A ring whose first period is 60 ns and later ones 50 ns reads 60 ns."""
    code, figures = run_deck(tmp_path, "oscillation.sp", square(100, 30), train([150, 210, 260, 310]))
    assert code == 0
    assert figures["freq_p_mhz"] == pytest.approx(1e3 / 60, rel=1e-5)


@pytest.mark.parametrize("ring", ["n", "p"])
def test_ring_that_never_starts_prints_no_figure(tmp_path, ring):
    outputs = {"n": square(100, 30), "p": square(150, 50)}
    outputs[ring] = "0"
    code, figures = run_deck(tmp_path, "oscillation.sp", outputs["n"], outputs["p"])
    assert code != 0
    assert figures == {}


def test_single_rise_runs_to_the_cap_and_fails(tmp_path):
    code, figures = run_deck(tmp_path, "oscillation.sp", square(100, 30), train([150], high=3000))
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("top, passes", [(1.081, True), (1.079, False)], ids=["just_inside", "just_past"])
def test_high_swing_limit(tmp_path, top, passes):
    code, figures = run_deck(tmp_path, "oscillation.sp", square(100, 30), square(150, 50, top=top))
    assert (code == 0) is passes
    assert ("freq_p_mhz" in figures) is passes


@pytest.mark.parametrize("bottom, passes", [(0.119, True), (0.121, False)], ids=["just_inside", "just_past"])
def test_low_swing_limit(tmp_path, bottom, passes):
    code, figures = run_deck(tmp_path, "oscillation.sp", square(100, 30, bottom=bottom), square(150, 50))
    assert (code == 0) is passes
    assert ("freq_n_mhz" in figures) is passes


# STANDBY
def test_standby_reads_a_known_leak(tmp_path):
    """1.2 V over 60 Mohm leaks 20 nA."""
    code, figures = run_deck(tmp_path, "standby.sp", "0", "0", "Rl VDD VSS 60meg")
    assert code == 0
    assert figures["idd_na"] == pytest.approx(20.0, rel=1e-6)
    assert figures["out_n_v"] == pytest.approx(0.0, abs=1e-9)
