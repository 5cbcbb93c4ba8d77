# Design study of the PMOS-weighted channel

`ring_pmos` is the monitor's second channel, with the ports of `ring_nmos` (VDD, VSS, EN, OUT).
Its ring has four stacked PMOS pull-ups and one wide NMOS pull-down per stage, so the rising edge sets the period and the frequency follows PMOS current.
Everything around the ring is the circuit of `ring_nmos`: the enable buffer, the NMOS source-follower header that sets the ring rail VR, the release chain, the run latch, the tap buffer on VR, the level shifter and the output gate.
The stage table in `ring_monitor/sizing.py` is the single source of every size, and the schematic generator, the layout generator and the benches read it.

| Part | Devices (W/L in um) | Note |
|---|---|---|
| Ring | 51 stages, PMOS 0.3/0.13 four in series, NMOS 1.5/0.13 | stage 0 is a NOR2 on `runb`, with its PMOS at the rail end of the stack |
| Header | NMOS 10/6.3 in four fingers of 2.5 (63 um2, W/L 1.6) | gate `hg` = `req` or `run` |
| Tap | node 48, low while the ring is held | two inverters on VR |
| Release | four inverters of 0.15/4.0 with an NMOS load of 2.0/2.0 on each node, then two logic inverters giving `db` and `d` | as in `ring_nmos` |
| Run latch | two cross-coupled NAND gates (`run`, `runb`), set by `req` and `d`, cleared by `lsx` and `reqb` | opens with `d`, closes only while `lsx` is high |
| Forced close | PMOS 0.15/10 charging `dx` against a PMOS capacitor of 4.0/8.0, then an inverter giving `dlate` | only in `ring_pmos`, see below |
| Bleeder | NMOS 0.15/1.0 from VR to VSS, gate `runb` | on only while the ring is held |
| Output | NAND2 of `ls` and `run`, inverter, logic sizes | drives OUT |

## Sizing

The sizes come from the sizing code, `python3 -m ring_monitor.candidates` (`make size`), which runs the kit's models on the plain subcircuit of each candidate table at tt_27, ss_27, ff_27, sf_27 and fs_27 and combines every NMOS-weighted candidate with every PMOS-weighted one.
It holds each pair to four targets:

- the two channels' supply current at tt_27, the schematic sum times the extraction's measured uplift, at most 16 uA (design review R8),
- the two rings' frequencies at least 20 % apart at every corner, with the same ring faster at all of them, so that ratio_np never crosses 1 (R9),
- the two channels' ratios r = f_nmos / f_pmos at fs_27 and sf_27 at least 20 % apart, with r higher at fs, on the schematic (D4), so that the specification's 10 % holds after extraction with room,
- sigma/mean of each ring's frequency at most 0.75 % after extraction, from a mismatch draw on the schematic (seeds 1 to 20) times that ring's own ratio between its extracted and schematic draws (R3, R15), 0.64/0.44 for `ring_nmos` and 0.384/0.390 for `ring_pmos` (see Mismatch). Samples are drawn only for the first pair that meets the other targets.

Pairs that keep the signed-off `ring_nmos` table are ranked first, and then by their smallest margin.
The run `size` chose `ring_nmos` as it was (N1) and the PMOS-weighted candidate P6:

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

Frequencies are in MHz.
A stack of three, as in the first mirror of `ring_nmos`, either missed the skew target (P1 with N1, 19.8 %) or the current target (P1 and P2 with N1 and N3, 16.4 to 17.1 uA).
With four stacked pull-ups every pair met all four targets, and N1 with P6 had the largest smallest margin: 14.62 uA, the rings 65.9 % apart at sf_27, a skew separation of 21.7 % (r_fs 3.751 against r_sf 2.936) and an estimated 0.692 % and 0.567 % sigma/mean after extraction (0.475 % and 0.390 % on the schematic).
The current estimate used the uplift of the first `ring_nmos` (8.91 against 7.27 uA), before the run latch was added.
The run `size` also applied the mismatch ratio of `ring_nmos` to both rings, before each ring had its own. With its own ratio P6 reads 0.390 % times 0.985, or 0.384 %, and the choice is the same, because N1 with P6 was the first pair sampled and meets the target with either ratio.

