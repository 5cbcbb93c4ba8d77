# Ring-oscillator process monitor on IHP SG13G2

```
make test       # the project's own tests (pytest)
make signoff    # builds every netlist and layout, checks the guard rings, runs signoff run signoff/ring_monitor.toml
```

These two commands are the whole set-up.
Each creates a virtual environment at `build/venv` from the first `python3` on `PATH`, with the system's site packages, so a klayout module that is already installed is used.
Where `venv` or `ensurepip` is missing, python3-venv is installed with apt, and where pytest or the klayout module is missing, it is installed into the venv with pip.
`make signoff` also installs patch with apt where it is missing, and puts the venv first on `PATH`, because the benches' post scripts run as `python3 -m ...`.
A missing tool or PDK stops either command with a message.
`PDK_ROOT` defaults to `/opt/pdk`, and the Makefile sets `PDK` to `ihp-sg13g2`.
CI runs `.ci/run`, which installs make where it is missing, runs `make test`, prints `signoff/pending` and runs `make signoff`.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

## Design

The monitor holds two free-running ring oscillators, one NMOS-weighted and one PMOS-weighted, each behind an NMOS source-follower header that sets a ring rail near 0.8 V and switches the ring off.
A level shifter and a gated buffer bring each ring's output back to VDD.
Software reads the frequencies as a measure of silicon speed and maps the slower one to the lowest safe supply with a conservative linear law.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V nominal, 1.08 to 1.32 V in operation |
| VSS | ground | substrate and ring ground |
| EN_N | input | runs the NMOS-weighted ring while high |
| EN_P | input | runs the PMOS-weighted ring while high |
| OUT_N | output | full-swing clock of the NMOS-weighted ring, held low while the ring is off |
| OUT_P | output | full-swing clock of the PMOS-weighted ring, held low while the ring is off |

Both channels, `ring_nmos` and `ring_pmos`, are built end to end: sizing, schematic, layout, extraction and their benches, with a clean stop of the output when EN falls.
The top cell `ring_monitor` holds one of each, and its schematic and layout pass DRC and LVS and are extracted.
The monitor's own benches, the views and the fit are still open and are listed in `signoff/pending`.

## Figures

The clean-clone `.ci/run` of commit 5c3a4c9 took 18 min 52 s of wall time, 3 min 57 s of it in pytest (721 tests), on an eight-core machine shared with other runs.
It ended `SIGNOFF OPEN`: DRC, LVS and PEX pass on all three cells, every channel row is met, and 6 of 6 planted faults are caught.
The items that fail are the monitor's five specification rows and its three locked goals, whose benches are not written yet, and `signoff/pending` lists them beside the parts not built yet.
`.ci/run` in a clean clone of that commit remakes the run. Its figures after RC extraction at tt_27 and 1.2 V, against the specification's limits:

| Figure | Value | Limit |
|---|---|---|
| Frequency, ring_nmos and ring_pmos | 32.50 and 19.71 MHz | |
| Supply current, ring_nmos and ring_pmos | 9.37 and 6.57 uA, 15.94 uA together | 20 uA for the monitor |
| Standby current, ring_nmos and ring_pmos | 8.79 and 7.42 nA | 50 nA for the monitor |
| Start-up, ring_nmos and ring_pmos | 129.4 and 152.5 ns, at most 194.2 ns over the judged corners | 1000 ns |
| Skew separation of the two channels (`channel_skew`) | 0.2372 | at least 0.10 |
| Area of `ring_monitor` | 6,035.7 um2 | 10,000 um2 (stretch) |

## Other commands

| Command | What it does |
|---|---|
| `make guard-rings` | checks that every ring oscillator in each channel's GDS and in the monitor's has its own closed p+ guard ring |
| `make picture` | draws `doc/ring_monitor_layout.png` from the monitor's generated GDS |
| `make schematics` | writes the committed channel and monitor schematics from the stage tables |
| `make size` | runs the sizing code (`python3 -m ring_monitor.candidates`) on the schematic at the five corners at 27 C, at sf_125 and ff_125, and at ss, -40 C and 1.08 V, and prints the candidates, their figures and the chosen stage tables (about 27 minutes on three cores, not part of CI) |

## Tools

`signoff` is a required tool. It is installed on the build machine, and the project never wraps or copies its checks.
The other tools are ngspice 45, xschem 3.4 (the request names 3.4, and 3.4.7 is installed), KLayout 0.30 with its Python module, Magic, Netgen, GNU make and Python 3.11 or later.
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
| `doc/` | design review, design studies and notes |
| `tests/` | pytest, `tests/cases` (own inputs), `tests/fixtures` (files from elsewhere), `tests/faults` (planted faults) |

Built files go to `build/` and are never committed.
