import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study"))
import op_orders  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "study" / "op_orders.py"

NETLIST = """* stand-in cell
.subckt ring_pmos VDD VSS EN OUT
R1 VDD mid 1k
R2 mid VSS 1k
R3 mid OUT 1k
+ tc1=0
R4 OUT VSS 1meg
.ends
"""

# Two sources of unequal voltage in parallel give a singular matrix that no shunt can mend.
SINGULAR = """* stand-in cell
.subckt ring_pmos VDD VSS EN OUT
V1 VDD OUT 0.5
V2 VDD OUT 0.6
.ends
"""

DECK = """* run at tt, 1.2 V, 27 C
.include {folder}/cells.spice
.option rshunt=1e12
Vdd vdd 0 1.2
Ven en 0 0
xdut vdd 0 en out ring_pmos
.control
tran 1n 10n
.endc
.end
"""


# SHUFFLED ORDERS
def elements(netlist):
    return Counter(line for line in netlist.splitlines() if line and line[0] in "RI")


def test_an_order_keeps_every_element_and_its_continuation():
    text = op_orders.shuffled(NETLIST, 1)
    assert elements(text) == elements(NETLIST)
    lines = text.splitlines()
    assert lines[lines.index("+ tc1=0") - 1] == "R3 mid OUT 1k"
    assert lines[1].startswith(".subckt") and lines[-1] == ".ends"


def test_seeds_give_other_orders():
    orders = {op_orders.shuffled(NETLIST, seed) for seed in range(1, 9)}
    assert len(orders) > 1
    assert op_orders.shuffled(NETLIST, 3) == op_orders.shuffled(NETLIST, 3)


@pytest.mark.parametrize("netlist, message", [
    (".subckt a 1 2\nR1 1 2 1k\n", "without .ends"),
    ("R1 1 2 1k\n.ends\n", "without .subckt"),
    (".subckt a 1 2\n+ w=1u\n.ends\n", "continuation without an element"),
])
def test_a_garbled_netlist_is_refused(netlist, message):
    with pytest.raises(ValueError, match=message):
        op_orders.shuffled(netlist, 1)


# DECK
def test_the_deck_gets_an_operating_point_and_the_shunt():
    deck = op_orders.op_deck(DECK.format(folder="/somewhere"), "1e11")
    assert ".include cells.spice" in deck and "rshunt=1e11" in deck
    assert "tran" not in deck and "\nop\n" in deck


@pytest.mark.parametrize("deck, rshunt, message", [
    ("* no control\nR1 1 0 1k\n.end\n", None, "no control section"),
    (DECK.replace(".option rshunt=1e12\n", ""), "1e11", "sets no rshunt"),
    (DECK.replace(".include {folder}/cells.spice\n", ""), None, "includes cells.spice 0 times"),
    (DECK.replace(".include {folder}/cells.spice\n", ".include {folder}/header.spice\n"), None, "0 times"),
    (DECK.replace("cells.spice\n", "cells.spice\n.include cells.spice\n"), None, "2 times"),
])
def test_a_deck_that_cannot_take_the_change_is_refused(deck, rshunt, message):
    with pytest.raises(ValueError, match=message):
        op_orders.op_deck(deck, rshunt)


# VERDICT
@pytest.mark.parametrize("returncode, output, good", [
    (0, "v(out) = 4.0e-01\n", True),
    (0, "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nv(out) = 4.0e-01\n", True),
    (1, "v(out) = 4.0e-01\n", False),
    (0, "no output\n", False),
    (0, "v(out) = 0.0e+00\nError: The operating point could not be simulated successfully.\n", False),
    (0, "DC solution failed -\nv(out) = 0.0e+00\n", False),
    (0, "Error: Transient op failed, timestep too small\nv(out) = 0.0e+00\n", False),
])
def test_verdict_of_one_order(returncode, output, good):
    assert op_orders.converged(returncode, output) is good


# RUNS
def run(tmp_path, netlist, *options):
    source = tmp_path / "source"
    source.mkdir()
    if netlist is not None:
        (source / "cells.spice").write_text(netlist)
    (source / "run.sp").write_text(DECK.format(folder=source))
    (tmp_path / "init").mkdir()
    return subprocess.run([sys.executable, str(SCRIPT), str(source / "run.sp"), str(tmp_path / "orders"),
                           "--spiceinit", str(tmp_path / "init"), "--orders", "2", *options],
                          capture_output=True, text=True, timeout=120)


def test_each_order_runs_its_own_shuffle_with_the_given_shunt(tmp_path):
    result = run(tmp_path, NETLIST, "--rshunt", "1e11")
    assert result.returncode == 0, result.stdout + result.stderr
    first = tmp_path / "orders" / "order_1"
    assert (first / "cells.spice").read_text() == op_orders.shuffled(NETLIST, 1) != NETLIST
    deck = (first / "run.sp").read_text()
    assert ".option rshunt=1e11\n" in deck and "1e12" not in deck


def test_a_circuit_with_a_dc_path_converges_in_every_order(tmp_path):
    result = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 of 2 orders failed" in result.stdout


def test_a_singular_circuit_fails(tmp_path):
    result = run(tmp_path, SINGULAR)
    assert result.returncode == 1
    assert "2 of 2 orders failed" in result.stdout


def test_a_missing_netlist_fails(tmp_path):
    result = run(tmp_path, None)
    assert result.returncode != 0
    assert "cells.spice" in result.stderr