The header of P6 is 10/6.3 um, W/L 1.6, well below the W/L near 8 that design review R3 suggests for the rail's mismatch share.
It lowers VR by about 20 mV against 14/4.5, which slows the ring and saves current, and the mismatch draw above includes the header's own mismatch.

The choice has a cost that the targets do not price.
`ring_pmos` runs at 13.5 MHz at tt_27 on the schematic and 6.1 MHz at ss_m40 (2.9 MHz at ss_m40 with a 1.08 V supply), so its benches need longer windows than those of `ring_nmos`, and a reading over a fixed window holds fewer counts of the slower ring.

## The forced close

The run latch of both channels is closed by `lsx`, the shifter's inverted output, so that the last OUT pulse is whole or absent (design review R10, and the design study of the NMOS-weighted channel, Stopping the ring).
A low `d` also forces it closed, which gives standby a single operating point even with a stuck ring.
In `ring_nmos` the release chain's `d` falls 60 to 110 ns after EN, long after the longest OUT high time.
The OUT high time of `ring_pmos` is 78 ns at ss_m40 and 166 ns at ss_m40 with 1.08 V, so `d` closed the latch while OUT was still high, and a last pulse of 0.89 of the high time came out at ss_m40 where EN fell with the OUT rise (run `stop_pmos_16_first`).

`ring_pmos` therefore forces the close through `dlate`.
When `d` falls, a 0.15/10 PMOS charges `dx` against a 4.0/8.0 PMOS capacitor, and only then does `dlate` fall.
When `d` rises an NMOS discharges `dx` at once, so the release is not delayed.
The capacitor is a PMOS with its gate on `dx`, so that it is off in standby, where `dx` sits at VDD, and its gate does not leak.
At ss_m40, with EN falling with the OUT rise and 0.05 of a period later, the last pulse is whole at 1.2 V (0.9998 of the high time) and at 1.08 V (0.9999), against 0.95 and 0.54 with the weak PMOS and no capacitor (runs `late_d` and `late_b`).
The schematic standby current is 7.4 nA at tt_27 (run `late_d_standby`).

## Start-up

The release comes 60 ns after EN at ss_m40 on the schematic, which is shorter than the held chain's settling there (half a period, 82 ns).
The first periods are settled all the same, with an early-period figure of 0.0003 at ss_m40 and 0.0006 at ss_m40 with 1.08 V, before the forced close was added (run `pmos_start_chain4`).
A release chain with three times the load (run `pmos_start_load6`) gave no better figures and started 75 to 100 ns later, so the chain of `ring_nmos` was kept.
With the final table the channel starts 113 ns after EN at tt_27, 116 ns at ff_125 and 348 ns at ss_m40 with 1.08 V, with early-period figures of at most 0.0006 (run `late_d_start`).

## After extraction

The clean-clone sign-off run of commit c431f37 (`.ci/run` pinned to two cores) read these figures on the RC-extracted netlist at 1.2 V:

| Corner | Frequency (MHz) | Supply (uA) | Header (uA) | VR (V) | Start-up (ns) | Early periods |
|---|---|---|---|---|---|---|
| tt_27 | 12.28 | 5.61 | 4.18 | 0.796 | | |
| ff_125 | 24.06 | | | | | |
| sf_27 | 13.05 | | | | | |
| fs_27 | 11.52 | | | | | |

