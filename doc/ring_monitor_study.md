# Design study of the monitor's benches

The monitor's rows are judged on the RC-extracted top cell `ring_monitor`, with both channels in one flat netlist.
Every figure that a locked row or goal reads is taken at the top cell's ports (OUT_N, OUT_P, VDD and the enables), so a planted layout fault that renames inner nets still leaves them measurable.
One EN source drives EN_N and EN_P together, rising at 5 ns, each output drives 10 fF, and every node is shunted to ground with 100 Gohm, as in the channel benches, because the inner nodes of the ring_pmos stacks float in standby.

| Bench | Deck | Prints | Window | Runs in the sign-off |
|---|---|---|---|---|
| `oscillation` | `benches/oscillation.sp` | freq_n_mhz, freq_p_mhz, ratio_np, idd_ua | to the second rise of the slower ring | 15 corners and 40 samples at tt_27 |
| `standby` | `benches/standby.sp` | idd_na, both outputs | operating point | tt_27 and ff_125 |
| `startup` | `benches/startup.sp`, post `python3 -m ring_monitor.measure monitor` | t_edge_ns (later ring), t_edge_n_ns, t_edge_p_ns, early_period_error_n, early_period_error_p | to the seventh full-swing edge after each ring's settled edge | 15 corners |
| `headers` | `benches/headers.sp` through `python3 -m ring_monitor.oscillation --cell ring_monitor` | header_n_ua, header_p_ua, vr_n_v, vr_p_v | two periods of each ring from 200 ns | tt_27 |

The stop benches stay on the extracted channels (`channel_stop`, `pmos_stop`), because the stop is each channel's own latch and a monitor deck would double their cost.
The channel benches for oscillation, standby and start-up left the sign-off run with this work. They are kept in `signoff/study.toml` for study runs, beside the long decks of this note.

## Rows

| Row | Figure | Limit | Corners |
|---|---|---|---|
| `active_current` (locked) | oscillation.idd_ua | at most 20 uA | tt_27 |
| `standby_current` (locked) | standby.idd_na | at most 50 nA | tt_27 |
| `startup` (locked) | startup.t_edge_ns | at most 1000 ns | all 15 |
| `mismatch_n`, `mismatch_p` (locked) | sigma/mean of freq_n_mhz, freq_p_mhz | at most 0.01 | 40 samples at tt_27 |
| `startup_typical` | startup.t_edge_ns | at most 1000 ns | tt_27, for the feedback fault |
| `early_periods_n`, `early_periods_p` | early_period_error_n, _p | at most 0.2 | all 15 |
| `current`, `standby_hot`, `startup_n`, `startup_p`, header and rail rows | | stretch | |

The early-period figure of a ring that never settles is left out rather than printed as zero, so its row fails while `startup` reads the end of the window.
The feedback fault is judged on `startup_typical`, because a fault on the locked row would simulate all 15 corners.

## The oscillation window

A noiseless transient with interpolated crossings gives a frequency from a single period, so the bench reads each ring's first whole period: from its first rise through half the supply to its second.
The run pauses at every such rise and on the way back below 10 % of VDD, and stops once both rings have risen twice, or at 2505 ns.
A period counts only where its output swings past 10 % and 90 % of the supply, and a ring with fewer than two rises prints no figure and fails the run.
The supply charge is integrated over the period of the slower ring, whichever it is, so a fault that makes ring_pmos the faster one is still read correctly.

The first period lies close to the settled period.
Run `monitor_long` holds both rings from EN to 1250 ns with a 50 ps step cap, and `study/periods.py` compares each ring's first period with the mean of its later ones:

| Corner | ring_nmos settled (MHz) | First period off by | ring_pmos settled (MHz) | First period off by |
|---|---|---|---|---|
| tt_27 | 32.532 | +0.024 % | 19.734 | +0.033 % |
| ss_m40 | 15.406 | +0.084 % | 8.598 | +0.082 % |
| ff_125 | 55.482 | +0.052 % | 38.832 | +0.118 % |

The first period is the longest, so the bench reads a frequency at most 0.12 % low at these corners.
The early-period rows judge the first three periods of each ring at all 15 corners on the start-up run, and the largest figure there is 0.0014 (sf_125, ring_nmos) in sign-off run `ci31`.

