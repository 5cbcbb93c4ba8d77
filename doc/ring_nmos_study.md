# Design study of the NMOS-weighted channel

`ring_nmos` is one whole channel of the monitor: an enable buffer, the NMOS source-follower header that sets the ring rail VR, a 51-stage ring with three stacked NMOS pull-downs and one PMOS pull-up per stage, a tap buffer on VR, a level shifter back to VDD, a run latch and an output gate.
The PMOS-weighted channel `ring_pmos` shares everything but the ring and the header, and has its own design study.
The stage table in `ring_monitor/sizing.py` is the single source of every size, and both the schematic generator and the layout generator read it.

| Part | Devices (W/L in um) | Note |
|---|---|---|
| Ring | 51 stages, NMOS 0.3/0.13 three in series, PMOS 0.3/0.13 | stage 0 is a NAND2 on `run` |
| Header | NMOS 14/4.5 in four fingers of 3.5 (63 um2, W/L 3.1) | gate `hg` = `req` or `run`, a NAND2 on VDD |
| Tap | node 49, low while the ring is held | two inverters on VR |
| Level shifter | NMOS 0.6/0.13, cross-coupled PMOS 0.15/0.5, reset NMOS on `runb` | low while `run` is low |
| Release | four inverters of 0.15/4.0 with an NMOS load of 2.0/2.0 on each node, then two logic inverters giving `db` and `d` | `d` sets the run latch |
| Run latch | two cross-coupled NAND gates (`run`, `runb`), set by `req` and `d`, cleared by `lsx` and `reqb`, forced closed by a low `d` | closes only while `lsx` is high |
| Bleeder | NMOS 0.15/1.0 from VR to VSS, gate `runb` | on only while the ring is held |
| Output | NAND2 of `ls` and `run`, inverter, logic sizes | drives OUT |

The schematic figures below come from `study/drive.py`, which runs the kit's models on the plain subcircuit of the stage table (schematic, no parasitics).
Each run is written to `build/study/TAG`, and its `results.json` records the command line that made it, the commit and the table.
The runner refuses to overwrite an existing run unless it is given `--force`.
Every figure below names its run, and the table of runs at the end gives the command for each.
Extracted figures come from `signoff sim` and `signoff run` on the Magic RC extraction of the layout.

The start-up figures of the study are the sign-off's own.
The runner hands the stored start-up waveform of each run to `ring_monitor/measure.py`, the post script of the sign-off's start-up bench, so the start-up time and the early-period figure follow design review D3 exactly.
The release time (EN to `d` at mid-supply), the rail levels and the settled period (the last three OUT periods at mid-supply) are the study's own figures, which the sign-off does not measure.
The stored waveforms can be measured again with `python3 study/drive.py startup TAG --remeasure`.

## Stage count and header

The stage count was set by the current row and by mismatch (design review R3 and R8).
With the final table otherwise unchanged, 51 stages run about a fifth slower than 41 stages (45.29 against 56.19 MHz at tt_27, runs `final_osc` and `stages_41`), and each stage's mismatch averages over more stages.
The ring's own current hardly changes with the stage count, because a longer ring switches more nodes at a lower rate (5.97 against 6.01 uA in the header).
The saving is in the parts that switch at the output rate, the tap buffer, the shifter and the output gate (1.29 against 1.62 uA), so the supply current drops by only 5 % on the schematic (7.27 against 7.63 uA).
The header was then chosen at about 64 um2 from its W/L, at tt_27 on the schematic:

| Header W/L (um) | Area (um2) | W/L | Frequency (MHz) | Supply (uA) | Header (uA) | VR (V) | Run |
|---|---|---|---|---|---|---|---|
| 14/4.5 | 63 | 3.1 | 45.29 | 7.27 | 5.97 | 0.817 | `hdr_14_45` |
| 16/4.0 | 64 | 4 | 47.60 | 7.75 | 6.38 | 0.828 | `hdr_16_40` |
| 18/3.6 | 64.8 | 5 | 49.62 | 8.13 | 6.74 | 0.838 | `hdr_18_36` |
| 20/2.5 | 50 | 8 | 52.75 | 8.77 | 7.31 | 0.852 | `hdr_20_25` |
| 24/3.0 | 72 | 8 | 54.07 | 9.05 | 7.56 | 0.858 | `hdr_24_30` |