The standby current was 7.4 nA at tt_27 and 262 nA at ff_125, and the stop rows read a narrowest last pulse of 1.009 of the high time with no edge after the close.
In that run the operating point of the standby state failed at ss_m40 in both the oscillation and the start-up bench, on a singular matrix at the inner nodes of the PMOS stacks, so both benches now shunt every node to ground with 1 Tohm.
The ring is faster at sf_27 than at fs_27 (13.05 against 11.52 MHz), as a PMOS-weighted ring must be, and with `ring_nmos` at 29.75 and 34.38 MHz the own goal `channel_skew` reads 0.2365 against its 0.10.
The two channels draw 9.37 and 5.61 uA at tt_27, 14.98 uA together, against the monitor's 20 uA row and the 16 uA target of design review R8.

## Stopping

The stop was studied for both channels together, in the design study of the NMOS-weighted channel, Stopping the ring.
With the forced close above, the sixteen phases at the 15 specification corners and the four crossings give a whole last pulse or none at all. The narrowest last pulse at each point is 0.9996 to 1.0003 of the settled high time, and no OUT edge follows the close (run `stop_pmos_16`).

## Mismatch

A 24-sample mismatch draw of the extracted channel at tt_27 (`signoff sim signoff/ring_monitor.toml pmos_oscillation --corner tt_27 --samples 24`, signoff's fixed seeds, run on a copy of the working tree whose stage tables and benches are those of commit c431f37) read a mean of 12.246 MHz and a sigma of 0.0470 MHz, so sigma/mean is 0.384 %, against the 0.75 % design target of design review R3 and the specification's 1 %.
The sizing run's 20 samples on the schematic read 0.390 %, so for this ring extraction hardly changes the spread, while `ring_nmos` went from 0.44 % to 0.64 %.

## Runs

Every run below was made from the repository root, pinned with `taskset`, and is remade by its command.
The stop runs (`stop_pmos_16_first`, `late_b`, `late_d` and `stop_pmos_16`) were remade at commit c0527d9 with the mended stop deck (design study of the NMOS-weighted channel, Stopping the ring).
Runs that set `close_delay=None` and `close_load=None` show the table as it was before the forced close was added.
A run folder is `build/study/TAG`, or `build/sizing/size` for the sizing run, which are not kept in the repository.

| Run | Command |
|---|---|
| `size` | `make size SIZING=--force` (the same as `python3 -m ring_monitor.candidates --jobs 3 --force`) |
| `stop_pmos_16_first` | `python3 study/drive.py stop stop_pmos_16_first --channel ring_pmos --set close_delay=None --set close_load=None --corners --crossings --jobs 4` |
| `late_b` | `python3 study/drive.py stop late_b --channel ring_pmos --set 'close_load=None' --corner ss,-40,1.2 --corner ss,-40,1.08 --param first=0 --param step=0.05 --param count=2 --param tsettle=3u --jobs 2` |
| `late_d` | `python3 study/drive.py stop late_d --channel ring_pmos --corner ss,-40,1.2 --corner ss,-40,1.08 --param first=0 --param step=0.05 --param count=2 --param tsettle=3u --jobs 2` |
| `late_d_standby` | `python3 study/drive.py standby late_d_standby --channel ring_pmos --corner tt,27,1.2 --corner ff,125,1.2 --jobs 2` |
| `pmos_start_chain4` | `python3 study/drive.py startup pmos_start_chain4 --channel ring_pmos --set close_delay=None --set close_load=None --corner ss,-40,1.2 --corner ss,-40,1.08 --param tstop=3000n --jobs 2` |
| `pmos_start_load6` | `python3 study/drive.py startup pmos_start_load6 --channel ring_pmos --set close_delay=None --set close_load=None --set 'delay_load=Size(2.0,6.0)' --corner ss,-40,1.2 --corner ss,-40,1.08 --param tstop=3000n --jobs 2` |
| `stop_pmos_16` | `python3 study/drive.py stop stop_pmos_16 --channel ring_pmos --corners --crossings --param tsettle=3u --jobs 4` |
| `late_d_start` | `python3 study/drive.py startup late_d_start --channel ring_pmos --corner ss,-40,1.08 --corner ff,125,1.2 --corner tt,27,1.2 --param tstop=3000n --jobs 1` |
