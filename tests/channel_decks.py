import os
import re
import shutil
import subprocess

VALUE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|Fatal)\b|^Warning from checkvalid|simulation\(s\) aborted|Timestep too small", re.I)
INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


def run_channel_deck(tmp_path, deck, stand_in, root, timeout):
    """A channel's deck in plain ngspice, with a stand-in subcircuit in place of the cell and $ROOT set as the
    sign-off sets it: ngspice's output lines, and its error lines with a failed exit among them."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    title, body = deck.read_text().split("\n", 1)
    body = "\n".join(line for line in body.split("\n") if line.strip().lower() != ".end")
    (tmp_path / "deck.sp").write_text(f"{title}\n.option klu\n{stand_in}{body}\n.param vdd=1.2\n.end\n")
    (tmp_path / ".spiceinit").write_text(INIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1", ROOT=str(root))
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True,
                          timeout=timeout)
    lines = (done.stdout + done.stderr).splitlines()
    errors = [line for line in lines if ERROR.search(line)]
    if done.returncode:
        errors.append(f"exit code {done.returncode}")
    return lines, errors


def check_channel_decks(decks, shared):
    """Each channel's deck holds only its title, its cell and the include of the shared bench, the titles differ only
    in the cell's name, and the shared bench names no cell and places nothing."""
    titles = []
    for cell, deck in decks.items():
        title, *lines = deck.read_text().splitlines()
        titles.append(title.replace(cell, "CELL"))
        kept = [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]
        assert kept == [f"xdut vdd 0 en out {cell}", f".include $ROOT/benches/{shared.name}", ".end"]
    assert len(set(titles)) == 1
    text = shared.read_text()
    assert not re.search(r"ring_nmos|ring_pmos", text)
    assert not re.search(r"(?im)^\s*(x\S*\s|\.end\s*$|\.inc|\.lib)", text)


def pulse_points(pulses, end):
    """PWL points of a written OUT wave for a stand-in: low from 0, a pulse at each (rise, width) in ns with 100 ps
    edges, so each mid-supply crossing lies exactly at the time given, and held to end. A width of None leaves OUT
    high."""
    points, last = [(0.0, 0.0)], 0.0
    for rise, width in pulses:
        edges = [(rise - 0.05, 0.0), (rise + 0.05, 1.2)]
        if width is not None:
            edges += [(rise + width - 0.05, 1.2), (rise + width + 0.05, 0.0)]
        for time, level in edges:
            assert time > last, f"stand-in pulses overlap at {time:.2f} ns"
            points.append((time, level))
            last = time
    points.append((end, points[-1][1]))
    text = [f"{time:.4f}n {level}" for time, level in points]
    return "\n+ ".join(" ".join(text[start:start + 8]) for start in range(0, len(text), 8))
