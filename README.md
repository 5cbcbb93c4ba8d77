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

Both channels, `ring_nmos` and `ring_pmos`, are built end to end: sizing, schematic, layout, extraction and benches, with a clean stop of the output when EN falls.
In each channel the header holds the rail after a stop until a flush tracker, a replica of one stack of the ring's weighted side, has timed the held ring's clearing, and only then can the release chain start, so an EN that rises again, however soon after a stop, gives whole OUT pulses from the first one (design studies of the NMOS-weighted and the PMOS-weighted channel, Enabling again after a stop). In `ring_nmos` a supply that comes up with EN_N high does so as well.
The top cell `ring_monitor` holds one of each. Its schematic and layout pass DRC and LVS, and its own benches judge every binding row of the specification on its RC extraction, over the 15 corners and 40 mismatch samples (design study of the monitor's benches).
The psrr, reading and pulling benches, the views and the fit are still open and are listed in `signoff/pending`.

## Figures

The monitor's sign-off figures below are those of the clean-clone `.ci/run` of commit f18a776, pinned to two cores, which took 97 min 53 s, 6 min 45 s of it in pytest (911 tests), and its sign-off checks 5,503 s.
The machine ran about two and a half times slower than for the run of commit 9f54378, which took 35 min 4 s, and at that speed the sign-off run of f18a776 projects to about 37 minutes on two cores (design study of the monitor's benches, Sign-off time).
It ended `SIGNOFF OPEN`: DRC, LVS and PEX pass on all three cells, every binding row, the three locked goals and the re-enable rows of ring_nmos are met, and every planted fault entry is caught but two.
signoff refuses a goal as the check that catches a fault, so the entries of the two skew faults error and are listed in `signoff/pending` with a 'tool:' reason, and a stand-in entry of each, which works the goal from the oscillation bench in the patched copy, is caught.
`.ci/run` in a clean clone of that commit remakes the run (design study of the monitor's benches, Runs).
Since that run, the control logic of both channels has gained the flush tracker, the idle timer and the release chain that starts from the stop, and ring_pmos has lost its late timer; no device of either ring has moved. The rows of the re-enable, restart and power-up benches and the area below come from runs of the present sources, named with each figure, and every sign-off run judges every row again.
The figures after RC extraction of the whole monitor, at 1.2 V:

| Figure | Value | Limit |
|---|---|---|
| Supply current, both rings running, tt_27 | 16.11 uA | at most 20 uA |
| Standby current, tt_27 | 16.3 nA | at most 50 nA |
| Start-up, later of the two rings | 152.4 ns at tt_27, at most 225.5 ns (ss_125) | at most 1000 ns |
| Mismatch, sigma/mean over 40 samples at tt_27 | 0.466 % (NMOS-weighted), 0.466 % (PMOS-weighted) | at most 1 % |
| Frequency at tt_27, NMOS-weighted and PMOS-weighted ring | 32.40 and 19.73 MHz | |
| ratio_np at fs_27 and sf_27 | 1.852 and 1.414 | |
| skew_separation and skew_sense | 0.2364 and 0.2364 | at least 0.10 |
| speed_sensitivity, freq_n at ff_27 over ss_27 | 48.73 / 20.09 = 2.425 | at least 1.3 |
| ring_nmos re-enabled after a stop at nine off times, tt_27: narrowest OUT_N pulse over the settled high time, and largest period deviation (run `reenable_tt_27`) | 1.0000 and 0.00131 | at least 0.8, at most 0.2 |
| ring_nmos powered up with EN_N high, tt_27 and ff_125 at 1.32 V: narrowest of the first six OUT_N pulses over the settled high time, and largest deviation of the first five periods (runs `powerup_corners` and `powerup_ff_125_132`) | 0.9997 and 0.00119, 0.9993 and 0.00945 | at least 0.8, at most 0.2 |
| ring_pmos restarted after six stops in the low time (0.5, 0.6 and 0.75 of a period after a rise, EN low for 0.1 to 0.75 of the start-up time), tt_27: narrowest OUT_P pulse over the settled high time, and largest period deviation (run `restart_pmos_tt_27` of the design study of the PMOS-weighted channel) | 0.9998 and 0.00051 | at least 0.8, at most 0.2 |
| Area of `ring_monitor` (`signoff run signoff/ring_monitor.toml --only drc,lvs,pex`) | 7,959.5 um2 | 10,000 um2 (stretch) |

Outside the sign-off, at ss, -40 C and 1.08 V, ring_nmos restarted after eight stops (in the high time and the low time, with EN low from 0.5 to 7 start-up times) runs within 0.017 % of the frequency of its start from standby from the first OUT_N pulse, with pulses of at least 0.99998 of the settled high time and periods within 0.033 % of the settled period (rows `restart_cold_freq`, `restart_cold_pulse` and `restart_cold_periods` of `signoff/study.toml`, run `restart_ss_m40_108` of the design study of the NMOS-weighted channel).
ring_pmos restarted after its six stops in the low time at the same crossing runs within 0.025 % of the frequency of its start from standby, with pulses of at least 0.99999 of the settled high time and periods within 0.026 % of the settled period (rows `pmos_restart_cold_pulse` and `pmos_restart_cold_periods` of `signoff/study.toml`, run `restart_pmos_ss_m40_108` of the design study of the PMOS-weighted channel).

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
| `study/` | study decks and their drivers (`drive.py` on the schematic, `op_orders.py` on a bench's operating point, the monitor's budget deck and projection, the monitor's long decks), with runs under `build/study` |
| `signoff/` | the sign-off configuration, the locked limits copy, the pending list, and `study.toml` with the benches that run only in studies |
| `doc/` | design review, design studies and notes |
| `tests/` | pytest, `tests/cases` (own inputs), `tests/fixtures` (files from elsewhere), `tests/faults` (planted faults) |

Built files go to `build/` and are never committed.
