# Design study of the NMOS-weighted channel

`ring_nmos` is one whole channel of the monitor: an enable buffer, the NMOS source-follower header that sets the ring rail VR, a 51-stage ring with three stacked NMOS pull-downs and one PMOS pull-up per stage, a tap buffer on VR, a level shifter back to VDD and an output gate.
The stage table in `ring_monitor/sizing.py` is the single source of every size, and both the schematic generator and the layout generator read it.

| Part | Devices (W/L in um) | Note |
|---|---|---|
| Ring | 51 stages, NMOS 0.3/0.13 three in series, PMOS 0.3/0.13 | stage 0 is a NAND2 on the release `d` |
| Header | NMOS 14/4.5 in four fingers of 3.5 (63 um2, W/L 3.1) | gate `hg` from two inverters on VDD |
| Tap | node 49, low while the ring is held | two inverters on VR |
| Level shifter | NMOS 0.6/0.13, cross-coupled PMOS 0.15/0.5, reset NMOS on `db` | low while `d` is low |
| Release | four inverters of 0.15/4.0 with an NMOS load of 2.0/2.0 on each node, then two logic inverters giving `db` and `d` | `d` gates stage 0 and the output NAND |
| Bleeder | NMOS 0.15/1.0 from VR to VSS, gate `db` | on only while the ring is held |
| Output | NAND2 of `ls` and `d`, inverter, logic sizes | drives OUT |

The schematic figures below come from `study/drive.py`, which runs the kit's models on the plain subcircuit of the stage table (schematic, no parasitics) and writes each run to `/work/runs/study/TAG/results.json`.
Extracted figures come from `signoff sim` and `signoff run` on the Magic RC extraction of the layout.

## Stage count and header

The stage count was set by the current row and by mismatch (design review R3 and R8).
Against the 41-stage scouting deck, 51 stages lower the frequency and the output current by about a fifth, and each stage's mismatch averages over more stages.
The header was then chosen at about 64 um2 from its W/L, at tt_27 on the schematic (runs `hdr_14_45`, `hdr_16_40`, `hdr_18_36`, `hdr_20_25`, `hdr_24_30`, each `python3 study/drive.py oscillation TAG --set 'header=Size(W,L,4)'`):

| Header W/L (um) | Area (um2) | W/L | Frequency (MHz) | Supply (uA) | Header (uA) | VR (V) |
|---|---|---|---|---|---|---|
| 14/4.5 | 63 | 3.1 | 45.29 | 7.27 | 5.97 | 0.817 |
| 16/4.0 | 64 | 4 | 47.61 | 7.70 | 6.38 | 0.828 |
| 18/3.6 | 64.8 | 5 | 49.63 | 8.14 | 6.74 | 0.838 |
| 20/2.5 | 50 | 8 | 52.76 | 8.83 | 7.31 | 0.852 |
| 24/3.0 | 72 | 8 | 54.07 | 9.11 | 7.56 | 0.858 |

Extraction adds about a fifth to the supply current and takes about 28 % off the frequency, so a header at W/L 8 would put two channels near 21 uA against the 20 uA row.
A lower rail raises the frequency's slope against VR, so a narrower header should cost mismatch.
Two 40-sample mismatch runs at tt_27 on the schematic (seeds 1 to 40, mismatch on every device) measured it:

| Header | Mean (MHz) | Sigma (MHz) | Sigma/mean | Supply (uA) | Run |
|---|---|---|---|---|---|
| 18/3.6 | 49.30 | 0.210 | 0.426 % | 8.10 | `mc_final` |
| 14/4.5 | 44.98 | 0.198 | 0.441 % | 7.23 | `mc_hdr_14_45` |

A 40-sample sigma spreads by about 11 %, so the two cannot be told apart, and both are well inside the 0.75 % that design review R3 asks of the extracted netlist.
We chose 14/4.5 (W/L 3.1), which saves about 0.9 uA a channel against 18/3.6, because the active current is the tighter of the two rows.
Its skew separation at 27 C is unchanged: fs over sf is 1.128 with 14/4.5 (run `hdr_14_45_corners`) and 1.122 with 18/3.6 (run `s51b_osc`).

