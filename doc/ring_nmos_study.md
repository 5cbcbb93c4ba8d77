# Design study of the NMOS-weighted channel

`ring_nmos` is one whole channel of the monitor: an enable buffer, the NMOS source-follower header that sets the ring rail VR, a 51-stage ring with three stacked NMOS pull-downs and one PMOS pull-up per stage, a tap buffer on VR, a level shifter back to VDD and an output gate.
The stage table in `ring_monitor/sizing.py` is the single source of every size, and both the schematic generator and the layout generator read it.

| Part | Devices (W/L in um) | Note |
|---|---|---|
| Ring | 51 stages, NMOS 0.3/0.13 three in series, PMOS 0.3/0.13 | stage 0 is a NAND2 on the release `d` |
| Header | NMOS 14/4.5 in four fingers of 3.5 (63 um2, W/L 3.1) | gate `hg` from two inverters on VDD |
| Tap | node 49, low while the ring is held | two inverters on VR |
| Level shifter | NMOS 0.6/0.13, cross-coupled PMOS 0.15/0.5, reset NMOS on `db` | low while `d` is low |
| Release | four inverters of 0.15/4.0 with an NMOS load of 2.0/2.0 on each node, then `db` | `d` gates stage 0 and the output NAND |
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

Extraction adds about 20 % to the supply current and takes about 28 % off the frequency, so a header at W/L 8 would put two channels near 21 uA against the 20 uA row.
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

Two faults of the start-up were found in the schematic study and fixed.

The first was a rail that floated while the ring was held.
With the header off and nothing else on VR, the operating point at ss_27 and ss_m40 did not converge with ngspice's default sparse solver ("timestep too small"), and a floating rail in standby is poor practice in any case.
A small bleeder NMOS (0.15/1.0) from VR to VSS, gated by `db`, now holds VR at ground in standby and a little below its running level while the ring is held.
At release VR sits at 0.71 to 0.76 V against a running level of 0.81 to 0.87 V, so the ring starts slightly slow and settles within its first period, in place of the droop of design review D3.

The second was a release that came before the held chain had settled.
In standby VR is at ground and every ring node is low.
When EN rises, the header brings VR up in about 2 ns, and the hold pattern then has to travel from stage 0 through all 51 stages, which takes about 51 stage delays (10 ns at tt_27, 20 ns at ss_m40 and 40 ns at ss_m40 with a 1.08 V supply).
The first release chain, four inverters of 0.15/1.0, released the ring 2 to 4 ns after EN.
OUT then gave a short runt pulse, and the first period read 0.60 to 0.70 of the settled one at 11 of 19 corners and crossings (run `s51b_corners`).
In a 40-sample mismatch run at tt_27 (run `mc_all`), seed 35 locked into a higher mode with several wavefronts on the ring, running at 113 MHz and drawing 18.1 uA.
The same seed starts in the fundamental mode, at 49.2 MHz, once the release is late (runs `seed35_old` and `seed35_new`).

The release chain now uses 0.15/4.0 inverters with an NMOS load of 2.0/2.0 on each node.
On the schematic the release comes 61 to 93 ns after EN at tt_27, ss_m40 and ff_125 (run `c2x2_L4`), which is three times the chain's settling at ss_m40.
Extraction slows the chain further, because the wiring adds to the small nodes of the long-gate inverters.
STARTUP_PLACEHOLDER

The row `channel_early_periods` judges this in every sign-off run.
It is the largest deviation of the first three OUT periods after EN from the settled period, at most 0.2 (design review D3), and it is left out, so that its row fails, where the ring never settles.

## After extraction

EXTRACTED_PLACEHOLDER

## Simulation time

TIME_PLACEHOLDER
