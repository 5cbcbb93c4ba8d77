import sys
from pathlib import Path

import pytest
from channel_decks import VALUE, pulse_points, run_channel_deck

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))
import drive  # noqa: E402

FIGURES = ("period_ns", "close_ns", "flush_ns", "fl_ns", "vr_held_v", "tracker_margin", "idle_ns")

# STAND-IN CHANNEL
# Every net that the deck probes is a written wave, so each crossing lies exactly at the time given. OUT rises at
# 100, 140, 180 and 220 ns (P = 40 ns), so with phase 0.85 EN falls at 220 + 34 = 254 ns. run falls at 260 ns
# (close 6 ns), node 50 rises through half of the 0.8 V rail at 270 and 285 ns (flush 285 - 260 = 25 ns), fl rises
# at 300 ns (40 ns, ratio 1.6) and feb falls at 354 ns (EN low 100 ns).
STAND_IN = """.subckt ring_nmos vdd vss en out
Vout out vss pwl({out})
Vrun run vss pwl(0 1.2 259.95n 1.2 260.05n 0 2u 0)
Vfl fl vss pwl({fl})
Vfeb feb vss pwl(0 1.2 353.95n 1.2 354.05n 0 2u 0)
Vvr vr vss 0.8
Vn50 n50 vss pwl({n50})
.ends ring_nmos
"""
OUT = pulse_points([(rise, 16.0) for rise in (100.0, 140.0, 180.0, 220.0, 260.0)], 2000.0)
N50_RISING = "0 0.8 259.95n 0.8 260.05n 0 269.95n 0 270.05n 0.8 277.95n 0.8 278.05n 0 284.95n 0 285.05n 0.8 2u 0.8"
# ring_pmos's last node ends low: the same crossings with the levels swapped, so the last one, at 285 ns, is a fall.
N50_FALLING = "0 0 259.95n 0 260.05n 0.8 269.95n 0.8 270.05n 0 277.95n 0 278.05n 0.8 284.95n 0.8 285.05n 0 2u 0"


def run_deck(tmp_path, fl="0 0 299.95n 0 300.05n 1.2 2u 1.2", n50=N50_RISING):
    title, rest = drive.deck("flush", {"tsettle": "1u", "twait": "400n"})
    deck = tmp_path / "flush.sp"
    deck.write_text(f"{title}\n{rest}")
    lines, errors = run_channel_deck(tmp_path, deck, STAND_IN.format(out=OUT, fl=fl, n50=n50), ROOT, 60)
    figures = {}
    for line in lines:
        match = VALUE.match(line)
        if match and match[1] in FIGURES:
            figures[match[1]] = float(match[2])
    return figures, errors


def test_flush_tracker_and_idle_timer_by_hand(tmp_path):
    figures, errors = run_deck(tmp_path)
    assert not errors
    assert figures == {"period_ns": pytest.approx(40.0, abs=0.01), "close_ns": pytest.approx(6.0, abs=0.01),
                       "flush_ns": pytest.approx(25.0, abs=0.01), "fl_ns": pytest.approx(40.0, abs=0.01),
                       "vr_held_v": pytest.approx(0.8, abs=1e-6), "tracker_margin": pytest.approx(1.6, abs=0.001),
                       "idle_ns": pytest.approx(100.0, abs=0.01)}


def test_last_crossing_may_be_a_fall(tmp_path):
    figures, errors = run_deck(tmp_path, n50=N50_FALLING)
    assert not errors
    assert figures["flush_ns"] == pytest.approx(25.0, abs=0.01)
    assert figures["tracker_margin"] == pytest.approx(1.6, abs=0.001)


def test_drive_probes_the_last_ring_node_of_each_channel():
    # study/drive.py turns ring_nmos's n50 into ring_pmos's n30 before it runs the deck.
    nmos = drive.deck("flush", {})[1]
    pmos = drive.deck("flush", {}, "ring_pmos")[1]
    assert "xdut.n50" in nmos and "xdut.n30" not in nmos
    assert "xdut.n30" in pmos and "xdut.n50" not in pmos
    assert "ring_pmos" in pmos and "ring_nmos" not in pmos


def test_tracker_that_never_rises_gives_no_figure(tmp_path):
    figures, errors = run_deck(tmp_path, fl="0 0 2u 0")
    assert errors
    assert "fl_ns" not in figures and "tracker_margin" not in figures
