# Design study of the NMOS-weighted channel

`ring_nmos` is one whole channel of the monitor: an enable buffer, the NMOS source-follower header that sets the ring rail VR, a 51-stage ring with three stacked NMOS pull-downs and one PMOS pull-up per stage, a tap buffer on VR, a level shifter back to VDD, a run latch and an output gate.
The PMOS-weighted channel `ring_pmos` shares everything but the ring, the header, the load of its idle timer and its flush tracker, which replicates a ring pull-up, and has its own design study.
The stage table in `ring_monitor/sizing.py` is the single source of every size, and both the schematic generator and the layout generator read it.

| Part | Devices (W/L in um) | Note |
|---|---|---|
| Ring | 51 stages, NMOS 0.3/0.13 three in series, PMOS 0.3/0.13 | stage 0 is a NAND2 on `run` |
| Header | NMOS 14/4.5 in four fingers of 3.5 (63 um2, W/L 3.1) | gate `hg`, a NAND2 of `reqb` and `fl` on VDD, on while EN is high and after a stop until `fl` rises |
| Tap | node 49, low while the ring is held | two inverters on VR |
| Level shifter | NMOS 0.6/0.13, cross-coupled PMOS 0.15/0.5, reset NMOS on `runb` | low while `run` is low |
| Release | four inverters of 0.15/4.0 with an NMOS load of 2.0/2.0 on each node, started from `live`, then two logic inverters giving `db` and `d`, and a logic-size device on each node that clears it while `live` is low | `d` sets the run latch |
| Run latch | two cross-coupled NAND gates (`run`, `runb`), set by `req` and `d`, cleared by `lsx` and `reqb`, forced closed while `d` is low or `feb` is low | closes only while `lsx` is high |
| Idle timer | PMOS 0.15/10 charging `fe` into a PMOS load of 2/4 while EN is low, NMOS reset, inverter giving `feb` | forces `run` closed in standby |
| Flush tracker | logic PMOS holding `fq` high while the ring runs, three ring NMOS (0.3/0.13, gates on VR) behind an NMOS on `runb` discharging it into an NMOS load of 2/32, snap NMOS, inverter giving `fl` | times the held ring's clearing after a stop |
| Bleeder | NMOS 0.15/1.0 from VR to VSS, gate `fl` | on while the ring is held, except while it clears after a stop |
| Output | NAND2 of `ls` and `run`, inverter, logic sizes | drives OUT |

The schematic figures below come from `study/drive.py`, which runs the kit's models on the plain subcircuit of the stage table (schematic, no parasitics).
Each run is written to `build/study/TAG`, and its `results.json` records the command line that made it, the commit and the table.
The runner refuses to overwrite an existing run unless it is given `--force`.
Every figure below names its run, and the table of runs at the end gives the command for each.
The run latch of design review R10 came after most of these runs. The runs of the Runs table from `final_osc` to `mc_ss_m40` were made at commit e41d2b4, before the latch, and their commands remake them in a checkout of that commit. The runs that name a commit need that commit's generator, and the other stop runs the present one, except the ring_pmos stop runs: `stop_pmos_31` is of the 31-stage ring_pmos of commit 273e9b8, and the others are of the 51-stage ring_pmos of commit c0527d9.
The stop runs that name no commit were remade at commit c0527d9, with the stop deck's two mends (Stopping the ring, The stop deck).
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
A small bleeder NMOS (0.15/1.0) from VR to VSS, gated by `db` in these runs and by `runb` since the run latch, now holds VR at ground in standby and below its running level while the ring is held, and no operating point of runs `final_osc` and `final_startup` needs stepping.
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
The same corner then read 0.0009 (`signoff sim signoff/study.toml channel_startup --corner ff_125`).
With the final table every specification corner and the four crossings start cleanly on the schematic (run `final_startup`).
The release comes 51 to 111 ns after EN, the first settled edge 60 to 140 ns after EN, and the first three periods after EN are within 0.24 % of the settled period at all 19 points.
The latest start is ss_m40 at 1.08 V (140 ns), far inside the 1000 ns row.
A 40-sample mismatch run at ss_m40 (run `mc_ss_m40`) shows no sample in a higher mode, with periods of 43.9 to 45.1 ns, early-period figures of at most 0.0021 and start-up between 85.7 and 89.7 ns.

The rows `early_periods_n` and `early_periods_p` of the monitor's start-up bench judge this at all 15 corners in every sign-off run, as the row `channel_early_periods` did on this channel alone up to commit 3062c39.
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

The clean-clone `.ci/run` of commit 5c3a4c9 (verdict SIGNOFF OPEN, every channel row met), which `.ci/run` in a clean clone of that commit remakes, read these figures on the RC-extracted netlist at 1.2 V:

| Corner | Frequency (MHz) | Supply (uA) | Header (uA) | VR (V) | Start-up (ns) | Early periods |
|---|---|---|---|---|---|---|
| tt_27 | 32.50 | 9.37 | 6.02 | 0.816 | 129.4 | 0.0004 |
| ss_m40 | 15.39 | 4.69 | 2.67 | 0.795 | 139.8 | 0.0008 |
| ff_125 | 55.43 | 17.12 | 11.22 | 0.831 | 146.6 | 0.0008 |
| ss_27 | 20.12 | | | | 158.3 | 0.0006 |
| sf_m40 | | | | | 111.8 | 0.0005 |
| ff_27 | 49.17 | | | | | |
| sf_27 | 29.75 | | | | | |
| fs_27 | 34.38 | | | | | |

The ring is slower at sf_27 than at fs_27 (29.75 against 34.38 MHz), as an NMOS-weighted ring must be.
The standby current is 8.79 nA at tt_27 against the 50 nA row, and 340 nA at ff_125, where the row does not apply.
On the schematic the same table runs 45.30 MHz with 7.41 uA at tt_27 (candidate N1 of the sizing runs, design study of the PMOS-weighted channel, Sizing), so extraction takes about 28 % off the frequency and adds about 26 % to the supply current.
The header's current hardly moves with extraction (6.02 uA against 5.97 uA in run `final_osc`, before the latch), so the added current is in the tap buffer, the shifter, the latch, the output gate and their wiring, which draw 3.35 uA after extraction.
In the same run the two channels draw 15.94 uA at tt_27 (9.37 and 6.57 uA), inside the monitor's 20 uA row and 0.06 uA under the 16 uA target of design review R8 (design study of the PMOS-weighted channel, After extraction).

## Stopping the ring

OUT clocks an on-die counter, and EN falls at a time unrelated to the ring, so the last OUT pulse after EN falls must be whole or absent (design review R10).
A pulse cut short can be taken by some counter flip-flops and not by others.

