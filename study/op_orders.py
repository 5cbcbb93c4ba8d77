"""Operating point of a signoff run deck with the element lines of its netlist in shuffled orders."""
import argparse
import os
import random
import re
import subprocess
from pathlib import Path

FAILURES = ("could not be simulated", "dc solution failed", "op failed")


def shuffled(netlist, seed):
    """The netlist with the elements of each subcircuit in another order, continuation lines kept with theirs."""
    order = random.Random(seed)
    lines, body = [], None
    for line in netlist.splitlines():
        if line.lower().startswith(".subckt"):
            lines.append(line)
            body = []
        elif line.lower().startswith(".ends"):
            if body is None:
                raise ValueError(".ends without .subckt")
            order.shuffle(body)
            lines += [part for element in body for part in element] + [line]
            body = None
        elif body is not None and line.startswith("+"):
            if not body:
                raise ValueError(f"continuation without an element: {line}")
            body[-1].append(line)
        elif body is not None and line.strip() and not line.startswith("*"):
            body.append([line])
        else:
            lines.append(line)
    if body is not None:
        raise ValueError(".subckt without .ends")
    return "\n".join(lines) + "\n"


def converged(returncode, output):
    text = output.lower()
    return returncode == 0 and re.search(r"^v\(out\) = ", output, re.M) is not None \
        and not any(failure in text for failure in FAILURES)


def op_deck(deck, rshunt=None):
    """The run deck with its netlist included from the run folder and an operating point in place of its control."""
    if ".control" not in deck:
        raise ValueError("the deck has no control section")
    deck, includes = re.subn(r"^\.include (\S*/)?cells\.spice$", ".include cells.spice", deck, flags=re.M)
    if includes != 1:
        raise ValueError(f"the deck includes cells.spice {includes} times, not once")
    deck = deck[:deck.index(".control")] + ".control\nop\nprint v(out)\n.endc\n.end\n"
    if rshunt:
        if "rshunt=" not in deck:
            raise ValueError("the deck sets no rshunt")
        deck = re.sub(r"rshunt=\S+", f"rshunt={rshunt}", deck)
    return deck


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="run deck of a signoff run, beside its cells.spice")
    parser.add_argument("folder", help="run folder under build/study")
    parser.add_argument("--spiceinit", required=True, help="folder that holds the run's .spiceinit")
    parser.add_argument("--orders", type=int, default=10)
    parser.add_argument("--rshunt", default=None)
    args = parser.parse_args()

    deck = op_deck(Path(args.deck).read_text(), args.rshunt)
    netlist = (Path(args.deck).parent / "cells.spice").read_text()
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(Path(args.spiceinit).resolve())}
    failed = 0
    for seed in range(1, args.orders + 1):
        run = Path(args.folder) / f"order_{seed}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "cells.spice").write_text(shuffled(netlist, seed))
        (run / "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=environment, capture_output=True, text=True)
        (run / "run.log").write_text(result.stdout + result.stderr)
        good = converged(result.returncode, result.stdout + result.stderr)
        failed += not good
        print(f"order {seed}: {'converged' if good else 'failed'}", flush=True)
    print(f"{failed} of {args.orders} orders failed")
    raise SystemExit(1 if failed else 0)


if __name__ == "__main__":
    main()