The step cap is 100 ps, as in the start-up deck, against 50 ps in the channel benches.
It moves ring_nmos more than ring_pmos because ring_nmos has the faster stages:

| Corner | Cap | freq_n_mhz | freq_p_mhz |
|---|---|---|---|
| tt_27 | 20 ps | 32.554 | 19.727 |
| tt_27 | 50 ps | 32.524 | 19.728 |
| tt_27 | 100 ps | 32.411 | 19.732 |
| ff_m40 | 20 ps | 43.712 | 27.465 |
| ff_m40 | 50 ps | 43.632 | 27.468 |
| ff_m40 | 100 ps | 43.356 | 27.474 |

The 20 ps and 50 ps rows are runs `cap20` and `cap50`, and the 100 ps rows come from the sign-off run `ci17` below.
Over the two corners the 20 ps runs took 235 s and the 50 ps runs 107 s on one core, extraction included, and the two 100 ps runs of `ci17` took 35 s and 24 s.
The frequencies of ring_nmos therefore read 0.4 to 0.8 % low, and ratio_np by the same share, while ring_pmos is within 0.05 %.
The offset is the same for every sample: ten samples of the mismatch run, rerun with a 20 ps cap (run `mc_cap`), moved by -0.438 % for ring_nmos and +0.026 % for ring_pmos, each with a standard deviation of 0.008 % over the ten.
The cap therefore adds nothing to the mismatch figures, and in the goals it cancels to within 0.5 % of their value.

## Start-up

`benches/startup.sp` pauses at every full-swing event of a ring that is not judged yet, its fall below 10 % of VDD and its rise through 90 %.
At each pause it searches the new samples for full-swing edges as the post script finds them and judges each ring by design review R1 on its whole record: an edge counts once it is followed by three periods within 20 % of the settled period, the mean of the last three periods, which must agree within 2 %.
The run stops at the sample that completes the second judgement, so at seven full-swing edges after the later ring's settled edge.
It also stops at 1000.1 ns after EN while a ring has shown no full-swing edge, and at a cap of 2505 ns, which holds the seventh edge of ring_pmos at ss, -40 C and 1.08 V (353 ns start, 247.6 ns period).
The post script prints t_edge_ns as the later of the two settled edges, or the window's end where a ring never settles, and each settled ring's own edge and early-period figure.
`tests/test_measure.py` runs the deck on stand-in outputs: it stops within 0.1 ns of the seventh edge of the slower ring in either order, reads a start at 990 ns as 990 ns and one at 1010 ns as late, stops between 1000.1 and 1000.2 ns for an output that never starts, and reads the R18 crossing at 353 ns.

## Supply current and its error

`idd_ua` is the supply charge over one whole period of the slower ring divided by that period, and that window holds about 1.65 periods of ring_nmos at tt_27.
The part period of ring_nmos carries charge that is not spread evenly over its period, mostly the charge of its output edges (design review R14).

The bound has two terms.
- The charge of the faster ring's output edges over the window. Run `edge_charge` records ring_nmos alone at tt_27 and integrates its supply current from 250 ns. A rising OUT edge draws 38.6 fC above the mean within 4 ns and a falling one 16.8 fC. The 10 fF load and the wire on OUT take only about 16 fC of a rise, and the output gate, the shifter and their crossing current take the rest. The cumulative charge swings by 53.7 fC about its mean within one period, which bounds the error of a window of any length at any phase. Over the bench's window of 50.68 ns that is 1.06 uA, and the same record gives -0.56 to +0.81 uA for a window of that length slid over every phase.
- The supply strap's drop times the current's supply slope. The channels alone draw 36.9 and 25.9 uA/V more at 1.22 V than at 1.18 V (run `channels_slope`), 62.8 uA/V together. Even 20 ohm of strap and rail, more than the 4.9 ohm of the worst strap path in the monitor's layout note (The monitor's top cell, Drop in the straps, by hand), drops 0.32 mV at 16 uA and moves the current by 0.02 uA.

The bench's bound is therefore 1.08 uA, 6.7 % of the current, at tt_27.

| Measurement | Window | Supply current (uA) | ring_nmos (MHz) | ring_pmos (MHz) |
|---|---|---|---|---|
| `oscillation` bench, sign-off run `ci17` | 157.3 to 208.0 ns, one ring_pmos period | 16.051 | 32.411 | 19.732 |
| Long run `monitor_long` | twenty ring_pmos periods from its second rise, about 208 to 1222 ns, which hold 32 whole periods of ring_nmos | 15.957 | 32.532 | 19.734 |
| Channels alone, `channels_alone` | four periods of each from 250 ns | 9.369 + 6.569 = 15.938 | 32.501 | 19.712 |