## Start-up and the release

Three faults of the start-up were found and fixed, two in the schematic study and one after extraction.

The first was a rail that floated while the ring was held.
With the header off and nothing else on VR, the operating point at ss_27 and ss_m40 failed in early runs with ngspice's default sparse solver ("timestep too small"; those logs were not kept).
With KLU the same table without a bleeder converges at both corners (run `nobleed`), but a rail left floating in standby is poor practice in any case.
A small bleeder NMOS (0.15/1.0) from VR to VSS, gated by `db`, now holds VR at ground in standby and a little below its running level while the ring is held.
With the final table VR sits at 0.76 to 0.85 V at release against a running level of 0.79 to 0.84 V at the 1.2 V corners (run `final_startup`), within 4 % either way, and the first periods show none of the droop of design review D3.

The second was a release that came before the held chain had settled.
In standby VR is at ground and every ring node is low.
When EN rises, the header brings VR up in about 2 ns, and the hold pattern then has to travel from stage 0 through all 51 stages, which takes about 51 stage delays (10 ns at tt_27, 20 ns at ss_m40 and 40 ns at ss_m40 with a 1.08 V supply).
The first release chain, four inverters of 0.15/1.0, released the ring 2 to 4 ns after EN.
OUT then gave a short runt pulse, and the first period read 0.60 to 0.70 of the settled one at 12 of 19 corners and crossings (run `s51b_corners`).
In a 40-sample mismatch run at tt_27 (run `mc_all`), seed 35 locked into a higher mode with several wavefronts on the ring, running at 113 MHz and drawing 18.1 uA.
The same seed starts in the fundamental mode, at 49.2 MHz, once the release is late (runs `seed35_old` and `seed35_new`).

The release chain now uses 0.15/4.0 inverters with an NMOS load of 2.0/2.0 on each node.
On the schematic the release comes 61 to 93 ns after EN at tt_27, ss_m40 and ff_125 (run `c2x2_L4`), which is three times the chain's settling at ss_m40.
Extraction slows the chain further, because the wiring adds to the small nodes of the long-gate inverters.

The slow chain brought a third fault, found on the extracted netlist at ff_125 (`channel_early_periods` read 0.31 in a sign-off run).
The release ramped over several ns, and the ring's release device turned on well before the shifter's reset let go, so at a fast corner the first tap edge came while the shifter was still held low and OUT rose mid-cycle when the reset released.
Two logic inverters after the chain now square the release up, so the ring, the shifter reset and the output gate switch within a gate delay of each other.
The same corner then read 0.0009 (`signoff sim signoff/ring_monitor.toml channel_startup --corner ff_125`).
With the final table every specification corner and the four crossings start cleanly on the schematic (run `final_startup`, `python3 study/drive.py startup final_startup --corners --crossings --param tstop=700n`).
The release comes 51 to 111 ns after EN, the first settled edge 60 to 140 ns after EN, and the first four periods after release are within 0.24 % of the settled period at all 19 points.
The latest start is ss_m40 at 1.08 V (140 ns), far inside the 1000 ns row.
A 40-sample mismatch run at ss_m40 (run `mc_ss_m40_final`) shows no sample in a higher mode: periods of 43.9 to 45.1 ns, first periods within 0.21 %, and start-up between 85.7 and 89.7 ns.

The row `channel_early_periods` judges this in every sign-off run.
It is the largest deviation of the first three OUT periods after EN from the settled period, at most 0.2 (design review D3), and it is left out, so that its row fails, where the ring never settles.

## Corners on the schematic

The final table at the 15 specification corners and the four crossings, on the schematic (runs `final_osc` and `final_startup`, `python3 study/drive.py oscillation final_osc --corners --crossings --param tstop=900n` and the start-up equivalent):