The first channel turned the header off as soon as EN fell and closed the output gate with the release `d`, 70 to 96 ns later (at tt_27, ss_m40 and ff_125, run `stop_16`).
On the schematic at tt_27, EN falling in a window of about 10 ps some 0.3 ns before OUT fell left `ls` near the trip point of the output NAND, which gave a cut pulse or an extra rising edge, the worst a pulse of 0.068 of the high time (runs `stop_tt_cut` and `stop_tt_worst`).
The run latch below was added for that reason.
Those three runs were made at commit e41d2b4 with that commit's stop deck and runner, and since the present generator always draws the latch, they are remade only from a `git worktree` or an archive of that commit.

### The run latch

Both channels stop through the same latch, drawn from the stage table in `ring_monitor/sizing.py`:

| Net | Gate | Function |
|---|---|---|
| `req`, `reqb` | EN through two inverters, and its inverse | stop request |
| `setb` | NAND2 of `req` and `d` | opens `run` once the release `d` has risen |
| `clrb` | NAND2 of `lsx` and `reqb` | closes `run` while `lsx` is high |
| `run`, `runb` | NAND2 of `setb` and `runb`, NAND4 of `clrb`, `run`, `d` and `feb` | the latch, forced closed in standby |
| `hg` | NAND2 of `reqb` and `fl` | header gate, on while EN is high or `run` is open, and after a stop until `fl` rises |
| `live`, `idle` | NAND2 of `runb` and `rdyb`, `rdyb` a NAND2 of `req` and `fl`, and the inverse of `live` | start of the release chain, and its clear while `live` is low |

`lsx` is the level shifter's other output, which is high only inside the time that `ls` is low, so `run` closes only between two OUT pulses.
`run` gates the output NAND2 together with `ls`, and the ring's stage 0 (a NAND2 on `run` in ring_nmos, a NOR2 on `runb` in ring_pmos).
Once `run` is low, `runb` holds the ring at stage 0 and resets the shifter, and only then does `hg` turn the header off, so the ring never runs down on a collapsing rail.
In ring_pmos `runb` also turns the bleeder on and the header off at once. In ring_nmos both wait for `fl`, so the held ring clears before the rail drops, and `live` pulls each node of the release chain to its standby level, so `d` falls a few gate delays after the close (Enabling again after a stop).

Where EN falls while OUT is high, the gate closes just after `lsx` rises and the last pulse keeps its natural width.
Where EN falls while OUT is low, `run` falls 0.3 to 0.7 ns later on the schematic.
The latch decides in two places.
Where EN falls just before `lsx` falls (and `ls` rises), it decides whether the gate closes before that pulse or after it.
Where EN falls just before or after `lsx` rises (and `ls` falls), it decides whether it waits for `lsx` or closes at once.

### The stop deck

`study/stop.sp` runs the channel once with EN held high, pausing at each OUT edge up to the third rise.
The second period, a full period after the release, gives the reference edge (phase 0, the OUT rise at mid-supply), the period, the high time, the phases of the two `lsx` edges and the delay from `ls` to OUT.
For each phase of a row (parameters `first`, `step` and `count`, by default 16 phases 1/16 apart) it then runs again with EN falling at that phase, stops where `run` falls through mid-supply and goes on for 1 ns and one high time.
It prints a line for each phase and the worst over the row:

- `pulses`, the OUT high pulses (at mid-supply) that end after EN falls, and `narrowest`, the narrowest of them over the settled high time,
- `gaps` and `narrowest_gap`, the OUT low gaps that end after EN falls, over the settled low time,
- `edges` (`edges_closed` over the row), the OUT edges later than 1 ns after `run` falls, where `ls` to OUT takes 0.17 to 0.35 ns on the schematic at the 19 points,
- `close_ns`, the time from EN to `run` at mid-supply, and `runt_v`, the highest OUT level from 1 ns after the last pulse has ended.

The deck measures the rise that starts a pulse from a `td` between the two samples before its start, as the sign-off bench does (Sign-off bench, below), since ngspice misreads a crossing between the first two samples after a measure's `td`.
A `run` that falls later than two periods after EN is an error.
The runs of this section and the next were remade with these mends. Before them the deck read some last pulses up to 0.7 % wide: `stop_nmos_16` gave 1.0073 of the high time at ff_125, which now reads 0.9998.
The EN time is split into whole nanoseconds and the rest, because alterparam passes six significant digits, so EN is placed to about 1 fs.
One ngspice run holds every phase of a corner, which at tt_27 took 169 s for 16 phases of ring_nmos on one core (run `stop_nmos_16`).
`study/drive.py stop TAG --channel ring_pmos` runs the same deck on ring_pmos.

### Corners on the schematic

ring_nmos at 16 phases (run `stop_nmos_16`):

| Corner | Supply (V) | Period (ns) | OUT high (ns) | Phases with a last pulse | Last pulse over high time | `run` falls after EN (ns) | Edges after the close |
|---|---|---|---|---|---|---|---|
| tt_m40 | 1.20 | 26.17 | 12.80 | 8 of 16 | 0.9995 to 1.0002 | 0.42 to 13.17 | 0 |
| tt_27 | 1.20 | 22.08 | 10.68 | 8 of 16 | 0.9990 to 0.9998 | 0.43 to 11.09 | 0 |
| tt_125 | 1.20 | 18.58 | 8.85 | 8 of 16 | 0.9993 to 1.0001 | 0.45 to 9.32 | 0 |
| ss_m40 | 1.20 | 43.91 | 21.64 | 8 of 16 | 0.9997 to 1.0003 | 0.51 to 22.10 | 0 |
| ss_27 | 1.20 | 34.21 | 16.69 | 8 of 16 | 0.9993 to 0.9999 | 0.52 to 17.18 | 0 |
| ss_125 | 1.20 | 26.24 | 12.60 | 8 of 16 | 0.9991 to 0.9998 | 0.54 to 13.16 | 0 |
| ff_m40 | 1.20 | 16.89 | 8.18 | 8 of 16 | 0.9982 to 1.0000 | 0.35 to 8.50 | 0 |
| ff_27 | 1.20 | 15.16 | 7.27 | 8 of 16 | 0.9989 to 0.9997 | 0.36 to 7.61 | 0 |
| ff_125 | 1.20 | 13.74 | 6.48 | 8 of 16 | 0.9989 to 0.9998 | 0.37 to 6.89 | 0 |
| sf_m40 | 1.20 | 29.01 | 14.26 | 8 of 16 | 0.9999 to 1.0002 | 0.44 to 14.65 | 0 |
| sf_27 | 1.20 | 23.80 | 11.57 | 8 of 16 | 0.9994 to 1.0001 | 0.44 to 11.99 | 0 |
| sf_125 | 1.20 | 19.48 | 9.33 | 8 of 16 | 0.9992 to 1.0001 | 0.46 to 9.80 | 0 |
| fs_m40 | 1.20 | 24.45 | 11.90 | 8 of 16 | 0.9991 to 0.9998 | 0.41 to 12.26 | 0 |
| fs_27 | 1.20 | 21.10 | 10.16 | 8 of 16 | 0.9990 to 0.9999 | 0.42 to 10.56 | 0 |
| fs_125 | 1.20 | 18.12 | 8.59 | 8 of 16 | 0.9989 to 1.0000 | 0.44 to 9.06 | 0 |
| ss_m40 | 1.08 | 89.38 | 44.21 | 8 of 16 | 1.0003 to 1.0006 | 0.68 to 44.92 | 0 |
| sf_m40 | 1.08 | 52.04 | 25.75 | 8 of 16 | 1.0004 to 1.0007 | 0.57 to 26.34 | 0 |
| ff_125 | 1.08 | 17.49 | 8.31 | 8 of 16 | 0.9990 to 0.9997 | 0.44 to 8.79 | 0 |
| ff_125 | 1.32 | 11.23 | 5.28 | 8 of 16 | 0.9989 to 0.9997 | 0.32 to 5.63 | 0 |