The bench reads 0.094 uA above the long run and 0.113 uA above the channels alone, well inside the bound.
The long run and the channels alone agree within 0.019 uA, inside the long run's own bound of 0.053 uA from the edge charge plus 0.02 uA from the strap.
Over each single ring_pmos period of run `monitor_long` at tt_27 the current reads 15.39 to 16.77 uA against 15.96 uA over twenty periods, which the sliding-window figures above predict.
The active-current row has 3.95 uA of margin at tt_27, more than three times the bound.

## Second measurement of ratio_np

ratio_np is the slower period over the faster, so it is worked by hand from the two frequencies of the same run.
At fs_27 the sign-off run `ci17` printed freq_n_mhz = 34.284382 and freq_p_mhz = 18.492526, whose quotient is 1.853959, and ratio_np = 1.853959.
At sf_27 it printed 29.673855 and 20.983805, quotient 1.414131, and ratio_np = 1.414131.
The goals by hand are then (1.853959 - 1.414131) / 1.853959 = 0.2372 for both skew_separation and skew_sense, and 48.764550 / 20.098846 = 2.4262 for speed_sensitivity (freq_n_mhz at ff_27 over ss_27), as signoff printed.
The bench's stand-in tests (`tests/test_monitor_benches.py`) give each ring a known square wave, with the slower one on either output, and a known load current, and check both frequencies, ratio_np, the window of the slower ring and 24 uA from a 12 uA pulse inside that window.

## Planted faults

| Fault | Patch | Build | Caught by |
|---|---|---|---|
| `skew_stage_table` | ring_pmos given ring_nmos's stage-table entry | `make schematics netlist layout` | goals:skew_separation (refused by signoff, see below) |
| `skew_stage_table_own_check` | the same | the same | `python3 -m ring_monitor.skew`, "fail: skew_separation" |
| `outputs_swapped` | OUT_N and OUT_P swapped in the schematic generator, the committed schematic and the monitor's layout generator | `make schematics netlist layout` | goals:skew_sense (refused by signoff) |
| `outputs_swapped_own_check` | the same | the same | `python3 -m ring_monitor.skew`, "fail: skew_sense" |
| `feedback_open_startup` | the ring's feedback lane left out of the layout | `make layout` | spec:startup_typical |

Both skew patches redraw the schematics from the patched sources, and `tests/test_faults.py` shows that each patched copy passes LVS on all three cells, so that the goal and not LVS makes the catch (design review R13).
Built with `make netlist layout` alone, the skew copy fails LVS on ring_pmos and ring_monitor, which the same test shows too.
signoff refuses a goal as the check that catches a fault ("'goals' is not a check that can catch a fault"), so the two entries that name the goals error, and `signoff/pending` lists them with a reason that starts with 'tool:'.
Each has a stand-in entry whose command runs the oscillation bench in the patched copy at fs_27 and sf_27 and works the two locked formulas from ratio_fs and ratio_sf (`ring_monitor/skew.py`, tested in `tests/test_skew.py`).
The stand-in entries' commands print, on the patched copies of run `ci17`:

| Copy | ratio_np at fs_27 | ratio_np at sf_27 | skew_separation | skew_sense |
|---|---|---|---|---|
| clean (sign-off run `ci17`) | 1.85396 | 1.41413 | 0.2372 | 0.2372 |
| `skew_stage_table` | 1.00000 | 1.00000 | under 0.00001 | under 0.00001 |
| `outputs_swapped` | 0.53939 | 0.70715 | 0.2372 | -0.2372 |

In run `ci31`, with the cleared release of ring_nmos in both copies, the skew copy reads 0.000006 for both goals and the swapped copy 0.2364 and -0.2364.
With both rings NMOS-weighted, the ratio stays at 1.000 from fs to sf, and with the outputs swapped the separation keeps its value while the sense changes sign, which is why skew_sense exists (design review R6).
Under the feedback fault both rings stay silent, because the patch edits the row generator that both channels share, and the start-up bench stops at 1000.1 ns and prints t_edge_ns = 1000.11 with no per-ring figures.

