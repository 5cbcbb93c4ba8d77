# Ring-oscillator process monitor on IHP SG13G2

The monitor holds two free-running ring oscillators, one NMOS-weighted and one PMOS-weighted, each behind an NMOS source-follower header that sets a ring rail near 0.8 V and switches the ring off.
A level shifter and a gated buffer bring each ring's output back to VDD.
Software reads the frequencies as a measure of silicon speed and maps the slower one to the lowest safe supply with a conservative linear law.

Both channels, `ring_nmos` and `ring_pmos`, are built end to end: sizing, schematic, layout, extraction and their benches, with a clean stop of the output when EN falls.
The top cell `ring_monitor` holds one of each: its schematic and layout pass DRC and LVS and are extracted (`doc/ring_monitor_layout.md`). The monitor's benches, the views and the fit are still open and are listed in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make signoff` | builds every netlist and layout from source, checks the guard rings, then runs `signoff run signoff/ring_monitor.toml` |
| `make test` | runs the project's own tests (pytest) |
| `make guard-rings` | checks that every ring oscillator in each channel's GDS and in the monitor's has its own closed p+ guard ring |
| `make picture` | draws `doc/ring_monitor_layout.png` from the monitor's generated GDS |
| `make size` | runs the sizing code (`python3 -m ring_monitor.candidates`) on the schematic at the five corners at 27 C, at sf_125 and ff_125, and at ss, -40 C and 1.08 V, and prints the candidates, their figures and the chosen stage tables (about 27 minutes on three cores, not part of CI) |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`.
Both commands install what they use where it is missing (pytest and the klayout module from PyPI, and patch from Debian's packages for `make signoff`), and stop with a message where a tool or the PDK is missing.
`.ci/run` installs make where it is missing and runs both commands, in that order.

## Tools

`signoff` is a required tool. It is installed on the build machine, and the project never wraps or copies its checks.
The other tools are ngspice 45, xschem 3.4 (the request names 3.4, and 3.4.7 is installed), KLayout 0.30 with its Python module, Magic, Netgen, GNU make, and Python 3.11 with pytest.
The IHP SG13G2 PDK must lie in `$PDK_ROOT/ihp-sg13g2`.

## Layout of the repository

| Path | Contents |
|---|---|
| `ring_monitor/` | Python package: stage tables (`sizing.py`) and the sizing code (`candidates.py`), the channels' layout generator (`layout.py`) and the monitor's (`monitor_layout.py`), guard-ring count check, post-script measurements, the layout picture |
| `ring_monitor/primitives/` | the device library, usable without the monitor (`doc/primitives.md`) |
| `xschem/` | schematics and symbols, with the generator of the channel and monitor schematics |
| `benches/` | ngspice benches that signoff runs on the extracted netlists |
| `study/` | study decks and their drivers (`drive.py` on the schematic, `op_orders.py` on a bench's operating point, the monitor's budget deck and projection), with runs under `build/study` |
| `signoff/` | the sign-off configuration, the locked limits copy and the pending list |
| `doc/` | design review, design study and notes |
| `tests/` | pytest, `tests/cases` (own inputs), `tests/fixtures` (files from elsewhere), `tests/faults` (planted faults) |

Built files go to `build/` and are never committed.