ring_pmos with 31 stages at 16 phases (run `stop_pmos_31`, design study of the PMOS-weighted channel):

| Corner | Supply (V) | Period (ns) | OUT high (ns) | Phases with a last pulse | Last pulse over high time | `run` falls after EN (ns) | Edges after the close |
|---|---|---|---|---|---|---|---|
| tt_m40 | 1.20 | 54.96 | 25.41 | 8 of 16 | 1.0001 to 1.0002 | 0.44 to 25.81 | 0 |
| tt_27 | 1.20 | 45.43 | 20.88 | 8 of 16 | 1.0000 to 1.0001 | 0.45 to 21.32 | 0 |
| tt_125 | 1.20 | 34.99 | 15.90 | 8 of 16 | 0.9997 to 1.0000 | 0.46 to 16.40 | 0 |
| ss_m40 | 1.20 | 100.64 | 46.70 | 8 of 16 | 0.9999 to 1.0003 | 0.53 to 47.20 | 0 |
| ss_27 | 1.20 | 75.99 | 35.07 | 8 of 16 | 0.9998 to 1.0001 | 0.54 to 35.59 | 0 |
| ss_125 | 1.20 | 53.09 | 24.27 | 8 of 16 | 0.9997 to 1.0001 | 0.56 to 24.86 | 0 |
| ff_m40 | 1.20 | 33.24 | 15.30 | 8 of 16 | 0.9999 to 1.0005 | 0.36 to 15.65 | 0 |
| ff_27 | 1.20 | 29.10 | 13.31 | 8 of 16 | 1.0000 to 1.0004 | 0.36 to 13.68 | 0 |
| ff_125 | 1.20 | 23.99 | 10.82 | 8 of 16 | 0.9996 to 0.9999 | 0.38 to 11.24 | 0 |
| sf_m40 | 1.20 | 51.26 | 23.65 | 8 of 16 | 1.0004 to 1.0006 | 0.45 to 24.10 | 0 |
| sf_27 | 1.20 | 42.74 | 19.62 | 8 of 16 | 1.0000 to 1.0003 | 0.45 to 20.07 | 0 |
| sf_125 | 1.20 | 33.29 | 15.12 | 8 of 16 | 0.9996 to 1.0000 | 0.47 to 15.62 | 0 |
| fs_m40 | 1.20 | 59.16 | 27.38 | 8 of 16 | 0.9998 to 1.0001 | 0.43 to 27.77 | 0 |
| fs_27 | 1.20 | 48.48 | 22.31 | 8 of 16 | 0.9998 to 1.0001 | 0.44 to 22.74 | 0 |
| fs_125 | 1.20 | 36.88 | 16.77 | 8 of 16 | 0.9998 to 1.0000 | 0.45 to 17.26 | 0 |
| ss_m40 | 1.08 | 211.99 | 99.13 | 8 of 16 | 0.9998 to 1.0001 | 0.71 to 99.85 | 0 |
| sf_m40 | 1.08 | 86.58 | 40.17 | 8 of 16 | 1.0009 to 1.0011 | 0.58 to 40.87 | 0 |
| ff_125 | 1.08 | 30.87 | 13.98 | 8 of 16 | 0.9996 to 1.0000 | 0.45 to 14.48 | 0 |
| ff_125 | 1.32 | 19.34 | 8.69 | 8 of 16 | 0.9992 to 0.9998 | 0.33 to 9.05 | 0 |

At every point of both channels, EN falling while OUT is high leaves a whole last pulse (0.9982 to 1.0011 of the high time), and EN falling while OUT is low leaves none.
No OUT edge follows the close, and OUT stays below 0.3 mV once the last pulse has ended.
`run` falls at most 0.8 ns after the end of the last pulse, so the counter sees the last high time at its natural length.

With 51 stages the OUT high time of ring_pmos was 78.4 ns at ss_m40 and 165.8 ns at ss_m40 with 1.08 V (run `stop_pmos_16`), longer than the delay of the release chain, so a low `d` would close the latch while OUT is still high.
Its forced close was therefore held off by a late timer. With 31 stages the high time is 46.7 and 99.1 ns. The present table of both channels starts the release chain from the stop, so `d` no longer falls while `run` is open, and the forced close in standby comes from an idle timer that waits longer than the high time (design study of the PMOS-weighted channel, The forced close).
At ss_m40, with EN falling between 0.005 of the period before the OUT rise and 0.05 after it, the first ring_pmos table gave last pulses of 0.880 to 0.996 of the high time, closed by `d` 69.7 ns after EN (run `stop_pmos_ss_m40_cut`).
The 51-stage table with the forced close kept every pulse of that sweep whole, 0.9998 to 1.0000 of the high time, with `run` falling 69.0 to 79.7 ns after EN, just after `lsx` rises (run `stop_pmos_ss_m40_held`).

### Where the latch decides

Fine sweeps at tt_27 across the two places where the latch decides, phases counted from the OUT rise.
The ring_pmos sweeps are of the 51-stage ring_pmos with the forced close, made at commit c0527d9, and have not been repeated on the 31-stage table:

| Channel | Place | Phases | Step | Outcome | Last pulse over high time | Run |
|---|---|---|---|---|---|---|
| ring_nmos | OUT rise | -0.06 to -0.01 | 0.001 | 29 of 51 keep a pulse | 0.9987 to 1.0022 | `stop_nmos_fine_rise` |
| ring_nmos | OUT rise | -0.039 to -0.038 | 2e-05 | 39 of 51 keep a pulse | 1.0020 to 1.0058 | `stop_nmos_zoom_rise` |
| ring_nmos | OUT rise | -0.0388 to -0.038775 | 5e-07 | 10 of 51 keep a pulse | 1.0031 to 1.0054 | `stop_nmos_zoom2_rise` |
| ring_nmos | OUT fall | 0.46 to 0.51 | 0.001 | 25 of 51 keep a pulse | 0.9994 to 1.0000 | `stop_nmos_fine_fall` |
| ring_pmos | OUT rise | -0.035 to 0.015 | 0.001 | 27 of 51 keep a pulse | 0.9998 to 1.0002 | `stop_pmos_fine_rise` |
| ring_pmos | OUT rise | -0.012 to -0.011 | 2e-05 | 42 of 51 keep a pulse | 0.9813 to 1.0013 | `stop_pmos_zoom_rise` |
| ring_pmos | OUT rise | -0.01186 to -0.011835 | 5e-07 | 31 of 51 keep a pulse | 0.9813 to 0.9857 | `stop_pmos_zoom2_rise` |
| ring_pmos | OUT fall | 0.455 to 0.505 | 0.001 | 21 of 51 keep a pulse | 0.9998 to 1.0001 | `stop_pmos_fine_fall` |

In ring_nmos the first decision lies at phase -0.0388, where EN falls 0.86 ns before OUT rises and 0.34 ns before `lsx` falls.
Within about 2 ps of it the outcome changes back and forth from one EN time to the next, which is the simulator's own noise on the latch's balance point, and the latch takes up to 0.70 ns to close there.
On the side that keeps the pulse, OUT rises up to 0.12 ns late (a low gap of 1.011 of the settled low time), and the pulse is still 1.002 to 1.006 of the high time, because its fall is late by as much.
At the second place the outcome changes only where EN passes the OUT fall, at phase 0.4845, and `run` falls 0.43 to 0.94 ns after EN on both sides.
In the 51-stage ring_pmos the first decision lies near phase -0.01185, where EN falls 0.88 ns before OUT rises and 0.36 ns before `lsx` falls.
Within about 3 ps of it the outcome changes back and forth, and within 13 ps the pulses that are kept are 0.981 to 0.994 of the high time.
The gate still closes about 0.4 ns after OUT falls there, as it does elsewhere, so such a pulse is short because OUT rises up to 0.3 ns late and falls up to 0.45 ns early while the gate is open, not because the gate cuts it.
Further from the decision the pulses are 0.9997 to 1.0013 of the high time.
At the second place the outcome changes where EN passes the OUT fall, at phase 0.4755, and `run` falls 0.44 to 1.94 ns after EN.
No step of either channel gives an edge after the close or a runt above 0.3 mV.

### Sign-off bench

`benches/channel_stop.sp` (ring_nmos) and `benches/pmos_stop.sp` (ring_pmos) hold only their title and their cell, and include one shared bench, `benches/stop_common.sp`, which the sign-off runs on the extracted netlist.
It settles as the stop deck does, with the time step capped at 100 ps, and lets EN fall at five phases, each given by an edge of the reference period and an offset in periods:

| Edge | Offsets | Why |
|---|---|---|
| `lsx` fall before the reference OUT rise | -0.10, -0.05, -0.02 | on both sides of the first decision, which lies 0.05 to 0.10 of the period ahead of `lsx` in the extracted ring_nmos and 0.02 to 0.05 ahead in the extracted ring_pmos at tt_27 (1.5 to 3.1 ns and 1.0 to 2.5 ns) |
| OUT fall after it | -0.01 | the latch waits for `lsx`, and the first channel cut its pulse here |
| `lsx` rise after it | +0.01 | the latch closes at once |

It prints two figures, and neither where it can't measure them:

- `stop_pulse`, over all phases, the narrowest OUT high pulse (at mid-supply) that ends after EN falls, over the settled high time,
- `stop_edges`, over all phases, the OUT edges later than 2 ns after `run` falls through mid-supply.

The margin leaves out OUT following `run` through the output NAND and inverter where a pulse is cut, since `ls` to OUT takes 0.24 to 0.88 ns in the extracted ring_nmos (ff_125 to ss_m40), and the pulse figure still judges every pulse in the margin and after it.
A settling run with fewer than three OUT rises, an `lsx` that does not switch in the reference period or a `run` that does not fall within two periods of EN (judged on its interpolated crossing) is an error and leaves both figures out, and a pulse that has not ended by the end of a run leaves out `stop_pulse`.
Each phase's run goes on to two periods after EN plus the margin, one high time and 1 ns, so a close at the limit keeps its whole window.
ngspice misreads a crossing that lies between the first two samples after a measure's `td`, because it interpolates on the next two samples, which gives inf or a crossing in the wrong place. The first rise after EN is therefore measured from a `td` two samples before the last low sample. Before that mend the bench read the rise of the pulse at the OUT-fall phase of the extracted ring_nmos 0.11 ns early (162.11 against 162.23 ns), and `stop_pulse` read 1.0095 instead of 1.0011.
Against a 50 ps cap, the 100 ps cap moved the narrowest pulse of the extracted ring_nmos by 0.004 % in 61 % of the time, and a 200 ps cap moved that of the 51-stage ring_pmos by 0.75 %.
The rows are `stop_pulse` at least 0.8 and `stop_edges` at most 0, at tt_27.

On the extracted netlists at tt_27 (`make netlist layout`, then `signoff sim signoff/ring_monitor.toml BENCH --corner tt_27` with BENCH `channel_stop` or `pmos_stop`, one core each, from the sources of commit 5c3a4c9):

| Channel | Period (ns) | OUT high (ns) | Closes before the pulse | Keeps a whole pulse | Closes at once after it | `stop_pulse` | `stop_edges` | Time (s) |
|---|---|---|---|---|---|---|---|---|
| ring_nmos | 30.87 | 13.64 | -0.10 | -0.05, -0.02, OUT fall | `lsx` rise | 1.0011 | 0 | 121 |
| ring_pmos (31 stages) | 50.71 | 20.25 | -0.10, -0.05 | -0.02, OUT fall | `lsx` rise | 1.0088 | 0 | 96 |