## Sign-off time

Each bench was timed once with `signoff sim` on one core before its window was fixed, extraction included (about 3 s): the oscillation bench with the standby bench 41.8 s at tt_27 and 58.9 s at ss_m40 (runs `time_tt_27`, `time_ss_m40`), the start-up bench 99 s at tt_27 and 154 s at ss_m40 (runs `startup_tt_27`, `startup_ss_m40`), and the header bench 95 s at tt_27 (run `headers_tt_27`).
The clean-clone `.ci/run` of commit 9f54378 (run `ci17`), pinned to two cores of an otherwise idle machine with an empty HOME, took 35 min 4 s, of which pytest took 2 min 6 s (878 tests).
Its sign-off run took 33 min 12 s: drc, lvs and pex 20 s, the spec check 1,722 s and the ten fault entries 250 s, against the 45 minutes of design review R4.
The runs of the spec check add up to 3,378 s on the two cores:

| Item | Runs | Sum of run times (s) | Share |
|---|---|---|---|
| Oscillation, 40 samples at tt_27 | 40 | 1,396 | 41 % |
| Start-up, 15 corners | 15 | 1,236 | 37 % |
| Oscillation, 15 corners | 15 | 536 | 16 % |
| Header bench | 1 | 89 | 3 % |
| Stop benches on the channels | 2 | 116 | 3 % |
| Standby | 2 | 4 | 0 % |

The whole sign-off run used about 3,980 of the 5,400 core-seconds of 45 minutes on two cores, so the psrr and reading benches, which design review R17 prices with pulling and the header bench at about 650 core-seconds, fit in the rest.

The clean-clone `.ci/run` of commit f18a776 (run `ci31`), which adds the re-enable bench of ring_nmos and the release chain that a stop clears, was pinned to two cores in the same way and took 97 min 53 s, of which pytest took 6 min 45 s (911 tests).
Its sign-off checks took 5,503 s: drc, lvs and pex 48 s, the spec check 4,931 s and the ten fault entries 524 s.
That is 47 minutes over the 45 of design review R4, but the machine ran about two and a half times slower than for `ci17`.
The oscillation and standby benches of the old table at tt_27, 41.8 s in run `time_tt_27`, took 99.6 and 109.8 s on one core during `ci31` (run `reenable_ratio`), and the benches that `ci17` also ran took 2.41 to 2.88 times as long in sum:

| Item | Runs | Sum of run times (s) | Share | Against `ci17` |
|---|---|---|---|---|
| Start-up, 15 corners | 15 | 3,560 | 38 % | 2.88 |
| Oscillation, 40 samples at tt_27 | 40 | 3,371 | 36 % | 2.41 |
| Oscillation, 15 corners | 15 | 1,447 | 15 % | 2.70 |
| Re-enable bench of ring_nmos, tt_27 | 1 | 509 | 5 % | |
| Header bench | 1 | 229 | 2 % | 2.57 |
| Stop benches on the channels | 2 | 286 | 3 % | 2.47 |
| Standby | 2 | 9 | 0 % | |

Timed in turn with the old oscillation and standby benches on one core, the re-enable bench took 4.76 times as long (4.25 and 5.27 in two pairs, run `reenable_ratio`), about 200 s at the speed of `ci17`.
The monitor's oscillation bench of the new table took 1.07 times as long as that of the old one (0.77 to 1.14 in three pairs, run `osc_ratio`), because ring_nmos has ten more devices.
At the speed of `ci17` the sign-off run is then about 3,980 + 200 + 0.07 x 3,260 = 4,400 core-seconds, where 3,260 is the monitor benches' share, or about 37 minutes on two cores.
The re-enable bench runs at tt_27 alone for that reason. Its 15 corners and the crossings are study runs (design study of the NMOS-weighted channel, Enabling again after a stop).
The earlier run `so17`, with other simulations on the machine's other six cores, spent 1,873 s in the spec check and read the same figures.