| Corner | Supply (V) | Frequency (MHz) | Supply (uA) | Header (uA) | VR (V) | Release (ns) | Start-up (ns) |
|---|---|---|---|---|---|---|---|
| tt_m40 | 1.20 | 38.20 | 5.96 | 4.81 | 0.805 | 55.5 | 70.4 |
| tt_27 | 1.20 | 45.29 | 7.27 | 5.97 | 0.817 | 72.1 | 84.3 |
| tt_125 | 1.20 | 53.81 | 9.23 | 7.66 | 0.833 | 101.1 | 111.4 |
| ss_m40 | 1.20 | 22.77 | 3.39 | 2.63 | 0.796 | 61.9 | 87.6 |
| ss_27 | 1.20 | 29.23 | 4.42 | 3.56 | 0.811 | 80.2 | 99.9 |
| ss_125 | 1.20 | 38.11 | 6.17 | 5.05 | 0.831 | 111.4 | 126.0 |
| ff_m40 | 1.20 | 59.19 | 9.82 | 8.06 | 0.813 | 51.0 | 60.3 |
| ff_27 | 1.20 | 65.96 | 11.25 | 9.33 | 0.821 | 66.2 | 74.6 |
| ff_125 | 1.20 | 72.80 | 13.34 | 11.11 | 0.832 | 93.3 | 100.9 |
| sf_m40 | 1.20 | 34.46 | 5.23 | 4.12 | 0.795 | 55.0 | 71.8 |
| sf_27 | 1.20 | 42.01 | 6.55 | 5.28 | 0.807 | 70.9 | 84.2 |
| sf_125 | 1.20 | 51.32 | 8.56 | 7.01 | 0.823 | 98.9 | 109.7 |
| fs_m40 | 1.20 | 40.91 | 6.56 | 5.39 | 0.817 | 56.5 | 70.2 |
| fs_27 | 1.20 | 47.38 | 7.88 | 6.53 | 0.828 | 73.8 | 85.4 |
| fs_125 | 1.20 | 55.20 | 9.84 | 8.17 | 0.844 | 104.0 | 114.0 |
| ss_m40 | 1.08 | 11.19 | 1.85 | 1.13 | 0.714 | 73.3 | 139.7 |
| sf_m40 | 1.08 | 19.21 | 2.75 | 2.00 | 0.712 | 62.3 | 93.0 |
| ff_125 | 1.08 | 57.17 | 9.46 | 7.87 | 0.754 | 102.9 | 112.6 |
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
Most of the current added by extraction is outside the header, in the tap buffer, the shifter, the output gate and their wiring (2.89 uA extracted against 1.30 uA on the schematic at tt_27).
Two channels would draw about 17.8 uA against the monitor's 20 uA row, which is above the 16 uA target of design review R8, so the top cell still has to save about 2 uA, most likely in the shifter and the output stage.

## Simulation time

The benches use the KLU solver, which factors the extracted netlist about ten times faster than ngspice's default (a 10 ns slice of the oscillation deck at ss_m40 took 18.1 s with the default solver and 1.8 s with KLU, one core each). Every run below was pinned to cores with `taskset`.
Before the stage count was fixed, the 51-stage candidate was timed with `signoff sim` at tt_27 on one core: 34.9 s for the oscillation bench and 34.8 s for the start-up bench, and 86.8 s and 59.3 s at ss_m40.
The oscillation bench at tt_27 had taken 90.0 s with the default solver.
The benches of the final table, timed the same way at tt_27, take 83.1 s (oscillation, counting after 250 ns) and 55.3 s (start-up).
The whole sign-off run, pinned to two cores, took 688 s, of which the specification rows took 415 s and the four planted faults 272 s.

The oscillation bench caps the time step at 50 ps.
At tt_27 it read 35.824 MHz and 9.942 uA against 35.866 MHz and 9.955 uA with a 20 ps cap (0.12 % apart), in 64 s against 127 s (18/3.6 header, `signoff sim` in both cases).