In the extracted ring_nmos the latch's logic is about five times slower than on the schematic: EN to `run` takes 2.58 ns against 0.43 ns, each of its five gates 0.34 to 0.61 ns against 0.07 to 0.10 ns, and `lsx` falls 2.25 ns before OUT rises.
In the extracted ring_pmos EN to `run` takes 3.49 ns against 0.45 ns on the schematic (run `stop_pmos_31`), and `lsx` falls 2.48 ns before OUT rises.
The pulses that end after EN falls are 1.001 to 1.031 of the settled high time in ring_nmos and 1.009 to 1.034 in ring_pmos.
The widest are those of the phase just past the first decision (-0.05 in ring_nmos, -0.02 in ring_pmos), where OUT rises 1.12 and 0.76 ns late and falls 1.54 and 1.44 ns late, and `run` falls only after the pulse, 21.6 and 28.7 ns after EN.
The times are the elapsed times of the two commands, extraction included, taken while other runs kept the machine busy (load 7 to 11 on 8 cores).
With seven phases (-0.06 before the `lsx` fall and -0.01 before the `lsx` rise as well) ring_nmos had taken 117 s and the 51-stage ring_pmos 235 s, so those two were dropped to save sign-off time (design review R4).

### Start-up with the latch

In the table of that run (commit c431f37) the release chain started from `req`, and the bleeder followed `runb`.
Run `startup_latch` repeats `final_startup` on ring_nmos at the 15 corners and the four crossings.
The release comes 0.9 to 2.4 ns earlier than in the table of the corners on the schematic, the start-up 0.2 to 0.9 ns earlier, except ss_m40 at 1.08 V (140.2 against 139.7 ns), and the first three periods after EN stay within 0.23 % of the settled period (0.24 % before).
VR at the release is now its held level, 0.69 to 0.79 V at the 1.2 V corners (0.76 to 0.85 V before), because the bleeder turns off only after `d` has risen.

## Enabling again after a stop

EN may rise again at any time after it has fallen, and the supply may come up with EN already high.
A counter that reads OUT from the enable must then see the same whole pulses and settled periods as after a start from standby (design review R10 and D3).
A start from standby begins at the operating point: the latch is closed, the release chain is in its standby state, and VR and every node of the ring are low, so the hold pattern only has to be pulled up stage by stage as the rail comes.
ring_nmos brings every other start to the same held state, with four fields of its stage table (`clear_release`, `idle_delay`, `idle_load` and `flush_load`).

### The held ring after a stop

When `run` closes, stage 0 holds the ring, but the edges that were in flight still have to run out through the stages.
After a stop in the low time a new front starts at stage 0 and has to travel the whole ring, half a period.
Were the header to turn off before that, the ring's nodes would keep the levels that the stop left (at -40 C they do not leak away within microseconds), and the next enable would start the ring with several edges in flight.
The 30 devices below see to it that the ring has cleared before the header turns off and before the release can start:

- Flush tracker. `fq` is held high by `flush_p` while the ring runs. Once `run` has closed, a replica of one ring pull-down (three NMOS of the ring's 0.3/0.13, gates on VR, behind `flush_g` on `runb`) discharges it into `flush_c`, an NMOS capacitor of 2/32, and its inverse `fl` rises. The replica slows with the ring wherever VR or the NMOS is slow, so `fl` follows the held ring's stage delay at every corner. Once `fl` is high, `flush_snap` holds `fq` at ground, which gives a clean edge and defines `fq` in standby, where VR is at ground.
- Header and bleeder. The header gate `hg` is a NAND2 of `reqb` and `fl`, and the bleeder's gate is `fl`. After a stop the header stays on and the bleeder off until `fl` rises, so the held ring clears at the unloaded rail, a little above its running level. The bleeder then pulls VR down, to ground if EN is still low, or to its held level with the header on if EN has come back.
- Cleared release. The release chain starts from `live`, a NAND2 of `runb` and `rdyb` (`rdyb` a NAND2 of `req` and `fl`). `live` is high while `run` is open, and while it is closed only once EN is high and `fl` has risen. While `live` is low, a logic-size device on each node of the chain pulls it to its standby level (a PMOS on `live` for dl0 and dl2, an NMOS on its inverse `idle` for dl1 and dl3), so `d` falls a few gate delays after the close. An enable that follows, however soon, waits for `fl` and then for a whole release with the header and the bleeder on, as from standby. A short EN low time that the latch does not answer leaves `live` high, so the chain is never disturbed while the ring runs, and a low `d` can force `run` closed at any time.
- Idle timer. With the chain started from `live`, a low `d` no longer follows from EN alone, and standby would have a second operating point with `run` open. A weak PMOS (`wait_p`, 0.15/10) charges `fe` into a PMOS capacitor of 2/4 (`wait_c`, off in standby) once EN is low, and `feb` then forces `run` closed as the fourth input of the NAND that gives `runb`. EN must stay low for 82 to 168 ns before it does, 125 ns at ss, -40 C and 1.08 V (`idle_ns` of run `flush_sch`, below). That is well above the longest time the latch waits for `lsx`, the OUT high time, which is 63.6 ns at that crossing after extraction (run `restart_ss_m40_108`).

With the supply coming up with EN high, every node starts at 0 V.
`fq` starts low, so `fl` is high and the bleeder holds VR as in a start from standby, and `live` is high, so the chain's nodes settle from 0 V towards the released state.
`d` stays low until the chain has settled and holds `run` closed, and the ring is released with the hold pattern formed, as from standby.

The flush study deck (`study/flush.sp`, bench `flush` of `study/drive.py`) settles the ring, lets EN fall 0.85 of a period after the fourth OUT rise, late in the low time, and reports the time from the close to the last rise of node 50 through half the held rail (the flush), the time from the close to `fl` (the tracker), their ratio, VR half way through the flush, and the time from EN to the fall of `feb`.
On the schematic (run `flush_sch`):

| Corner | Supply (V) | Period (ns) | VR while it clears (V) | Flush (ns) | `fl` (ns) | Ratio | EN low before `feb` falls (ns) |
|---|---|---|---|---|---|---|---|
| tt_m40 | 1.20 | 26.18 | 0.881 | 13.5 | 50.8 | 3.78 | 89.9 |
| tt_27 | 1.20 | 22.08 | 0.901 | 11.4 | 40.7 | 3.58 | 114.5 |
| tt_125 | 1.20 | 18.58 | 0.930 | 9.6 | 33.5 | 3.51 | 147.9 |
| ss_m40 | 1.20 | 43.91 | 0.866 | 22.7 | 82.1 | 3.62 | 101.2 |
| ss_27 | 1.20 | 34.21 | 0.889 | 17.7 | 61.0 | 3.45 | 130.1 |
| ss_125 | 1.20 | 26.24 | 0.921 | 13.6 | 45.9 | 3.38 | 168.0 |
| ff_m40 | 1.20 | 16.89 | 0.895 | 8.7 | 33.6 | 3.88 | 82.0 |
| ff_27 | 1.20 | 15.15 | 0.913 | 7.8 | 29.0 | 3.73 | 103.0 |
| ff_125 | 1.20 | 13.74 | 0.940 | 7.0 | 25.9 | 3.68 | 133.0 |
| sf_m40 | 1.20 | 29.01 | 0.874 | 14.9 | 60.1 | 4.03 | 90.0 |
| sf_27 | 1.20 | 23.80 | 0.894 | 12.3 | 46.6 | 3.80 | 114.3 |
| sf_125 | 1.20 | 19.48 | 0.923 | 10.0 | 36.9 | 3.68 | 147.9 |
| fs_m40 | 1.20 | 24.45 | 0.887 | 12.6 | 43.3 | 3.44 | 90.2 |
| fs_27 | 1.20 | 21.10 | 0.906 | 10.9 | 36.1 | 3.32 | 115.2 |
| fs_125 | 1.20 | 18.11 | 0.938 | 9.3 | 30.9 | 3.32 | 148.5 |
| ss_m40 | 1.08 | 89.38 | 0.777 | 46.3 | 158.1 | 3.41 | 125.2 |
| ff_125 | 1.08 | 17.49 | 0.849 | 9.0 | 32.4 | 3.61 | 151.2 |
| ff_125 | 1.32 | 11.23 | 1.032 | 5.7 | 21.5 | 3.74 | 119.0 |
| sf_m40 | 1.08 | 52.04 | 0.784 | 26.9 | 105.0 | 3.91 | 105.8 |

The tracker waits 3.32 to 4.03 times the flush at the 19 corners and crossings of this run.

The same deck on the extracted channel, as bench `channel_flush` of `signoff/study.toml`, at the typical corner and the fast hot one (run `flush_corners`):

| Corner | Supply (V) | Period (ns) | VR while it clears (V) | Flush (ns) | `fl` (ns) | Ratio | EN low before `feb` falls (ns) | Run |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 1.20 | 30.81 | 0.877 | 18.6 | 52.6 | 2.83 | 153.6 | `flush_corners` |
| ff_125 | 1.20 | 18.07 | 0.912 | 10.8 | 32.2 | 2.97 | 171.8 | `flush_corners` |

The latch closes as before, and OUT is gated by `run`, so the edges that run out after the close never reach it. The sign-off's stop rows judge that at tt_27 (README, Figures). The sixteen-phase stop sweep on the schematic at every corner and crossing was not run again on this table.
The 30 devices widen ring_nmos from 147.3 to 237.3 um (The monitor's top cell, Area), and they do not switch while the ring runs.

### Re-enable bench

`benches/channel_reenable.sp` (ring_nmos) and `benches/pmos_reenable.sp` (ring_pmos) include `benches/reenable_common.sp`, which the sign-off runs on the extracted channel.
A first run from standby pauses at each OUT edge up to the third rise and takes the start-up time (EN to the first OUT rise at mid-supply), the settled period and the high time.
The bench then runs nine cycles in one transient.
EN falls 0.75 of a period after the third rise, in the low time, and stays low for 0.5, 0.6, 0.7, 0.8, 0.9 and 1.0 of the start-up time and for 85, 100 and 110 ns, which span the release chain's answer in the extracted channel at tt_27.
Each cycle is judged from the EN rise to one start-up time and 4.5 periods later, where EN falls for the next one, so it holds a stall until the release returns and at least three periods after a whole release.

It prints two figures, and neither where a cycle can't be measured (OUT high when EN rises, or fewer than four OUT rises in a cycle):

- `reenable_pulse`, over all cycles, the narrowest OUT high pulse (at mid-supply) that rises in the window, over the settled high time,
- `reenable_periods`, over all cycles, the largest deviation of a period between two OUT rises in the window from the settled period, as a fraction.

A pulse that has not ended by the end of the run leaves out `reenable_pulse`.
The rows are `channel_reenable_pulse` at least 0.8 and `channel_reenable_periods` at most 0.2, at tt_27, the corner of the stop rows.
`tests/test_reenable.py` runs the deck on a written OUT wave whose schedule is worked out by hand, with cuts and stretches either side of both limits and a stall.

On the extracted channel, in the study runs made on this table:

| Corner | Supply (V) | Start-up (ns) | Period (ns) | EN low (ns) | First OUT rise after EN (ns) | `reenable_pulse` | `reenable_periods` | Run |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 1.20 | 137.6 | 30.91 | 68.8 to 137.6 | 137.4 to 137.4 | 1.0000 | 0.00131 | `reenable_tt_27` |
| sf_m40 | 1.20 | 119.7 | 41.86 | 59.8 to 119.7 | 118.5 to 129.5 | 0.9996 | 0.00062 | `reenable_corners` |
| ff_125 | 1.08 | 173.5 | 23.32 | 85.0 to 173.5 | 173.4 to 173.4 | 1.0000 | 0.00618 | `reenable_ff_125_108` |
| sf_m40 | 1.08 | 160.4 | 76.31 | 80.2 to 160.4 | 158.4 to 190.4 | 0.9999 | 0.00050 | `reenable_sf_m40_108` |

The other corners of the specification were not run again on this table.

### Restart bench

`benches/channel_restart.sp` includes `benches/restart_common.sp`.
A first run from standby pauses at each OUT edge up to the fifth rise and takes the start-up time, the settled period and high time (from the second period) and the reference frequency over the first four periods.
Eight cycles follow, each its own run from standby, so the third rise comes at the same time in each.
EN falls 0.3 of a period after that rise (in the high time) or 0.75 (in the low time), and rises again after 0.5, 1, 2 or 7 start-up times, from inside the release delay to about a microsecond at the slow cold crossing.
Each cycle's run pauses at each OUT edge after EN and ends at the fall of the fifth pulse, or 2 us after EN, so a start that waits for the flush tracker is judged on its own rises.
It prints, over all cycles:

- `restart_freq`, the largest deviation of the frequency from the first to the fifth rise after EN from the reference, as a fraction (1 where a cycle has fewer than two rises),
- `restart_pulse`, the narrowest OUT high pulse over the settled high time (0 where a cycle has no rise),
- `restart_periods`, the largest deviation of a period from the settled period (1 where a cycle has fewer than two rises).

A cycle with OUT high when EN rises again leaves out every figure, and a pulse that has not ended leaves out `restart_pulse`.
The rows `restart_cold_freq` (at most 0.02), `restart_cold_pulse` (at least 0.8) and `restart_cold_periods` (at most 0.2) judge ss, -40 C and 1.08 V in `signoff/study.toml`, outside the sign-off, and `signoff sim signoff/study.toml channel_restart --corner ss_m40 --at vdd=1.08` runs the bench and judges them.
`tests/test_restart.py` runs the deck on written OUT waves that follow EN, with cases either side of each limit.

| Corner | Supply (V) | Start-up (ns) | Reference (MHz) | First OUT rise after EN (ns) | `restart_freq` | `restart_pulse` | `restart_periods` | Run |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 1.20 | 137.6 | 32.337 | 137.4 to 137.6 | 0.00006 | 1.0000 | 0.00134 | `restart_tt_27_12` |
| ss_m40 | 1.08 | 241.5 | 7.429 | 223.9 to 283.4 | 0.00017 | 1.0000 | 0.00033 | `restart_ss_m40_108` |
| ff_125 | 1.32 | 138.4 | 66.770 | 138.3 to 138.4 | 0.00027 | 0.9992 | 0.01043 | `restart_ff_125_132` |

### Power-up with EN high

`benches/channel_powerup.sp` first starts the channel from standby for the settled period and high time.
It then ramps VDD and EN together from 0 V to the corner's supply in 10 ns with every node at 0 V (`uic`), runs to the seventh OUT rise, and judges the first six pulses and the five periods between them:

- `powerup_pulse`, the narrowest of the six pulses over the settled high time,
- `powerup_periods`, the largest deviation of the five periods from the settled period, as a fraction,
- `powerup_first_ns`, the first OUT rise after the end of the ramp, printed only.

The rows `channel_powerup_pulse` (at least 0.8) and `channel_powerup_periods` (at most 0.2) hold at tt_27, and `channel_powerup_pulse_fast` and `channel_powerup_periods_fast` at ff_125 with 1.32 V, in every sign-off run.
`tests/test_powerup.py` runs the deck on a stand-in whose OUT follows one wave from standby and another after the ramp.

| Corner | Supply (V) | Period (ns) | OUT high (ns) | First OUT rise after the ramp (ns) | `powerup_pulse` | `powerup_periods` | Run |
|---|---|---|---|---|---|---|---|
| tt_m40 | 1.20 | 37.18 | 17.08 | 54.8 | 0.9997 | 0.00072 | `powerup_corners` |
| tt_27 | 1.20 | 30.91 | 13.66 | 58.2 | 0.9997 | 0.00119 | `powerup_corners` |
| tt_125 | 1.20 | 25.41 | 10.54 | 69.3 | 0.9997 | 0.00460 | `powerup_corners` |
| ss_m40 | 1.20 | 65.09 | 30.65 | 86.4 | 0.9999 | 0.00077 | `powerup_corners` |
| ss_27 | 1.20 | 49.82 | 22.72 | 78.8 | 0.9999 | 0.00076 | `powerup_corners` |
| ss_125 | 1.20 | 37.17 | 15.97 | 83.8 | 1.0000 | 0.00209 | `powerup_corners` |
| ff_m40 | 1.20 | 23.12 | 10.27 | 40.6 | 0.9988 | 0.00090 | `powerup_corners` |
| ff_27 | 1.20 | 20.56 | 8.77 | 46.4 | 0.9984 | 0.00188 | `powerup_corners` |
| ff_125 | 1.20 | 18.27 | 7.30 | 62.0 | 0.9999 | 0.00798 | `powerup_corners` |
| sf_m40 | 1.20 | 41.86 | 19.44 | 58.1 | 1.0000 | 0.00116 | `powerup_corners` |
| sf_27 | 1.20 | 33.76 | 15.19 | 60.0 | 0.9998 | 0.00089 | `powerup_corners` |
| sf_125 | 1.20 | 26.94 | 11.41 | 70.2 | 0.9987 | 0.00311 | `powerup_corners` |
| fs_m40 | 1.20 | 34.30 | 15.56 | 52.9 | 0.9997 | 0.00047 | `powerup_corners` |
| fs_27 | 1.20 | 29.23 | 12.72 | 57.3 | 0.9996 | 0.00122 | `powerup_corners` |
| fs_125 | 1.20 | 24.56 | 10.01 | 69.5 | 0.9998 | 0.00467 | `powerup_corners` |
| ss_m40 | 1.08 | 134.57 | 63.65 | 173.2 | 1.0000 | 0.00090 | `powerup_crossings` |
| ss_m40 | 1.32 | 38.16 | 17.61 | 54.7 | 0.9995 | 0.00075 | `powerup_corners` |
| ff_125 | 1.08 | 23.32 | 9.54 | 73.3 | 0.9995 | 0.00618 | `powerup_crossings` |
| ff_125 | 1.32 | 14.94 | 5.86 | 53.9 | 0.9993 | 0.00945 | `powerup_ff_125_132` |
| sf_m40 | 1.08 | 76.31 | 35.76 | 100.6 | 1.0000 | 0.00083 | `powerup_crossings` |
| sf_m40 | 1.32 | 26.70 | 12.15 | 42.6 | 0.9984 | 0.00099 | `powerup_corners` |

## Simulation time

The benches use the KLU solver, which factors the extracted netlist about ten times faster than ngspice's default (a 10 ns slice of the oscillation deck at ss_m40 took 18.1 s with the default solver and 1.8 s with KLU, one core each). Every run below was pinned to cores with `taskset`.
Before the stage count was fixed, the 51-stage candidate was timed with `signoff sim` at tt_27 on one core: 34.9 s for the oscillation bench and 34.8 s for the start-up bench, and 86.8 s and 59.3 s at ss_m40.
The oscillation bench at tt_27 had taken 90.0 s with the default solver.
The benches of the final table, timed the same way at tt_27, take 83.1 s (oscillation, counting after 250 ns) and 55.3 s (start-up).
The whole sign-off run, pinned to two cores, took 688 s, of which the specification rows took 415 s and the four planted faults 272 s.
The start-up bench now pauses every 50 ns from 250 ns and stops once nine full-swing OUT edges follow EN, counted as its post script counts them.
Timed again with `signoff sim signoff/study.toml channel_startup --corner CORNER`, it takes 29.3 s at tt_27 and 50.5 s at ss_m40, where it used to run to 1105 ns.
The early periods have their own bench on the same deck, so that a ring that never settles voids only that bench, and the whole sign-off run then took 534 s on two cores (`taskset -c 0,1 make signoff` on a copy of the working tree at commit 36dde37), of which the specification rows took 349 s and the planted faults 184 s.

The oscillation bench caps the time step at 50 ps.
At tt_27 it read 35.824 MHz and 9.942 uA against 35.866 MHz and 9.955 uA with a 20 ps cap (0.12 % apart), in 64 s against 127 s (18/3.6 header, `signoff sim` in both cases).

## Runs

Every run below was made from the repository root on the final stage table, with `--set` giving the variants, and pinned with `taskset` to at most four cores.
The channel benches left the sign-off configuration after commit 3062c39 and live in `signoff/study.toml`, which the commands name. Up to that commit they were in `signoff/ring_monitor.toml`.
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
| `stop_nmos_16` | `python3 study/drive.py stop stop_nmos_16 --corners --crossings --jobs 2` |
| `stop_pmos_16` | `python3 study/drive.py stop stop_pmos_16 --channel ring_pmos --corners --crossings --param tsettle=3u --jobs 4` |
| `stop_pmos_31` | `python3 study/drive.py stop stop_pmos_31 --channel ring_pmos --corners --crossings --param tsettle=3u --jobs 3` |
| `stop_nmos_fine_rise` | `python3 study/drive.py stop stop_nmos_fine_rise --param first=-0.06 --param step=0.001 --param count=51 --jobs 1` |
| `stop_nmos_zoom_rise` | `python3 study/drive.py stop stop_nmos_zoom_rise --param first=-0.039 --param step=0.00002 --param count=51 --jobs 1` |
| `stop_nmos_zoom2_rise` | `python3 study/drive.py stop stop_nmos_zoom2_rise --param first=-0.0388 --param step=0.0000005 --param count=51 --jobs 1` |
| `stop_nmos_fine_fall` | `python3 study/drive.py stop stop_nmos_fine_fall --param first=0.46 --param step=0.001 --param count=51 --jobs 1` |
| `stop_pmos_fine_rise` | `python3 study/drive.py stop stop_pmos_fine_rise --channel ring_pmos --param first=-0.035 --param step=0.001 --param count=51 --jobs 1` |
| `stop_pmos_zoom_rise` | `python3 study/drive.py stop stop_pmos_zoom_rise --channel ring_pmos --param first=-0.012 --param step=0.00002 --param count=51 --jobs 1` |
| `stop_pmos_zoom2_rise` | `python3 study/drive.py stop stop_pmos_zoom2_rise --channel ring_pmos --param first=-0.01186 --param step=0.0000005 --param count=51 --jobs 1` |
| `stop_pmos_fine_fall` | `python3 study/drive.py stop stop_pmos_fine_fall --channel ring_pmos --param first=0.455 --param step=0.001 --param count=51 --jobs 1` |
| `stop_pmos_ss_m40_cut` | `python3 study/drive.py stop stop_pmos_ss_m40_cut --channel ring_pmos --set close_delay=None --set close_load=None --corner ss,-40,1.2 --param first=-0.01 --param step=0.005 --param count=15 --jobs 1` |
| `stop_pmos_ss_m40_held` | `python3 study/drive.py stop stop_pmos_ss_m40_held --channel ring_pmos --corner ss,-40,1.2 --param first=-0.01 --param step=0.005 --param count=15 --jobs 1` |
| `flush_sch` | `python3 study/drive.py flush flush_sch --corners --crossings --param twait=1.5u --jobs 3` |
| `flush_corners` | `make netlist layout`, then `signoff sim signoff/study.toml channel_flush --corner tt_27,ff_125 --out build/study/flush_corners` |
| `reenable_tt_27` | `make netlist layout`, then `signoff sim signoff/ring_monitor.toml channel_reenable --corner tt_27 --out build/study/reenable_tt_27` |
| `reenable_corners` | `make netlist layout`, then `signoff sim signoff/ring_monitor.toml channel_reenable --corner sf_m40 --out build/study/reenable_corners` |
| `reenable_sf_m40_108`, `reenable_ff_125_108` | `make netlist layout`, then `signoff sim signoff/ring_monitor.toml channel_reenable --corner CORNER --at vdd=SUPPLY --out build/study/TAG` |
| `restart_ss_m40_108`, `restart_ff_125_132`, `restart_tt_27_12` | `make netlist layout`, then `signoff sim signoff/study.toml channel_restart --corner CORNER --at vdd=SUPPLY --out build/study/TAG` |
| `powerup_corners` | `make netlist layout`, then `signoff sim signoff/ring_monitor.toml channel_powerup --corner ss_m40,sf_m40,tt_m40,fs_m40,ff_m40,ss_27,tt_27,ff_27,sf_27,fs_27,ss_125,tt_125,ff_125,sf_125,fs_125 -j 1 --out build/study/powerup_corners` (it runs each corner at 1.2 V and at 1.32 V, the supply of the fast power-up rows; the 1.32 V runs other than ss_m40 and sf_m40 were stopped before they ended) |
| `powerup_crossings` | `make netlist layout`, then `signoff sim signoff/ring_monitor.toml channel_powerup --corner sf_m40,ff_125 --at vdd=1.08 -j 2 --out build/study/powerup_crossings` |
| `powerup_ff_125_132` | `make netlist layout`, then `signoff sim signoff/ring_monitor.toml channel_powerup --corner ff_125 --at vdd=1.32 --out build/study/powerup_ff_125_132` |
| `startup_latch` (commit c431f37) | `python3 study/drive.py startup startup_latch --corners --crossings --param tstop=900n --jobs 1` |
| `stop_16` (commit e41d2b4) | `python3 study/drive.py stop stop_16 --corner tt,27,1.2 --corner ss,-40,1.2 --corner ff,125,1.2 --sweep phase=0,0.0625,0.125,0.1875,0.25,0.3125,0.375,0.4375,0.5,0.5625,0.625,0.6875,0.75,0.8125,0.875,0.9375 --jobs 4` |
| `stop_tt_cut` (commit e41d2b4) | `python3 study/drive.py stop stop_tt_cut --sweep phase=0.4696,0.46961,0.46962,0.46963,0.46964,0.46965,0.46966,0.46967,0.46968,0.46969,0.4697,0.46971,0.46972,0.46973,0.46974,0.46975,0.46976,0.46977,0.46978,0.46979,0.4698 --jobs 4` |
| `stop_tt_worst` (commit e41d2b4) | `python3 study/drive.py stop stop_tt_worst --param phase=0.46975 --jobs 1` |
