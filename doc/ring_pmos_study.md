# Design study of the PMOS-weighted channel

`ring_pmos` is the monitor's second channel, with the ports of `ring_nmos` (VDD, VSS, EN, OUT).
Its ring has four stacked PMOS pull-ups and one wide NMOS pull-down per stage, so the rising edge sets the period and the frequency follows PMOS current.
Everything around the ring is the circuit of `ring_nmos`: the enable buffer, the NMOS source-follower header that sets the ring rail VR, the release chain, the run latch, the tap buffer on VR, the level shifter and the output gate.
The stage table in `ring_monitor/sizing.py` is the single source of every size, and the schematic generator, the layout generator and the benches read it.

| Part | Devices (W/L in um) | Note |
|---|---|---|
| Ring | 31 stages, PMOS 0.3/0.13 four in series, NMOS 1.5/0.13 | stage 0 is a NOR2 on `runb`, with its PMOS at the rail end of the stack |
| Header | NMOS 10/6.3 in four fingers of 2.5 (63 um2, W/L 1.6) | gate `hg` = `req` or not `fl` |
| Tap | node 28, low while the ring is held | two inverters on VR |
| Release | from `live`, four inverters of 0.15/4.0 with an NMOS load of 2.0/2.0 on each node, then two logic inverters giving `db` and `d` | as in `ring_nmos`, cleared while `live` is low |
| Run latch | two cross-coupled NAND gates (`run`, `runb`), set by `req` and `d`, cleared by `lsx` and `reqb`, forced closed while `d` or `feb` is low | opens with `d`, closes only while `lsx` is high |
| Idle timer | PMOS 0.15/10 charging `fe` against a PMOS capacitor of 2.0/8.0, then an inverter giving `feb` | as in `ring_nmos`, with its own load |
| Flush tracker | four PMOS of 0.3/0.13 in series from VR, charging `fq` against a PMOS capacitor of 2.0/12, then two inverters giving `fl` | the PMOS-weighted form of `ring_nmos`'s tracker, see Enabling again after a stop |
| Bleeder | NMOS 0.15/1.0 from VR to VSS, gate `fl` | on only once the held ring has cleared |
| Output | NAND2 of `ls` and `run`, inverter, logic sizes | drives OUT |

## Sizing

The sizes come from the sizing code, `python3 -m ring_monitor.candidates` (`make size`), which runs the kit's models on the plain subcircuit of each candidate table and combines every NMOS-weighted candidate with every PMOS-weighted one.
Each figure is read at a named point: tt_27, ss_27, ff_27, sf_27 and fs_27 at 1.2 V, sf_125 and ff_125, where the two rings come closest, and ss, -40 C and 1.08 V (`ss_m40_1v08`), the slow cold corner at the low supply.
Frequencies are estimated after extraction as the schematic figure times each channel's measured ratio of extracted to schematic frequency at tt_27, 32.50/45.30 for `ring_nmos` and 12.28/13.47 for `ring_pmos` (the sign-off run of commit 86541a7 over the 51-stage tables).
The code holds each pair to these targets:

- the two channels' supply current at tt_27, the schematic sum times the extraction's measured uplift, at most 16 uA (design review R8),
- the two rings' estimated frequencies at least 20 % apart at the five corners at 27 C and at sf_125 and ff_125, with the same ring faster at every point, so that ratio_np never crosses 1 (R9),
- the two channels' ratios r = f_nmos / f_pmos at fs_27 and sf_27 at least 20 % apart, with r higher at fs, on the schematic (D4), so that the specification's 10 % holds after extraction with room,
- the slower ring at least 18 MHz at tt_27 and 4 MHz at ss, -40 C and 1.08 V, estimated after extraction (D5),
- sigma/mean of each ring's frequency at most 0.75 % after extraction, from a mismatch draw on the schematic (seeds 1 to 20) times that ring's own ratio between its extracted and schematic draws (R3, R15), 0.64/0.44 for `ring_nmos` and 0.384/0.390 for `ring_pmos` (see Mismatch). Samples are drawn only for the first pair that meets the other targets.

Pairs that keep the signed-off `ring_nmos` table are ranked first, and then by their smallest margin.

### The first run

The run `size`, before the slower ring's speed was a target, judged the five corners at 27 C on the schematic alone and chose `ring_nmos` as it was (N1) with the PMOS-weighted candidate P6 (51 stages):

| Candidate | Table | tt_27 | ss_27 | ff_27 | sf_27 | fs_27 | Supply at tt_27 (uA) |
|---|---|---|---|---|---|---|---|
| N1 | 51 stages, stack 3, header 14/4.5 | 45.30 | 29.23 | 65.97 | 42.02 | 47.39 | 7.41 |
| N2 | 51 stages, stack 4, header 14/4.5 | 33.82 | 22.17 | 48.62 | 31.23 | 35.66 | 6.27 |
| N3 | 51 stages, stack 3, header 12/5.25 | 42.47 | 27.29 | 62.10 | 39.31 | 44.46 | 6.83 |
| P1 | 51 stages, stack 3, header 14/4.5, pull-down 0.9 | 26.77 | 16.34 | 41.11 | 28.07 | 25.39 | 6.51 |
| P2 | 51 stages, stack 3, header 14/4.5, pull-down 1.2 | 23.08 | 13.93 | 35.80 | 24.37 | 21.76 | 6.56 |
| P3 | 51 stages, stack 4, header 12/5.25, pull-down 1.2 | 16.47 | 9.99 | 25.43 | 17.40 | 15.53 | 4.95 |
| P4 | 51 stages, stack 4, header 12/5.25, pull-down 1.5 | 14.57 | 8.76 | 22.70 | 15.47 | 13.69 | 4.99 |
| P5 | 51 stages, stack 4, header 10/6.3, pull-down 1.2 | 15.24 | 9.21 | 23.58 | 16.12 | 14.35 | 4.50 |
| P6 | 51 stages, stack 4, header 10/6.3, pull-down 1.5 | 13.47 | 8.06 | 21.02 | 14.31 | 12.63 | 4.52 |
| P7 | 41 stages, stack 4, header 10/6.3, pull-down 1.2 | 18.92 | 11.42 | 29.27 | 20.01 | 17.80 | 4.62 |