Extraction adds about a fifth to the supply current and takes about 28 % off the frequency, so a header at W/L 8 would put two channels near 22 uA against the 20 uA row.
A lower rail raises the frequency's slope against VR, so a narrower header should cost mismatch.
Two 40-sample mismatch runs at tt_27 on the schematic (seeds 1 to 40, mismatch on every device) measured it:

| Header | Mean (MHz) | Sigma (MHz) | Sigma/mean | Supply (uA) | Run |
|---|---|---|---|---|---|
| 18/3.6 | 49.31 | 0.207 | 0.420 % | 8.10 | `mc_hdr_18_36` |
| 14/4.5 | 44.99 | 0.194 | 0.430 % | 7.23 | `mc_hdr_14_45` |

A 40-sample sigma spreads by about 11 %, so the two cannot be told apart, and both are well inside the 0.75 % that design review R3 asks of the extracted netlist.
We chose 14/4.5 (W/L 3.1), which saves about 0.9 uA a channel against 18/3.6, because the active current is the tighter of the two rows.
Its skew separation at 27 C is unchanged, with fs over sf at 1.128 for 14/4.5 (run `final_osc`) and 1.122 for 18/3.6 (run `hdr_18_36`).

## Start-up and the release

Three faults of the start-up were found and fixed, two in the schematic study and one after extraction.

The first was a rail that floated while the ring was held.
With the header off and nothing else on VR, the operating point is hard to find (run `nobleed`, the final table without the bleeder).
At ss_m40 both of ngspice's gmin-stepping methods fail and only source stepping finds it, with KLU (run `nobleed`) as with the default sparse solver (run `nobleed_sparse`).
At ss_27 the default solver needs source stepping too, and the two runs then agree in every figure.
Early runs of that table had failed outright at both corners with the default solver, and those failures could not be remade.
The rail also sits too high while the ring is held, at 0.87 to 0.93 V against a running level of 0.80 to 0.81 V (runs `nobleed` and `final_osc`), because nothing loads it.
A small bleeder NMOS (0.15/1.0) from VR to VSS, gated by `db`, now holds VR at ground in standby and below its running level while the ring is held, and no operating point of runs `final_osc` and `final_startup` needs stepping.
With the final table VR is held at 0.69 to 0.79 V at the 1.2 V corners, 5 to 13 % below its running level of 0.79 to 0.84 V (runs `final_startup` and `final_osc`).
The bleeder turns off a gate delay before `d` rises, so at the release VR is already at 0.76 to 0.85 V, between 4.2 % below and 1.4 % above its running level, and the first periods show none of the droop of design review D3.