The clean-clone `.ci/run` of commit f8611e2 (run `ci37`), which adds the power-up bench of ring_nmos and its flush tracker, was pinned to two cores with other simulations on the machine's other six cores, and took 2 h 5 min: pytest 969 passed in 8 min 26 s, the spec check 6,305 s and the ten fault entries 670 s, and it ended `SIGNOFF OPEN` with every row met.
In that run the re-enable bench of ring_nmos took 668 s and its stop bench 200 s on one core.
The restart bench of ring_pmos, which the sign-off runs since, took 821 s at tt_27 on one core of the same loaded machine (run `restart_pmos_tt_27` of the design study of the PMOS-weighted channel), about as long as the re-enable bench.
These loaded runs do not show whether the sign-off run fits the 45 minutes of design review R4 on two cores of an idle machine, and no such run was made of these commits.

## Runs

Every run below was made from the repository root, or from the patched copy where it says so, pinned with `taskset`, and is remade by its command.
Run folders are under `build/`, which is never committed.

| Run | Command |
|---|---|
| `ci17` | `taskset -c 0,1 .ci/run` in a clean clone of commit 9f54378 beside `../shared`, with an empty HOME and `/usr/bin` first on PATH |
| `ci37` | `taskset -c 0,1 /usr/bin/time -v .ci/run` in a clean clone of commit f8611e2 beside `../shared`, with an empty HOME, while other simulations ran on the other six cores |
| `ci31` | `taskset -c 0,1 .ci/run` in a clean clone of commit f18a776 under `build/ci`, with an empty HOME and `/usr/bin` first on PATH |
| `reenable_ratio` | in turn, twice each, on one pinned core: `taskset -c 5 /usr/bin/time -v signoff sim signoff/ring_monitor.toml channel_reenable --corner tt_27 -j 1 --out build/study/fb_reenable` in the working tree of commit 3310722, and `taskset -c 5 /usr/bin/time -v signoff sim signoff/ring_monitor.toml oscillation standby --corner tt_27 --samples 0 -j 1 --out build/fb_osc2` in a worktree of commit 4080888 under `build/base`, each after `make netlist layout` |
| `osc_ratio` | as `reenable_ratio`, three pairs, with `oscillation --corner tt_27 --samples 0` in both trees |
| `so17` | `taskset -c 0,1 make signoff` on the working tree before that commit, without the stand-in fault entries |
| `time_tt_27`, `time_ss_m40` | `signoff sim signoff/ring_monitor.toml oscillation standby --corner CORNER --samples 0 -j 1 --out build/time17/osc_CORNER` on one core |
| `headers_tt_27` | `signoff sim CONFIG headers --corner tt_27 --out build/headers17/tt_27` on one core, where CONFIG was a copy of `signoff/ring_monitor.toml` under `build/headers17` with the same `headers` entry, before it entered the sign-off configuration |
| `startup_tt_27`, `startup_ss_m40` | `signoff sim signoff/ring_monitor.toml startup --corner CORNER --out build/startup17/CORNER` on one core |
| `monitor_long` | `signoff sim signoff/study.toml monitor_long --corner tt_27,ss_m40,ff_125 --samples 0 -j 3 --out build/study/monitor_long` on three cores |
| `cap20`, `cap50` | `sed 's/ 0 100p$/ 0 20p/' benches/oscillation.sp > build/study/oscillation_cap20.sp` (and 50p for `cap50`), then `signoff sim signoff/study.toml oscillation_cap20 --corner tt_27,ff_m40 --samples 0 -j 1 --out build/study/cap20` |
| `mc_cap` | the run decks of samples 1 to 10 of `so17` (`build/signoff/ring_monitor/spec/oscillation/tt_27_sample_N/run.sp`, with its `cells.spice` and the run's `spice/.spiceinit`), with ` 0 100p` replaced by ` 0 20p`, each run by `ngspice -b run.sp` in its own folder `build/study/mc_cap/sN` |
| `edge_charge` | `signoff sim signoff/study.toml edge_charge --corner tt_27 --samples 0 --out build/study/edge_charge_run` |
| `channels_alone` | `signoff sim signoff/study.toml channel_oscillation pmos_oscillation --corner tt_27 --samples 0 -j 1 --out build/study/channels_alone` |
| `channels_slope` | `signoff sim signoff/study.toml channel_oscillation pmos_oscillation --corner tt_27 --samples 0 -j 1 --at vdd=1.18,1.22 --out build/study/channels_slope` |
| patched copies | `python3 -m pytest tests/test_faults.py` builds them under `build/faults17/`, then in each copy `signoff sim signoff/ring_monitor.toml oscillation --corner fs_27,sf_27 --samples 0 -j 1 --out build/osc` |