Frequencies are in MHz, on the schematic.
A stack of three, as in the first mirror of `ring_nmos`, either missed the skew target (P1 with N1, 19.8 %) or the current target (P1 and P2 with N1 and N3, 16.4 to 17.1 uA).
With four stacked pull-ups every pair met all four targets of that run, and N1 with P6 had the largest smallest margin: 14.62 uA, the rings 65.9 % apart at sf_27, a skew separation of 21.7 % (r_fs 3.751 against r_sf 2.936) and an estimated 0.692 % and 0.567 % sigma/mean after extraction (0.475 % and 0.390 % on the schematic, with the ratio of `ring_nmos` applied to both rings before each ring had its own).
The header of P6 is 10/6.3 um, W/L 1.6, well below the W/L near 8 that design review R3 suggests for the rail's mismatch share.
It lowers VR by about 20 mV against 14/4.5, which slows the ring and saves current, and the mismatch draw includes the header's own mismatch.

That choice ran 12.28 MHz at tt_27 and 2.53 MHz at ss, -40 C and 1.08 V after extraction, where both of its benches ran out of window, and every monitor run would last as long as this ring needs (design review D5).

### Fewer stages

The run `faster` adds P6 with 37 to 25 stages (P8 to P14), the tap kept three stages before the end.
The ring's current hardly depends on its stage count, while its period is proportional to it:

| Candidate | Stages | tt_27 | ss_27 | ff_27 | sf_27 | fs_27 | sf_125 | ff_125 | ss_m40_1v08 | Supply at tt_27 (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| N1 | 51 | 32.50 | 20.97 | 47.33 | 30.15 | 34.00 | 36.82 | 52.23 | 8.03 | 7.41 |
| P6 | 51 | 12.28 | 7.35 | 19.16 | 13.05 | 11.52 | 16.73 | 23.18 | 2.64 | 4.53 |
| P8 | 37 | 16.86 | 10.09 | 26.33 | 17.92 | 15.81 | 23.00 | 31.90 | 3.62 | 4.69 |
| P9 | 35 | 17.81 | 10.65 | 27.81 | 18.93 | 16.69 | 24.30 | 33.70 | 3.82 | 4.74 |
| P10 | 33 | 18.87 | 11.29 | 29.47 | 20.06 | 17.69 | 25.75 | 35.72 | 4.05 | 4.77 |
| P11 | 31 | 20.07 | 12.00 | 31.33 | 21.33 | 18.80 | 27.38 | 38.00 | 4.30 | 4.81 |
| P12 | 29 | 21.42 | 12.81 | 33.45 | 22.77 | 20.07 | 29.24 | 40.58 | 4.59 | 4.87 |
| P13 | 27 | 22.97 | 13.73 | 35.88 | 24.42 | 21.52 | 31.36 | 43.54 | 4.92 | 4.93 |
| P14 | 25 | 24.76 | 14.80 | 38.68 | 26.33 | 23.20 | 33.82 | 46.95 | 5.30 | 5.00 |

Frequencies are in MHz, estimated after extraction, and the supply current is the schematic's.
With N1 the stage count is bounded on both sides.
37 and 35 stages miss the slower ring's speed at both points, and 27 and 25 stages miss the separation (14.8 % and 8.2 % at sf_125).
Of the three that meet every target, P10 (33 stages) is 30.1 % apart but only 1.1 % over 4 MHz at the crossing, and P12 (29 stages) is 20.6 % apart at sf_125.
N1 with P11 (31 stages, tap 28) has the largest smallest margin: 15.35 uA, the rings 25.6 % apart at sf_125, 20.07 and 4.30 MHz for the slower ring, a skew separation of 21.8 % (r_fs 1.8082 against r_sf 1.4136) and 0.692 % and 0.464 % sigma/mean after extraction (0.475 % and 0.471 % on the schematic).
Every other size of P6 is kept, and so are the forced-close fields.
On the schematic P11 runs 22.01 MHz at tt_27 with 4.81 uA, 23.40 MHz at sf_27 and 20.63 MHz at fs_27 (sf/fs 1.134, against 1.133 with 51 stages), 13.16 MHz at ss_27, 34.37 MHz at ff_27 and 4.72 MHz at ss, -40 C and 1.08 V.
The run takes 27 minutes on three cores.

## The forced close

The run latch of both channels is closed by `lsx`, the shifter's inverted output, so that the last OUT pulse is whole or absent (design review R10, and the design study of the NMOS-weighted channel, Stopping the ring).
Two more inputs of the NAND that gives `runb` force it closed without `lsx`: a low `d` and a low `feb`.
The release chain starts from `live`, as in `ring_nmos` (Enabling again after a stop, below), so `d` stays high while `run` is open and falls a few gate delays after the close. A low `d` holds the latch closed in standby and until a release.
`feb` comes from the idle timer: once EN is low, a 0.15/10 PMOS (`wait_p`) charges `fe` against a PMOS capacitor of 2.0/8.0 (`wait_c`, whose gate is on `fe`, so that it is off in standby and does not leak), and `feb` then falls. It gives standby one operating point even with a ring that has stopped.
It must not close the latch before `lsx` does, and the latch waits for `lsx` at most one OUT high time, which is longest at ss, -40 C and 1.08 V: 99.1 ns on the schematic (run `stop_pmos_31`) and 103.9 ns after extraction (run `restart_pmos_ss_m40_108`).
EN must stay low for 171.5 to 287.1 ns before `feb` falls at the nine points of run `flush_pmos` (Enabling again after a stop, below), 238.3 ns at that crossing.
The capacitor is 2.0 um wide, as wide as the other devices of the logic row, so that it does not make the row taller; the channel's outline is then within the 4,000 um2 that `tests/test_layout.py` allows a channel (After extraction).

## Start-up

The release comes 60 ns after EN at ss_m40 on the schematic, which is shorter than the held chain's settling there (half a period, 82 ns, with 51 stages).
The first periods are settled all the same, with an early-period figure of 0.0003 at ss_m40 and 0.0006 at ss_m40 with 1.08 V, before the forced close was added (run `pmos_start_chain4`).
A release chain with three times the load (run `pmos_start_load6`) gave no better figures and started 75 to 100 ns later, so the chain of `ring_nmos` was kept.
After extraction the 31-stage channel starts 136 to 194 ns after EN at the five start-up corners, with early-period figures of at most 0.0012 (sign-off run `p11`, below), and 353 ns after EN at ss, -40 C and 1.08 V (run `crossing_p31`).

## After extraction

The sign-off run `p11` of commit 95e3eea (`signoff run signoff/ring_monitor.toml` pinned to two cores) read these figures on the RC-extracted 31-stage channel at 1.2 V.
ss_27 and ff_27 come from run `pmos_27_p31`, and ss, -40 C and 1.08 V from the crossing run `crossing_p31`, which are outside CI.

| Corner | Frequency (MHz) | Supply (uA) | Header (uA) | VR (V) | Start-up (ns) | Early periods |
|---|---|---|---|---|---|---|
| tt_27 | 19.715 | 6.567 | 4.269 | 0.795 | 152.5 | 0.0004 |
| ss_27 | 11.474 | 3.868 | 2.446 | 0.796 | 194.2 | 0.0003 |
| ff_27 | 31.603 | 10.605 | 6.982 | 0.792 | | |
| sf_27 | 20.964 | 7.062 | 4.463 | 0.775 | | |
| fs_27 | 18.482 | 6.153 | 4.073 | 0.815 | | |
| ss_m40 | 8.590 | 3.195 | 1.805 | 0.785 | 191.9 | 0.0007 |
| ff_125 | 38.788 | 13.538 | 8.906 | 0.783 | 162.2 | 0.0012 |
| fs_m40 | | | | | 136.5 | 0.0003 |
| ss, -40 C, 1.08 V | 4.039 | 2.815 | 0.764 | 0.706 | 353.2 | |

The standby current is 7.4 nA at tt_27 and 262 nA at ff_125, and the stop rows read a narrowest last pulse of 1.009 of the high time with no edge after the close.
The two channels' frequency ratio f_nmos / f_pmos after extraction, with `ring_nmos` from the same run:

| Corner | ring_nmos (MHz) | ring_pmos (MHz) | Ratio |
|---|---|---|---|
| tt_27 | 32.501 | 19.715 | 1.649 |
| ss_27 | 20.121 | 11.474 | 1.754 |
| ff_27 | 49.172 | 31.603 | 1.556 |
| sf_27 | 29.747 | 20.964 | 1.419 |
| fs_27 | 34.380 | 18.482 | 1.860 |

The rings are at least 41 % apart at every corner at 27 C, and the ratio is higher at fs than at sf, so the own goal `channel_skew` reads 0.2372 against its 0.10 (0.2365 with 51 stages).
The two channels draw 9.37 and 6.57 uA at tt_27, 15.94 uA together, against the monitor's 20 uA row and the 16 uA target of design review R8.
`ring_pmos` draws 0.96 uA more than with 51 stages, although its header current rose by only 0.09 uA, because the shifter, tap buffer and output gate switch 60 % more often.
The sizing code scaled the schematic sum by the uplift of the two 51-stage channels (14.98 against 11.93 uA) and estimated 15.35 uA.
The 31-stage channel's own uplift is larger (6.57 against 4.81 uA on the schematic, 1.36 against 1.24), so the estimate read 0.59 uA low, and the next change to either channel has 0.06 uA left under the target.

Each `ring_pmos` bench was timed once with `signoff sim` on one core of a loaded machine: the oscillation bench took 345 s of user time over its five corners (run `time_pmos_oscillation`) and the start-up bench 189 s (run `time_pmos_startup2`), so neither window was changed.

At the crossing of ss, -40 C and 1.08 V both benches of both channels judge: `ring_pmos` runs 4.039 MHz and starts at 353.2 ns, and `ring_nmos` runs 7.440 MHz and starts at 224.2 ns.

The sizing code estimated each figure after extraction as the schematic figure times the channel's ratio at tt_27 from the 51-stage table (0.9116 for `ring_pmos`, 0.7175 for `ring_nmos`).
Against these runs the estimate for `ring_pmos` reads high by 1.7 to 1.8 % at tt_27, sf_27 and fs_27, by 4.6 % at ss_27 and by 6.5 % at ss, -40 C and 1.08 V (4.30 against 4.04 MHz), and low by 0.9 % at ff_27.
For `ring_nmos` it reads 4.2 % high at ss_27, 3.7 % low at ff_27 and 7.9 % high at the crossing (8.03 against 7.44 MHz).
The extracted share is larger at the slow corners, so the 4 MHz target is met with 1.0 % to spare rather than the 7.5 % of the estimate, and P10 (4.05 MHz estimated) would by the same share have read about 3.80 MHz.
At tt_27 the 31-stage ring keeps 0.896 of its schematic frequency against 0.912 with 51 stages.

The layout of the 31-stage channel with its flush tracker and idle timer is 233.77 by 16.77 um, 3,920.3 um2 (`signoff run signoff/ring_monitor.toml --only drc,lvs,pex`).
Its ring row is 82.5 um long, and the channel's length is set by the logic row below the ring: the release chain, the run latch, the idle timer, the flush tracker, the shifter and the output gate, with the header beside them.
The logic row's clusters run left to right from the tap buffer, under the ring's tap exit, through the shifter and the output gate to the flush tracker, the latch, the release chain and the enable logic, so that the tap node and the shifter's inputs stay short.
Every long device of the row is at most 2 um wide, so the row is no taller than the release chain's loads make it.

The flush tracker, the idle timer and the cleared release move no device of the ring. On the present table the channel alone reads, at tt_27 after extraction (run `pmos_benches_tt_27`), 19.773 MHz, 6.405 uA, 4.239 uA through the header, VR 0.795 V, 7.64 nA in standby, a start-up of 150.0 ns and an early-period figure of 0.0004, and the sign-off's stop bench a narrowest last pulse of 1.0145 of the high time with no edge after the close (run `stop_pmos_tt_27`).

## Operating point at the cold corners

The extracted netlist's node order changes from one extraction to the next: the names that Magic gives the terminal nodes of a net (such as `VDD__label0xt33`) differ between two extractions of the same GDS.
In standby the inner nodes of the PMOS stacks have no voltage across their devices, and at the cold corners the solver can then meet a singular matrix that gmin and source stepping do not resolve.
A timing run of the start-up bench failed this way at fs_m40, while `p11` had passed there.
We reproduced it by shuffling the element lines of one extraction (`study/op_orders.py`, which runs only the operating point of a bench deck).
With the 1 Tohm shunt that the benches had, the start-up deck at fs_m40 failed in 16 of 60 orders of that extraction and in 6 of 20 orders of the `p11` extraction.
With 100 Gohm it failed in none of 60 at fs_m40, and in none of 20 at each of tt_27, ss_27, ss_m40, ff_125 and ss, -40 C and 1.08 V of the start-up deck and at the five corners of the oscillation deck.
Both `ring_pmos` benches now use 100 Gohm, which adds at most 12 pA at a node.
At tt_27 the oscillation bench reads 19.712 MHz and 6.569 uA with it (the nominal run of `mismatch_p31`) against 19.715 MHz and 6.567 uA with 1 Tohm in `p11`, and at ss, -40 C and 1.08 V 4.039 against 4.044 MHz (`crossing_p31` remade at commit 2042e40 against its first run at 95e3eea).
The `ring_nmos` start-up deck, which has no shunt, converged in 20 of 20 orders at ss_m40 and sf_m40.

## Stopping

The stop was studied for both channels together, in the design study of the NMOS-weighted channel, Stopping the ring.
The sixteen phases of the 31-stage ring at the 15 specification corners and the four crossings gave a whole last pulse or none at all on the table before the flush tracker, whose forced close waited for a late timer on `d` (run `stop_pmos_31`): the narrowest last pulse at each point was 0.9992 (ff, 125 C, 1.32 V) to 1.0009 (sf, -40 C, 1.08 V) of the settled high time, no OUT edge followed the close, and the latch closed at most 99.9 ns after EN fell (ss, -40 C, 1.08 V), just after the 99.1 ns high time there.
The present table closes the latch on `lsx` as before, and its forced close comes from the idle timer, well after the longest high time (The forced close).
On this table the sign-off's stop rows read a narrowest last pulse of 1.0145 of the high time at tt_27 with no edge after the close (run `stop_pmos_tt_27`), and the sixteen-phase sweep has not been run again.

## Enabling again after a stop

EN_P may rise again at any time after it has fallen, and a counter that reads OUT from the enable must then see whole pulses and settled periods from the first one (design review R10 and D3).
`ring_pmos` brings every start after a stop to the held state of a start from standby with the four fields of its stage table that `ring_nmos` has (`clear_release`, `idle_delay`, `idle_load` and `flush_load`) and the same logic around them (design study of the NMOS-weighted channel, Enabling again after a stop).
After a stop the header stays on and the bleeder off until the flush tracker's `fl` rises, so the held ring carries out every edge that the stop left at the unloaded rail.
The release chain starts from `live`, which is low while `run` is closed until EN is high and `fl` has risen, and the chain is cleared while `live` is low. So an EN that returns however soon waits for `fl` and then for a whole release, with the hold pattern formed, as from standby.

Only the tracker differs from that of `ring_nmos`, because the slow edge of this ring is the rise through four stacked PMOS:

- `flush_n` holds `fq` at ground while `run` is high. Once `run` has closed, a replica of one ring pull-up (four PMOS of the ring's 0.3/0.13 in series from VR, gates on `fl`) charges `fq` through `flush_g`, a PMOS on `run`, against `flush_c`, a PMOS capacitor of 2.0/12 whose gate is on `fq`. Two inverters give `flb` and `fl`.
- Once `fl` is high the replica is off, and `flush_snap`, a PMOS on `flb`, pulls `fq` to VDD through `flush_g`. This gives a clean edge and defines `fq` in standby, where VR is at ground. When `run` opens, `flush_g` turns off as `flush_n` pulls `fq` down, so the snap never fights the hold.
- The replica's well is on VDD, not on VR as the ring's is. The snap holds the replica's far end at VDD, which would forward-bias a drain in a well on VR and feed the bleeder from VDD in standby. The body effect makes the replica slower than a ring pull-up.

The flush deck of the design study of the NMOS-weighted channel (`study/flush.sp`, bench `flush` of `study/drive.py`) runs on `ring_pmos` with `--channel ring_pmos`, which probes the last ring node, n30, whose last crossing after the stop is a fall.
On the schematic (run `flush_pmos`):

| Corner | Supply (V) | Period (ns) | VR while it clears (V) | Flush (ns) | `fl` (ns) | Ratio | EN low before `feb` falls (ns) |
|---|---|---|---|---|---|---|---|
| tt_27 | 1.20 | 45.44 | 0.830 | 24.4 | 89.0 | 3.65 | 218.3 |
| ss_m40 | 1.20 | 100.68 | 0.810 | 53.8 | 218.6 | 4.06 | 193.0 |
| ff_125 | 1.20 | 23.99 | 0.836 | 12.7 | 46.6 | 3.66 | 252.2 |
| sf_m40 | 1.20 | 51.27 | 0.796 | 27.4 | 110.0 | 4.02 | 171.5 |
| fs_27 | 1.20 | 48.49 | 0.851 | 26.0 | 91.4 | 3.51 | 219.6 |
| ss_m40 | 1.08 | 212.18 | 0.728 | 113.8 | 487.7 | 4.29 | 238.3 |
| sf_m40 | 1.08 | 86.62 | 0.712 | 46.2 | 190.2 | 4.11 | 201.6 |
| ff_125 | 1.08 | 30.86 | 0.757 | 16.4 | 58.8 | 3.58 | 287.1 |
| ff_125 | 1.32 | 19.34 | 0.916 | 10.2 | 38.0 | 3.73 | 225.6 |

The tracker waits 3.51 to 4.29 times the flush at the nine points of this run, 4.02 to 4.29 at -40 C and 3.51 to 3.73 at the other points. The other ten corners of the specification were not run with this deck.

The sign-off judges a restart with `benches/pmos_restart.sp`, which includes the restart bench of `ring_nmos` (`benches/restart_common.sp`, design study of the NMOS-weighted channel, Restart bench).
Each of its six cycles starts from standby, lets EN fall 0.5, 0.6 or 0.75 of a period after the third OUT rise, all in the low time, where the latch closes at once with an edge in the ring, and keeps EN low for 0.1, 0.2, 0.3, 0.7, 0.55 and 0.75 of the start-up time (0.5 and 0.1, 0.6 and 0.2, 0.75 and 0.3, then 0.5 and 0.7, 0.6 and 0.55, 0.75 and 0.75).
At tt_27 the first three come back before `fl` has risen, and the last three inside the release delay of a start from standby, where EN came back before `d` had answered the stop in the table before the tracker.
The rows `pmos_restart_pulse` (at least 0.8) and `pmos_restart_periods` (at most 0.2) judge tt_27 in the sign-off, and `pmos_restart_freq` prints the worst deviation of the frequency over the first four periods from that of the start from standby.
`pmos_restart_cold` runs the same deck at ss, -40 C and 1.08 V in `signoff/study.toml`, with rows of its own, `pmos_restart_cold_pulse` and `pmos_restart_cold_periods`.
`tests/test_restart.py` runs the deck on a written OUT wave with its own schedule, worked out by hand.

| Netlist | Corner | Supply (V) | Start-up (ns) | Reference (MHz) | First OUT rise after EN (ns) | `restart_pulse` | `restart_periods` | `restart_freq` | Run |
|---|---|---|---|---|---|---|---|---|---|
| extracted | tt_27 | 1.20 | 149.8 | 19.776 | 149.6 to 240.5 | 0.9998 | 0.00051 | 0.00002 | `restart_pmos_tt_27` |
| extracted | ss_m40 | 1.08 | 351.9 | 4.052 | 537.2 to 817.5 | 1.0000 | 0.00026 | 0.00025 | `restart_pmos_ss_m40_108` |
| schematic | tt_m40 | 1.20 | 86.8 | 18.210 | 128.9 to 186.2 | 0.9990 | 0.00081 | 0.00006 | `restart_pmos_sch` |
| schematic | tt_27 | 1.20 | 98.2 | 22.027 | 109.2 to 170.6 | 0.9995 | 0.00091 | 0.00008 | `restart_pmos_sch` |
| schematic | tt_125 | 1.20 | 121.7 | 28.597 | 121.8 to 168.1 | 1.0003 | 0.00091 | 0.00025 | `restart_pmos_sch` |
| schematic | ss_m40 | 1.20 | 134.0 | 9.942 | 221.9 to 316.2 | 0.9992 | 0.00025 | 0.00017 | `restart_pmos_sch` |
| schematic | ss_27 | 1.20 | 124.1 | 13.166 | 172.0 to 255.3 | 0.9996 | 0.00049 | 0.00005 | `restart_pmos_sch` |
| schematic | ss_125 | 1.20 | 142.5 | 18.840 | 142.6 to 217.1 | 0.9992 | 0.00066 | 0.00005 | `restart_pmos_sch` |
| schematic, 10 Gohm shunt | ff_m40 | 1.20 | 70.0 | 30.105 | 82.0 to 125.2 | 0.9974 | 0.00076 | 0.00022 | `restart_pmos_ff_m40_10g` |
| schematic | ff_27 | 1.20 | 83.0 | 34.436 | 83.0 to 125.8 | 0.9990 | 0.00075 | 0.00023 | `restart_pmos_sch` |
| schematic | ff_125 | 1.20 | 107.7 | 41.708 | 107.7 to 138.3 | 0.9978 | 0.00179 | 0.00017 | `restart_pmos_sch` |
| schematic | sf_m40 | 1.20 | 84.2 | 19.525 | 125.7 to 180.4 | 0.9998 | 0.00069 | 0.00019 | `restart_pmos_sch` |
| schematic | sf_27 | 1.20 | 95.6 | 23.415 | 107.4 to 166.5 | 0.9999 | 0.00067 | 0.00008 | `restart_pmos_sch` |
| schematic | sf_125 | 1.20 | 118.6 | 30.047 | 118.6 to 165.4 | 0.9994 | 0.00083 | 0.00007 | `restart_pmos_sch` |
| schematic | fs_m40 | 1.20 | 90.5 | 16.916 | 132.4 to 193.1 | 0.9994 | 0.00029 | 0.00006 | `restart_pmos_sch` |
| schematic | fs_27 | 1.20 | 101.6 | 20.646 | 111.6 to 175.9 | 0.9988 | 0.00096 | 0.00014 | `restart_pmos_sch` |
| schematic | fs_125 | 1.20 | 125.7 | 27.130 | 125.7 to 171.9 | 0.9997 | 0.00142 | 0.00023 | `restart_pmos_sch` |
| schematic | ss_m40 | 1.08 | 243.6 | 4.710 | 459.7 to 644.1 | 0.9997 | 0.00037 | 0.00033 | `restart_pmos_sch_108` |
| schematic | ff_125 | 1.08 | 121.5 | 32.406 | 121.5 to 161.4 | 0.9978 | 0.00083 | 0.00011 | `restart_pmos_sch_108` |
| schematic | sf_m40 | 1.08 | 117.4 | 11.555 | 203.6 to 284.1 | 0.9998 | 0.00045 | 0.00009 | `restart_pmos_sch_108` |
| schematic | ff_125 | 1.32 | 97.4 | 51.872 | 97.4 to 121.6 | 0.9968 | 0.00167 | 0.00037 | `restart_pmos_sch_132` |

Every cycle at every point gives whole pulses and settled periods from the first OUT rise, and runs within 0.037 % of the frequency of the start from standby.
A cycle whose EN returns while the held ring still clears starts up to about one flush wait later than a start from standby: at ss, -40 C and 1.08 V after extraction the first rise comes 537 to 818 ns after EN against 352 ns from standby.
At ff_m40 the schematic deck's operating point failed on a singular matrix at an internal node of a ring PMOS, which gmin and source stepping did not resolve, as in Operating point at the cold corners; the same deck with a shunt of 10 Gohm in place of 100 Gohm converges, and its row is the one above (run `restart_pmos_ff_m40_10g`).

The re-enable bench of ring_nmos runs on ring_pmos as `pmos_reenable`, a study bench of `signoff/study.toml` (nine cycles in one run, EN falling 0.75 of a period after a rise and then 4.5 periods after each restart, design study of the NMOS-weighted channel, Re-enable bench).
It was run on the table before the flush tracker, where it failed at every corner run, and has not been run on this table.

## Mismatch

A 24-sample mismatch draw of the extracted 31-stage channel at tt_27 with signoff's fixed seeds (run `mismatch_p31`) read a mean of 19.643 MHz and a sigma of 0.0667 MHz, so sigma/mean is 0.340 %, against the 0.75 % design target of design review R3 and the specification's 1 %.
The sizing run's 20 samples on the schematic read 0.471 %, or 0.464 % with the ring's own ratio.
With 51 stages the same draw read 0.384 % (12.246 MHz, sigma 0.0470 MHz, tables and benches of commit c431f37).
Against the 51-stage draw the spread fell, where the square root of the stage count would have raised it to about 0.49 %, while on the schematic it rose from 0.390 to 0.471 % as expected.
With 24 and 20 samples each sigma is uncertain by about 15 %, so we keep the schematic figure times the ring's own ratio, 0.464 %, as the design figure, and the extracted draw as the evidence against 0.75 %.

## Budget of the monitor

The monitor will run both extracted channels in one top-cell deck, so before its benches are written we timed such a deck and projected the whole sign-off run against 5,400 core-seconds, 45 minutes on two cores (design review R4 and R12).

`study/monitor_budget.sp` holds both RC-extracted channels of `p11` on a common VDD and VSS, each with its own EN and 10 fF on its OUT, both EN rising at 1 ns.
It saves the two outputs, VDD, both rails and the supply current, with KLU and the 50 ps step cap of the oscillation benches, and it stops at EN plus the first settled edge of `ring_pmos` plus three of its periods.
It prints each ring's frequency over its last three periods, their largest deviation from their mean, and the simulated time.
Each figure below is the median user time of three runs on one core, taken in turn with the `pmos_oscillation` deck of `p11`, while other simulations ran on the other cores (runs `mon_tt_27`, `mon_ss_m40`, `bench_tt_27`, `bench_ss_m40`).

| Run | Simulated (ns) | User CPU (s) | Core-s per ns | ring_nmos (MHz) | ring_pmos (MHz) |
|---|---|---|---|---|---|
| monitor deck, tt_27 | 310 | 90.0 | 0.290 | 32.501 | 19.713 |
| `ring_pmos` bench, tt_27 | 700 | 70.0 | 0.100 | | 19.715 |
| monitor deck, ss_m40 | 550 | 145.2 | 0.264 | 15.394 | 8.589 |
| `ring_pmos` bench, ss_m40 | 1000 | 94.9 | 0.095 | | 8.590 |

Both rings read within 0.02 % of their own benches, and their last three periods agree within 0.05 %, so the window holds settled periods.
Per simulated ns the two-channel deck costs about 1.15 times the two channel benches together.
The bench runs took 8 % longer here than as jobs of `p11`.

The projection takes the cost of a run as proportional to its simulated time, with the window of each of the 15 corners set by `ring_pmos`, which starts later and runs slower than `ring_nmos` wherever both were measured.
Periods and first settled edges come from `p11` where it has them, and otherwise from the schematic start-up run `sch_pmos_startup` scaled by the extracted-to-schematic ratio at the same temperature.
Every -40 C corner and ss_27 are charged at the rate of the monitor run `mon_ss_m40`, 0.264 core-s per ns, and the other nine corners at that of `mon_tt_27`, 0.290.
At the tt_27 rate everywhere the total below would be 7,220 instead of 7,107.
A start-up run costs 0.58 times an oscillation run per ns, the ratio of the channel benches in `p11`.
The arithmetic is `study/budget_projection.py`, which refuses a schematic run with a failed, repeated, missing or unreadable corner.
`sch_pmos_startup` remade at commit 5c3a4c9 gives the same figures throughout.

| Item | Runs | Core-s |
|---|---|---|
| Oscillation, 15 corners | 15 | 1,350 |
| Mismatch, 40 samples at tt_27 | 40 | 3,550 |
| Start-up, 15 corners | 15 | 1,245 |
| Skew and swapped-output faults, oscillation at sf_27 and fs_27 | 4 | 357 |
| Feedback fault, one start-up run at tt_27 to a 1,750 ns window | 1 | 296 |
| Stop benches on the channels (from `p11`) | 2 | 170 |
| Layout faults and their rebuilds | 6 | 71 |
| DRC, LVS and PEX, twice the channels' | | 67 |
| Standby | 1 | 2 |
| Total | | 7,107 |

This total already counts oscillation windows from the first settled edge and stops start-up decks at seven edges of each ring, and it is 1,707 core-seconds (32 %) over.
It leaves out the early-period rows, which would add 1,245 if they ran the start-up deck a second time as the channel benches do today, and the channel benches themselves, 1,545 in `p11`, which must leave CI once the monitor's rows judge their figures.

The levers of design review R12, applied one after another:

| Window rules | Core-s | Saved | Against 5,400 |
|---|---|---|---|
| Today's: counting from 250 ns, start-up to nine edges | 9,151 | | +3,751 |
| Windows from the first settled edge | 7,364 | 1,787 | +1,964 |
| Start-up decks stop at seven edges of each ring | 7,107 | 257 | +1,707 |
| Release 40 ns shorter at every corner | 6,331 | 776 | +931 |
| Frequency over two settled periods instead of three | 5,458 | 872 | +58 |
| Frequency over one settled period | 4,586 | 872 | -814 |

The three levers that the issue names leave the run 931 core-seconds (17 %) over, 468 at the machine speed of `p11`.
The 40 ns release cut saves 776 core-seconds, 194 per 10 ns (185 for the first 10 ns), and the release alone would need an 89 ns cut, more than the whole schematic release at the corners where it is shortest (50 ns).
The 40 mismatch samples are about half of every total, so the lever that closes the budget is the number of periods in each window.
Two periods would leave the run 58 core-seconds over on this loaded machine and about 340 under at the speed of `p11`, and one period about 810 under.
The next issue must show that each figure keeps its stated error with fewer periods before it takes this lever, most of all the mismatch figure, whose sigma is 0.34 % of the frequency.

## Runs

Every run below was made from the repository root, pinned with `taskset`, and is remade by its command.
The channel benches left the sign-off configuration after commit 3062c39 and live in `signoff/study.toml`, which the commands name. Up to that commit they were in `signoff/ring_monitor.toml`.
The runs above `faster` in the table are of the 51-stage table, and `stop_pmos_16` among them was remade at commit c0527d9 with the mended stop deck (design study of the NMOS-weighted channel, Stopping the ring).
The runs from `restart_pmos_tt_27` on are of the present table. Every run above them is of an earlier table, with the late timer in place of the flush tracker and the idle timer, and is remade at commit 273e9b8 or at the commit named for it.
The run `size` was made before the sizing code judged the slower ring's speed and the points away from 27 C, so its command now remakes the run with today's targets.
`faster`, `p11`, `pmos_27_p31`, `p31_noclose_cold`, `stop_pmos_31`, the budget runs and the timing runs were made at commit 95e3eea, whose benches had the 1 Tohm shunt, and `crossing_p31` and `mismatch_p31` at commit 2042e40 with 100 Gohm.
A run folder is `build/study/TAG`, `build/study/budget/TAG` for the budget runs, or `build/sizing/TAG` for the sizing runs, none of which are kept in the repository.
An extraction's node order differs from run to run, so the operating-point counts of `op_orders` are remade in kind rather than exactly.

| Run | Command |
|---|---|
| `size` | `make size SIZING=--force` (the same as `python3 -m ring_monitor.candidates --jobs 3 --force`) |
| `pmos_start_chain4` | `python3 study/drive.py startup pmos_start_chain4 --channel ring_pmos --set close_delay=None --set close_load=None --corner ss,-40,1.2 --corner ss,-40,1.08 --param tstop=3000n --jobs 2` |
| `pmos_start_load6` | `python3 study/drive.py startup pmos_start_load6 --channel ring_pmos --set close_delay=None --set close_load=None --set 'delay_load=Size(2.0,6.0)' --corner ss,-40,1.2 --corner ss,-40,1.08 --param tstop=3000n --jobs 2` |
| `stop_pmos_16` | `python3 study/drive.py stop stop_pmos_16 --channel ring_pmos --corners --crossings --param tsettle=3u --jobs 4` |
| `faster` | `python3 -m ring_monitor.candidates faster --jobs 3` |
| `p11` | `signoff run signoff/ring_monitor.toml` with `taskset -c 0,1` (19 min 12 s) |
| `pmos_27_p31` | `signoff sim signoff/study.toml pmos_oscillation --corner ss_27,ff_27 -j 1 --out build/study/pmos_27_p31` |
| `crossing_p31` | `signoff sim signoff/study.toml pmos_oscillation pmos_startup channel_oscillation channel_startup --corner ss_m40 --at vdd=1.08 -j 1 --out build/study/crossing_p31` |
| `mismatch_p31` | `signoff sim signoff/study.toml pmos_oscillation --corner tt_27 --samples 24 -j 2 --out build/study/mismatch_p31` |
| `time_pmos_oscillation`, `time_pmos_startup` | `signoff sim signoff/study.toml BENCH -j 1 --out build/study/time_BENCH` on one core |
| `time_pmos_startup2` | `signoff sim signoff/study.toml pmos_startup -j 1 --out build/study/time_pmos_startup2` on one core, at commit ce9e2df |
| `stop_pmos_31` | `python3 study/drive.py stop stop_pmos_31 --channel ring_pmos --corners --crossings --param tsettle=3u --jobs 3` |
| `op_orders` | `python3 study/op_orders.py FOLDER/run.sp build/study/op_orders/TAG --spiceinit build/study/time_pmos_startup/spice --orders 60 --rshunt 1e11`, where FOLDER is a corner folder of a `signoff sim` run of the bench (its `spec/BENCH/CORNER`), and `--rshunt 1e12` for the old shunt |
| budget: `p11` copies | `mkdir -p build/study/budget/netlists && cp build/signoff/ring_monitor/netlists/ring_*.spice build/signoff/ring_monitor/report.json build/study/budget/netlists/ && cp -rp build/signoff/ring_monitor/spec build/signoff/ring_monitor/faults build/study/budget/signoff_p11/` right after `p11` |
| budget: init file | `{ cat $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit; echo 'set num_threads=1'; echo 'set norefvalue'; } > build/study/budget/.spiceinit` |
| `mon_tt_27` | `mkdir -p build/study/budget/mon_tt_27 && cd build/study/budget/mon_tt_27 && printf '.lib %s mos_tt\n.temp 27\n.param vdd=1.2 tstop=310n\n' $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib > corner.spice && PDK=ihp-sg13g2 NETLISTS=../netlists SPICE_USERINIT_DIR=.. taskset -c 7 /usr/bin/time -f '%U s user' ngspice -b ../../../../study/monitor_budget.sp > run.log` |
| `mon_ss_m40` | as `mon_tt_27` with `mos_ss`, `.temp -40` and `tstop=550n` |
| `bench_tt_27` | `cd build/study/budget && mkdir -p bench_tt_27 && cp signoff_p11/spec/pmos_oscillation/tt_27/{header,cells}.spice bench_tt_27/ && sed 's#^\.include .*/#.include #' signoff_p11/spec/pmos_oscillation/tt_27/oscillation.sp > bench_tt_27/oscillation.sp && cd bench_tt_27 && PDK=ihp-sg13g2 SPICE_USERINIT_DIR=.. taskset -c 7 /usr/bin/time -f '%U s user' ngspice -b oscillation.sp > run.log` |
| `bench_ss_m40` | as `bench_tt_27` with `ss_m40` |
| `sch_pmos_startup` | `python3 study/drive.py startup sch_pmos_startup --channel ring_pmos --corners --param tstop=1200n --jobs 1 --runs build/study/budget` |
| projection | `python3 study/budget_projection.py`, after `sch_pmos_startup` (`--runs FOLDER` reads `FOLDER/sch_pmos_startup` instead of `build/study/budget/sch_pmos_startup`) |
| `restart_pmos_tt_27` | `make netlist layout`, then `signoff sim signoff/ring_monitor.toml pmos_restart --corner tt_27 --out build/study/restart_pmos_tt_27` |
| `restart_pmos_ss_m40_108` | `signoff sim signoff/study.toml pmos_restart_cold --corner ss_m40 --at vdd=1.08 --out build/study/restart_pmos_ss_m40_108` |
| `restart_pmos_sch` | `signoff sim signoff/ring_monitor.toml pmos_restart --schematic --corner tt_m40,tt_27,tt_125,ss_m40,ss_27,ss_125,ff_m40,ff_27,ff_125,sf_m40,sf_27,sf_125,fs_m40,fs_27,fs_125 -j 4 --out build/study/restart_pmos_sch` |
| `restart_pmos_sch_108` | `signoff sim signoff/study.toml pmos_restart_cold --schematic --corner ss_m40,sf_m40,ff_125 --at vdd=1.08 -j 3 --out build/study/restart_pmos_sch_108` |
| `restart_pmos_sch_132` | `signoff sim signoff/study.toml pmos_restart_cold --schematic --corner ff_125 --at vdd=1.32 --out build/study/restart_pmos_sch_132` |
| `restart_pmos_ff_m40_10g` | after `restart_pmos_sch`: `mkdir -p build/study/restart_pmos_ff_m40_10g && cd build/study/restart_pmos_ff_m40_10g && cp ../restart_pmos_sch/spec/pmos_restart/ff_m40/cells.spice . && sed -e 's/rshunt=1e11/rshunt=1e10/' -e 's#^\.include .*cells\.spice$#.include cells.spice#' ../restart_pmos_sch/spec/pmos_restart/ff_m40/run.sp > run.sp && SPICE_USERINIT_DIR=$PWD/../restart_pmos_sch/spice ngspice -b run.sp > run.log` |
| `flush_pmos` | `python3 study/drive.py flush flush_pmos --channel ring_pmos --corner tt,27,1.2 --corner ss,-40,1.2 --corner ff,125,1.2 --corner sf,-40,1.2 --corner fs,27,1.2 --corner ss,-40,1.08 --corner sf,-40,1.08 --corner ff,125,1.08 --corner ff,125,1.32 --jobs 3` |
| `pmos_benches_tt_27` | `signoff sim signoff/study.toml pmos_oscillation pmos_standby pmos_startup pmos_early --corner tt_27 -j 1 --out build/study/pmos_benches_tt_27` |
| `stop_pmos_tt_27` | `signoff sim signoff/ring_monitor.toml pmos_stop --corner tt_27 --out build/study/stop_pmos_tt_27` |