The second was a release that came before the held chain had settled.
In standby VR is at ground and every ring node is low.
When EN rises, the header brings VR to 90 % of its held level in 1.3 to 4.8 ns (run `final_startup`), and the hold pattern then has to travel from stage 0 through all 51 stages.
That takes 51 stage delays, which is half a period: 11 ns at tt_27, 22 ns at ss_m40 and 45 ns at ss_m40 with a 1.08 V supply (run `final_osc`).
The first release chain had four inverters of 0.15/1.0 and no loads, and its output was `d` itself.
The present generator always adds the two squaring inverters of the final release, so the table of that time cannot be remade with `--set`.
Run `first_chain` puts the first chain's sizes and the 18/3.6 header of that time in front of the two squaring inverters.
It releases the ring 1.8 to 3.6 ns after EN.
OUT then gives an early edge, and the first period is 0.63 to 0.70 of the settled one, so the early-period figure reads 0.30 to 0.37 at 12 of the 19 corners and crossings, against the 0.2 of design review D3.
In a 40-sample mismatch run of the same table at tt_27 (run `mc_first_chain`), seed 30 locked into a higher mode with several wavefronts on the ring, running at 112.9 MHz and drawing 18.3 uA.
The same sample starts in the fundamental mode, at 49.5 MHz, once the release is late (run `mc_late_chain`, the chain's inverters at 0.15/4.0 and still without loads, which release the ring 19.1 ns after EN in run `late_chain`).
Only sizes differ between the two tables, so every device draws the same mismatch sample, and seeds 24 to 29 read the same frequencies in both runs within 0.02 %.
The seed number is not that of the earlier study, because the squaring inverters shift the mismatch draws of every later device.

The release chain now uses 0.15/4.0 inverters with an NMOS load of 2.0/2.0 on each node.
On the schematic the release comes 62 ns after EN at ss_m40, 72 ns at tt_27 and 93 ns at ff_125 (run `final_startup`), which is about three times the chain's settling at ss_m40.
Extraction slows the chain further, because the wiring adds to the small nodes of the long-gate inverters.

The slow chain brought a third fault, found on the extracted netlist at ff_125 (`channel_early_periods` read 0.31 in a sign-off run).
The release ramped over several ns, and the ring's release device turned on well before the shifter's reset let go, so at a fast corner the first tap edge came while the shifter was still held low and OUT rose mid-cycle when the reset released.
Two logic inverters after the chain now square the release up, so the ring, the shifter reset and the output gate switch within a gate delay of each other.
The same corner then read 0.0009 (`signoff sim signoff/ring_monitor.toml channel_startup --corner ff_125`).
With the final table every specification corner and the four crossings start cleanly on the schematic (run `final_startup`).
The release comes 51 to 111 ns after EN, the first settled edge 60 to 140 ns after EN, and the first three periods after EN are within 0.24 % of the settled period at all 19 points.
The latest start is ss_m40 at 1.08 V (140 ns), far inside the 1000 ns row.
A 40-sample mismatch run at ss_m40 (run `mc_ss_m40`) shows no sample in a higher mode, with periods of 43.9 to 45.1 ns, early-period figures of at most 0.0021 and start-up between 85.7 and 89.7 ns.

The row `channel_early_periods` judges this in every sign-off run.
It is the largest deviation of the first three OUT periods after EN from the reference period, at most 0.2 (design review D3), and where the ring never settles the figure cannot be measured and its row fails.

## Corners on the schematic

The final table at the 15 specification corners and the four crossings, on the schematic (oscillation figures from run `final_osc`, release and start-up from run `final_startup`):

| Corner | Supply (V) | Frequency (MHz) | Supply (uA) | Header (uA) | VR (V) | Release (ns) | Start-up (ns) |
|---|---|---|---|---|---|---|---|
| tt_m40 | 1.20 | 38.20 | 5.96 | 4.81 | 0.805 | 55.4 | 70.4 |
| tt_27 | 1.20 | 45.29 | 7.27 | 5.97 | 0.817 | 72.0 | 84.2 |
| tt_125 | 1.20 | 53.81 | 9.23 | 7.66 | 0.833 | 101.1 | 111.4 |
| ss_m40 | 1.20 | 22.77 | 3.39 | 2.63 | 0.796 | 61.9 | 87.5 |
| ss_27 | 1.20 | 29.23 | 4.42 | 3.56 | 0.811 | 80.2 | 99.8 |
| ss_125 | 1.20 | 38.11 | 6.17 | 5.05 | 0.831 | 111.4 | 125.9 |
| ff_m40 | 1.20 | 59.19 | 9.82 | 8.06 | 0.813 | 50.9 | 60.2 |
| ff_27 | 1.20 | 65.96 | 11.25 | 9.33 | 0.821 | 66.2 | 74.5 |
| ff_125 | 1.20 | 72.80 | 13.34 | 11.11 | 0.832 | 93.2 | 100.8 |
| sf_m40 | 1.20 | 34.46 | 5.23 | 4.12 | 0.795 | 54.9 | 71.8 |
| sf_27 | 1.20 | 42.01 | 6.55 | 5.28 | 0.807 | 70.8 | 84.1 |
| sf_125 | 1.20 | 51.32 | 8.56 | 7.01 | 0.823 | 98.9 | 109.7 |
| fs_m40 | 1.20 | 40.91 | 6.56 | 5.39 | 0.817 | 56.4 | 70.2 |
| fs_27 | 1.20 | 47.38 | 7.88 | 6.53 | 0.828 | 73.7 | 85.3 |
| fs_125 | 1.20 | 55.20 | 9.84 | 8.17 | 0.844 | 103.9 | 113.9 |
| ss_m40 | 1.08 | 11.19 | 1.85 | 1.13 | 0.714 | 73.3 | 139.7 |
| sf_m40 | 1.08 | 19.21 | 2.75 | 2.00 | 0.712 | 62.3 | 93.0 |
| ff_125 | 1.08 | 57.17 | 9.46 | 7.87 | 0.754 | 102.9 | 112.5 |
| ff_125 | 1.32 | 89.02 | 18.03 | 14.98 | 0.912 | 85.8 | 92.0 |

The ring is slower at sf than at fs at every temperature, and the rail stays between 0.71 and 0.91 V.

## After extraction

The sign-off run of the final table (`taskset -c 0,1 make signoff` on a copy of the repository, verdict SIGNOFF OPEN, all channel rows met) read these figures on the RC-extracted netlist at 1.2 V:

| Corner | Frequency (MHz) | Supply (uA) | Header (uA) | VR (V) | Start-up (ns) | Early periods |
|---|---|---|---|---|---|---|
| tt_27 | 32.58 | 8.91 | 6.02 | 0.816 | 127.1 | 0.00002 |
| ss_m40 | 15.43 | 4.39 | 2.67 | 0.795 | 136.0 | 0.0006 |
| ff_125 | 55.55 | 16.26 | 11.22 | 0.831 | 144.9 | 0.0009 |
| ss_27 | 20.17 | | | | 154.7 | 0.0003 |
| sf_m40 | | | | | 109.1 | 0.0005 |
| ff_27 | 49.29 | | | | | |
| sf_27 | 29.82 | | | | | |
| fs_27 | 34.46 | | | | | |

The ring is slower at sf_27 than at fs_27 (29.82 against 34.46 MHz), as an NMOS-weighted ring must be.
The standby current is 8.5 nA at tt_27 against the 50 nA row, and 282 nA at ff_125, where the row does not apply.
Extraction takes about 28 % off the schematic's frequency (45.29 MHz at tt_27, run `final_osc`) and adds about 23 % to the supply current (7.27 uA).
Most of the current added by extraction is outside the header, in the tap buffer, the shifter, the output gate and their wiring (2.89 uA extracted against 1.29 uA on the schematic at tt_27, run `final_osc`).
Two channels would draw about 17.8 uA against the monitor's 20 uA row, which is above the 16 uA target of design review R8, so the top cell still has to save about 2 uA, most likely in the shifter and the output stage.

## Stopping the ring

OUT clocks an on-die counter, so the last pulse after EN falls must be whole or absent, because a pulse cut short can corrupt the count.
When EN falls, the enable buffer turns the header off at once, and the release chain lowers `d`, which closes the output gate, 70 to 96 ns later.
With the header off the ring loses its rail within about a nanosecond (VR falls from 0.82 to below 0.5 V in 0.7 ns at tt_27, run `stop_tt_worst`) and stops, and OUT normally holds its level until `d` closes the gate.

`study/stop.sp` lets EN fall at a given phase of one settled OUT period, where phase 0 is the OUT rising edge at mid-supply.
It first runs with EN held high to find the period, the OUT high time and the reference edge, and then runs again with EN falling at the chosen phase.
The deck prints its own figures:

- `pulses`, the OUT high pulses (at mid-supply) that end after EN falls, and `narrowest`, the narrowest of them over the settled OUT high time,
- `gaps`, the OUT low gaps that end after EN falls, and `narrowest_gap`, the narrowest of them over the settled OUT low time,
- `edges_closed`, the OUT edges later than 1 ns after `d` falls, when the gate has closed,
- `out_after_v`, the highest OUT level after the last pulse has ended.

The EN edge is placed to 1 ps, because the deck passes its time on with six significant digits.

At 16 phases of the period (run `stop_16`) no pulse is cut:

| Corner | Period (ns) | OUT high (ns) | `d` falls after EN (ns) | Phases with a last pulse | Last pulse over high time | Edges after close |
|---|---|---|---|---|---|---|
| tt_27 | 22.08 | 10.71 | 78.7 | 8 of 16 | 7.37 to 8.27 | 0 |
| ss_m40 | 43.91 | 21.76 | 70.4 | 8 of 16 | 3.25 to 4.13 | 0 |
| ff_125 | 13.74 | 6.50 | 95.8 | 8 of 16 | 14.74 to 15.66 | 0 |

Where EN falls while OUT is high (phases 0 to 0.4375), the ring stops with OUT high, and that pulse lasts until the gate closes.
Where OUT is low, no further pulse comes.
The outcome changes only where EN falls close to an OUT edge, so we stepped the phase by 0.01 from 0.40 to 0.50 and from 0.90 to 0.99 (run `stop_edges`), by 0.0001 to 0.0002 across each change (runs `stop_tt_boundary`, `stop_ss_boundary` and `stop_ff_boundary`) and by 0.00001 across the falling edge (runs `stop_tt_cut`, `stop_ss_cut` and `stop_ff_cut`), 241 runs in all.

Near the rising edge the change is clean.
An edge that is already on its way through the tap buffer and the shifter completes, OUT rises and stays high until the gate closes, and no pulse is narrower than 3.19 times the high time.

Near the falling edge a pulse is cut.
When EN falls 0.28 to 0.45 ns before OUT would fall, the tap buffer loses its rail while the shifter is switching, and `ls` is left near the trip point of the output NAND, where it drifts for a few nanoseconds.
OUT then falls at about its natural time and rises again, and it either stays high until the gate closes or gives a second, narrow pulse.
Either way the counter can see an extra rising edge:

| Corner | Window of EN (ps) | Narrowest low gap | Narrowest high pulse | Largest runt after the last pulse | Runs |
|---|---|---|---|---|---|
| tt_27 | 10 | 0.017 (0.20 ns) | 0.068 (0.73 ns) | 22 mV | `stop_tt_boundary`, `stop_tt_cut` |
| ss_m40 | 15 | 0.012 (0.26 ns) | 0.040 (0.88 ns) | 0.8 mV | `stop_ss_boundary`, `stop_ss_cut` |
| ff_125 | 7 | 0.029 (0.21 ns) | 0.211 (1.37 ns) | 119 mV | `stop_ff_boundary`, `stop_ff_cut` |

The window is the span of EN times that gave two pulses, and the fractions are of the settled low and high times.
The second pulse shrinks to a runt that stops short of mid-supply at the end of the window, so at a finer step than 1 ps narrower pulses are likely, down to no pulse at all.
The worst case found is a pulse of 0.068 of the high time at tt_27, phase 0.46975 (run `stop_tt_worst`).
No edge follows the closing of the gate in any of the runs.

On the schematic the last pulse is therefore whole, stretched up to the closing of the gate, or absent at every phase but a window of 7 to 15 ps per period just before OUT falls, where a cut pulse or an extra edge comes out.
With EN unrelated to the ring, roughly one stop in 2000 to 3000 falls into that window.
The counter must also accept a last high time of up to 96 ns.
The circuit is unchanged by this study, and mismatch samples, the crossings and the extracted netlist were not run.

## Simulation time

The benches use the KLU solver, which factors the extracted netlist about ten times faster than ngspice's default (a 10 ns slice of the oscillation deck at ss_m40 took 18.1 s with the default solver and 1.8 s with KLU, one core each). Every run below was pinned to cores with `taskset`.
Before the stage count was fixed, the 51-stage candidate was timed with `signoff sim` at tt_27 on one core: 34.9 s for the oscillation bench and 34.8 s for the start-up bench, and 86.8 s and 59.3 s at ss_m40.
The oscillation bench at tt_27 had taken 90.0 s with the default solver.
The benches of the final table, timed the same way at tt_27, take 83.1 s (oscillation, counting after 250 ns) and 55.3 s (start-up).
The whole sign-off run, pinned to two cores, took 688 s, of which the specification rows took 415 s and the four planted faults 272 s.
The start-up bench now pauses every 50 ns from 250 ns and stops once nine full-swing OUT edges follow EN, counted as its post script counts them.
Timed again with `signoff sim signoff/ring_monitor.toml channel_startup --corner CORNER`, it takes 29.3 s at tt_27 and 50.5 s at ss_m40, where it used to run to 1105 ns.
The early periods have their own bench on the same deck, so that a ring that never settles voids only that bench, and the whole sign-off run then took 534 s on two cores (`taskset -c 0,1 make signoff` on a copy of the working tree at commit 36dde37), of which the specification rows took 349 s and the planted faults 184 s.

The oscillation bench caps the time step at 50 ps.
At tt_27 it read 35.824 MHz and 9.942 uA against 35.866 MHz and 9.955 uA with a 20 ps cap (0.12 % apart), in 64 s against 127 s (18/3.6 header, `signoff sim` in both cases).

## Runs

Every run below was made from the repository root on the final stage table, with `--set` giving the variants, and pinned with `taskset` to at most four cores.
The start-up runs were measured with the sign-off's measurement at commit 36dde37.
A run folder is `build/study/TAG`, which is not kept in the repository, so a run is remade from its command.

| Run | Command |
|---|---|
| `final_osc` | `python3 study/drive.py oscillation final_osc --corners --crossings --param tstop=900n --jobs 3` |
| `final_startup` | `python3 study/drive.py startup final_startup --corners --crossings --param tstop=900n --jobs 3` |
| `hdr_14_45` | `python3 study/drive.py oscillation hdr_14_45 --set 'header=Size(14,4.5,4)' --jobs 3` |
| `hdr_16_40` | `python3 study/drive.py oscillation hdr_16_40 --set 'header=Size(16,4.0,4)' --jobs 3` |
| `hdr_18_36` | `python3 study/drive.py oscillation hdr_18_36 --set 'header=Size(18,3.6,4)' --corner tt,27,1.2 --corner sf,27,1.2 --corner fs,27,1.2 --jobs 3` |
| `hdr_20_25` | `python3 study/drive.py oscillation hdr_20_25 --set 'header=Size(20,2.5,4)' --jobs 3` |
| `hdr_24_30` | `python3 study/drive.py oscillation hdr_24_30 --set 'header=Size(24,3.0,4)' --jobs 3` |
| `stages_41` | `python3 study/drive.py oscillation stages_41 --set stages=41 --set tap=39 --jobs 3` |
| `mc_hdr_18_36` | `python3 study/drive.py oscillation mc_hdr_18_36 --set 'header=Size(18,3.6,4)' --seeds 1-40 --jobs 3` |
| `mc_hdr_14_45` | `python3 study/drive.py oscillation mc_hdr_14_45 --seeds 1-40 --jobs 3` |
| `nobleed` | `python3 study/drive.py startup nobleed --set bleeder=None --corner ss,27,1.2 --corner ss,-40,1.2 --param tstop=900n --jobs 3` |
| `nobleed_sparse` | `python3 study/drive.py startup nobleed_sparse --set bleeder=None --corner ss,27,1.2 --corner ss,-40,1.2 --param tstop=900n --solver sparse --jobs 3` |
| `first_chain` | `python3 study/drive.py startup first_chain --set 'header=Size(18,3.6,4)' --set 'delay_n=Size(0.15,1.0)' --set 'delay_p=Size(0.15,1.0)' --set delay_load=None --corners --crossings --param tstop=900n --jobs 3` |
| `mc_first_chain` | `python3 study/drive.py oscillation mc_first_chain --set 'header=Size(18,3.6,4)' --set 'delay_n=Size(0.15,1.0)' --set 'delay_p=Size(0.15,1.0)' --set delay_load=None --seeds 1-40 --jobs 3` |
| `mc_late_chain` | `python3 study/drive.py oscillation mc_late_chain --set 'header=Size(18,3.6,4)' --set 'delay_n=Size(0.15,4.0)' --set 'delay_p=Size(0.15,4.0)' --set delay_load=None --seeds 24-30 --jobs 3` |
| `late_chain` | `python3 study/drive.py startup late_chain --set 'header=Size(18,3.6,4)' --set 'delay_n=Size(0.15,4.0)' --set 'delay_p=Size(0.15,4.0)' --set delay_load=None --seeds 30-30 --param tstop=900n --jobs 3` |
| `mc_ss_m40` | `python3 study/drive.py startup mc_ss_m40 --corner ss,-40,1.2 --seeds 1-40 --param tstop=900n --jobs 3` |
| `stop_16` | `python3 study/drive.py stop stop_16 --corner tt,27,1.2 --corner ss,-40,1.2 --corner ff,125,1.2 --sweep phase=0,0.0625,0.125,0.1875,0.25,0.3125,0.375,0.4375,0.5,0.5625,0.625,0.6875,0.75,0.8125,0.875,0.9375 --jobs 4` |
| `stop_edges` | `python3 study/drive.py stop stop_edges --corner tt,27,1.2 --corner ss,-40,1.2 --corner ff,125,1.2 --sweep phase=0.4,0.41,0.42,0.43,0.44,0.45,0.46,0.47,0.48,0.49,0.5,0.9,0.91,0.92,0.93,0.94,0.95,0.96,0.97,0.98,0.99 --jobs 4` |
| `stop_tt_boundary` | `python3 study/drive.py stop stop_tt_boundary --sweep phase=0.469,0.4691,0.4692,0.4693,0.4694,0.4695,0.4696,0.4697,0.4698,0.4699,0.47,0.9685,0.96855,0.9686,0.96865,0.9687,0.96875,0.9688,0.96885,0.9689,0.96895,0.969 --jobs 4` |
| `stop_ss_boundary` | `python3 study/drive.py stop stop_ss_boundary --corner ss,-40,1.2 --sweep phase=0.488,0.4882,0.4884,0.4886,0.4888,0.489,0.4892,0.4894,0.4896,0.4898,0.49,0.984,0.9842,0.9844,0.9846,0.9848,0.985,0.9852,0.9854,0.9856,0.9858,0.986 --jobs 4` |
| `stop_ff_boundary` | `python3 study/drive.py stop stop_ff_boundary --corner ff,125,1.2 --sweep phase=0.44,0.4402,0.4404,0.4406,0.4408,0.441,0.4412,0.4414,0.4416,0.4418,0.442,0.94,0.9402,0.9404,0.9406,0.9408,0.941,0.9412,0.9414,0.9416,0.9418,0.942 --jobs 4` |
| `stop_tt_cut` | `python3 study/drive.py stop stop_tt_cut --sweep phase=0.4696,0.46961,0.46962,0.46963,0.46964,0.46965,0.46966,0.46967,0.46968,0.46969,0.4697,0.46971,0.46972,0.46973,0.46974,0.46975,0.46976,0.46977,0.46978,0.46979,0.4698 --jobs 4` |
| `stop_ss_cut` | `python3 study/drive.py stop stop_ss_cut --corner ss,-40,1.2 --sweep phase=0.489,0.48901,0.48902,0.48903,0.48904,0.48905,0.48906,0.48907,0.48908,0.48909,0.4891,0.48911,0.48912,0.48913,0.48914,0.48915,0.48916,0.48917,0.48918,0.48919,0.4892 --jobs 4` |
| `stop_ff_cut` | `python3 study/drive.py stop stop_ff_cut --corner ff,125,1.2 --sweep phase=0.4408,0.44081,0.44082,0.44083,0.44084,0.44085,0.44086,0.44087,0.44088,0.44089,0.4409,0.44091,0.44092,0.44093,0.44094,0.44095,0.44096,0.44097,0.44098,0.44099,0.441 --jobs 4` |
| `stop_tt_worst` | `python3 study/drive.py stop stop_tt_worst --param phase=0.46975 --jobs 1` |
