Design review of the ring monitor
=================================

Before any design work, reviewers who had no part in the plan read it, with only the request and the specification table beside it.
They worked concrete cases through the plan by hand and reported faults with a failing case each.
The plan was fixed as the table below states, and no limit was eased.
Where the part that covers a finding is not built yet, the table names the open item of ``signoff/pending`` that holds it.

Design decisions
----------------

D1 and D2 were taken before the review.
D3 came after it, from a scouting deck of a whole channel, D4 from schematic scouting after the first channel was built, D5 from the review of the second channel, and D6 and D7 from restart benches on the extracted NMOS-weighted channel.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The request gives the NMOS-weighted ring stacked pull-ups. A stacked pull-up slows the rising edge, so that ring's period follows PMOS current (in scouting decks it ran faster at sf than at fs).
     - high
     - Each ring is named by the device that sets its period. ``ring_nmos`` has stacked NMOS pull-downs and one PMOS pull-up, and ``ring_pmos`` has stacked PMOS pull-ups and one NMOS pull-down.
     - The locked goal ``skew_sense`` reads ratio_np of the monitor's oscillation bench at fs_27 and sf_27 in every sign-off run, 0.2364 against 0.10 in the clean-clone run of commit f18a776 (design study of the monitor's benches, Second measurement of ratio_np, for the run of commit 9f54378, which read 0.2372). The planted fault ``outputs_swapped`` turned it to -0.2372 in that run (R6).
   * - D2
     - At a full 1.2 V rail, stacked inverter rings gave 6.6 % skew separation against the 10 % row, and 24 uA for one ring core.
     - high
     - An NMOS source-follower header sets a ring rail near 0.8 V.
     - The header bench of the monitor reads both rails at tt_27 (``rail_n`` 0.816 V, ``rail_p`` 0.795 V), and the locked rows ``active_current`` (16.11 uA) and ``skew_separation`` (0.2364) hold after extraction, in the clean-clone run of commit f18a776.
   * - D3
     - While the ring is held the follower carries almost no current and VR sits high, so the first periods after the release are short and a reading that counts from the release reads fast.
     - medium
     - A bleeder holds VR near its running level while the ring is held (on ``fl``, which keeps it off while the held ring clears after a stop), and the release ``d`` comes after a delay chain of long-gate inverters with NMOS loads, so the held chain has settled when the ring runs (design study of the NMOS-weighted channel, Start-up and the release).
     - The rows ``early_periods_n`` and ``early_periods_p`` (at most 0.2) judge the first three periods of each ring after EN against its settled period at all 15 corners, from the monitor's start-up run, and read at most 0.0014 in the clean-clone run of commit f18a776. ``t_edge_ns`` counts only an edge followed by three settled periods (``tests/test_measure.py``). The settled period is the mean of the last three periods of the run, which never overlap the judged ones and must agree within 2 %, so a ring that still drifts at the end of the run gives no figure.

   * - D4
     - The header sets VR one NMOS gate-source voltage below VDD, so the rail is lower at sf and higher at fs. That adds to the NMOS-weighted ring's skew sense and cancels most of the PMOS-weighted ring's. A mirror of ``ring_nmos`` at its own sizes behind the same header read sf/fs 1.023 on the schematic, and the two channels' skew separation was 13.3 %.
     - high
     - ``ring_pmos`` is sized for its skew sense behind the header: four stacked 0.3/0.13 um pull-ups and a 1.5/0.13 um pull-down, chosen by the sizing code (``python3 -m ring_monitor.candidates``), which holds the two channels' separation on the schematic at 20 % or more as a target of its own.
     - The locked goals ``skew_separation`` and ``skew_sense`` (at least 0.10) on the extracted monitor in every sign-off run, both 0.2364 in the clean-clone run of commit f18a776. The own goal ``channel_skew`` on the channels alone was dropped once they were judged.
   * - D5
     - Found at the review of the second channel. Sized for skew and current alone, ``ring_pmos`` had 51 stages and ran 12.28 MHz at tt_27 and 2.53 MHz at ss, -40 C and 1.08 V after extraction. There both of its benches ran out of window although the channel started, a 1 us reading held two or three counts, and every monitor run would last as long as this ring needs. Fewer stages are bounded from below by the separation: 25 stages would bring the two rings within 13 % of each other at sf_27 after extraction.
     - high
     - The sizing code prices the slower ring's speed, at least 18 MHz at tt_27 and 4 MHz at ss, -40 C and 1.08 V, estimated after extraction from each channel's measured ratio of extracted to schematic frequency, and judges the 20 % separation on the same estimates at the five corners at 27 C and at sf_125 and ff_125. The run ``faster`` chose 31 stages (tap 28) with every other size kept (design study of the PMOS-weighted channel, Sizing).
     - ``tests/test_sizing.py`` holds each new target just inside and just past its value for both rings. The clean-clone ``.ci/run`` of commit 5c3a4c9 reads 19.71 MHz at tt_27, and the crossing run ``crossing_p31`` reads 4.04 MHz at ss, -40 C and 1.08 V with both benches of both channels judging (design study of the PMOS-weighted channel, After extraction, with the command under Runs).
   * - D6
     - EN returning before ``d`` answered a stop reopened ``ring_nmos``, and the late fall of ``d`` cut a pulse.
     - high
     - A stop clears the release chain, which a short EN low time leaves alone.
     - Rows ``channel_reenable_pulse`` and ``channel_reenable_periods``.
   * - D7
     - A stop froze edges in the held ring, and a power-up with EN high skipped the release.
     - high
     - The header holds VR until a replica-timed flush ends, then the release runs.
     - Power-up and restart rows.


Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the feedback net opened, a tap on a node that the hold keeps high, or a shifter that wakes up high, gives one full-swing edge within a few ns of EN, so the start-up row passes with no oscillation.
     - high
     - The tap is a ring node that is low while held (odd in ``ring_nmos``, even in ``ring_pmos``). The shifter is reset low by ``runb`` and the output NAND is gated by ``run``, which opens with the delayed release ``d``. ``t_edge_ns`` is the first rising 90 % crossing followed by three periods each within 20 % of the settled period, and the bench prints the end of a window past 1000 ns where there is none.
     - Planted fault ``feedback_open_startup`` fails ``spec:startup_typical``, the locked start-up row at tt_27 alone: the patch opens the feedback of both channels, and the monitor's start-up bench reads 1000.11 ns with no early-period figure. ``tests/test_measure.py`` shows that one edge with no oscillation reads the window end, on each output of the monitor's deck.
   * - R2
     - VR follows the header's gate rather than VDD where EN drives the gate, so a PSRR deck reads almost no shift and the EN pin carries the header's gate load.
     - medium
     - The header gate ``hg`` is driven on the channel's own VDD by the enable buffer and a NAND2 of ``reqb`` and ``runb``, so EN is a plain logic input and VR follows VDD.
     - ``open:psrr``: the psrr bench's shift per mV against two oscillation runs at 1.20 and 1.21 V, within 20 %, and a run that moves only the high level of EN with no shift.
   * - R3
     - The mismatch margin was under 20 % with a small header and 31 stages, and a long return wire across an abutted row loads one node.
     - high
     - ``ring_nmos`` has 51 stages at unchanged width, and both rings are folded so that no wire spans more than two stages. The folded row is the library's inverter row (Device library, Primitives), with a gate-tied dummy at each end of the NMOS and the PMOS row, so that the end stages have the same neighbours as the others. The ``ring_nmos`` header is 63 um2 in four fingers of 3.5/4.5 um (W/L 3.1), below the suggested W/L of 8 because two channels at W/L 8 would pass 20 uA after extraction, and 40-sample runs show no measurable mismatch cost (design study of the NMOS-weighted channel, Stage count and header). ``ring_pmos`` has 31 stages, which the sizing run ``faster`` chose between its speed target and the separation (D5), and a 63 um2 header in four fingers of 2.5/6.3 um (W/L 1.6). The sizing code holds each ring's estimated spread after extraction at 0.75 % or less from that ring's own draws (R15).
     - The rows ``mismatch_n`` and ``mismatch_p`` run 40 samples of the monitor's oscillation bench at tt_27 and read 0.466 % and 0.466 % against 1 % in the clean-clone run of commit f18a776. The channel's own 24-sample run ``mismatch_p31`` had read 0.340 % for ``ring_pmos`` (design study of the PMOS-weighted channel, Mismatch). The 500-sample split of ring and header shares is ``open:corner_study``.
   * - R4
     - Oscillation and start-up at 15 corners plus 40 samples on an RC-extracted netlist would take about 40 minutes on two cores before DRC, LVS and the fault rebuilds.
     - high
     - Short windows: frequency from the first whole period of each ring with a 100 ps step cap, and start-up runs that pause at every full-swing event and stop at seven full-swing edges after each ring's settled edge, counted as the post script counts them. Only the outputs, the supply and its current are saved, and the KLU solver factors the extracted netlist.
     - The sign-off run ``p11`` of commit 95e3eea, pinned to two cores, took 19 min 12 s (design study of the PMOS-weighted channel, Runs). The clean-clone ``.ci/run`` of commit 9f54378, pinned to two cores, took 35 min 4 s with the monitor's benches, of which 2 min 6 s were the tests and 33 min 12 s the sign-off run. The run of commit f18a776, which adds the re-enable bench, took 97 min 53 s on a machine about two and a half times slower, and projects to about 37 minutes on two cores at the earlier speed (design study of the monitor's benches, Sign-off time).
   * - R5
     - A fit that reads the rings at 1.2 V only gives a slow part read at 1.32 V a Vmin below the replica's, and one law across temperatures has a slope near zero.
     - medium
     - Read the rings at 1.08, 1.2 and 1.32 V, fit per temperature, flag a slope that is not positive, print a combined law with its margin.
     - ``open:fit`` and ``open:fit_supply``.
   * - R6
     - Swapping OUT_N and OUT_P leaves the skew row unchanged, because the row is symmetric in the two ratios.
     - medium
     - The locked goal ``skew_sense`` requires ratio_fs above ratio_sf by 10 % of the larger.
     - The planted fault ``outputs_swapped`` swaps the two outputs in the schematic generator, the committed schematic and the monitor's layout generator, and its copy passes LVS (``tests/test_faults.py``). Its ratios at fs_27 and sf_27 are the inverse of the clean ones, and skew_sense reads -0.2364 in the clean-clone run of commit f18a776. signoff does not take a goal as the check that catches a fault, so the entry is listed in ``signoff/pending`` with a 'tool:' reason, and its stand-in ``outputs_swapped_own_check`` must print ``fail: skew_sense`` (design study of the monitor's benches, Planted faults).
   * - R7
     - A planted skew fault that copies widths onto the PMOS ring's pull-up stack, or rebuilds only the netlist, leaves the goal passing.
     - medium
     - The patch gives the PMOS-weighted ring the NMOS ring's stage-table entry and is built with ``make schematics netlist layout``, because ``make netlist layout`` netlists the committed schematic and the copy then fails LVS (R13).
     - The planted fault ``skew_stage_table`` gives ``ring_pmos`` the stage-table entry of ``ring_nmos``, its copy passes LVS and its ``ring_pmos`` netlist is that of ``ring_nmos`` under another name (``tests/test_faults.py``). ratio_np reads 1.000 at fs_27 and at sf_27, and skew_separation 0.0000065. As for R6, the entry is listed in ``signoff/pending`` with a 'tool:' reason, and its stand-in ``skew_stage_table_own_check`` must print ``fail: skew_separation``.
   * - R8
     - The output gate, shifters and tap buffers add about 6 uA to the ring cores, so wider ring devices would push the active current past 20 uA.
     - medium
     - Mismatch is bought with stage count, the output gate is minimum size, and the channel's current is printed at every sign-off run.
     - ``active_current`` reads 16.11 uA at tt_27 on the extracted monitor in the clean-clone run of commit f18a776, and the header bench prints each header's current beside it, 6.02 and 4.27 uA. The sizing code holds the two channels' schematic sum, scaled by the extraction's measured uplift, at 16 uA as a target. The header bench finds each channel's header fingers in the flat netlist by their nets and its prefix and sums their drain currents (``tests/test_oscillation.py``).
   * - R9
     - The two rings at nearly equal frequencies on shared supplies could pull each other, and a pulling bench with ideal supplies would show nothing.
     - low
     - Nominal frequencies at least 20 % apart, with the same ring faster, at the five corners at 27 C and at sf_125 and ff_125, estimated after extraction. This target of the sizing code bounds the stage count of ``ring_pmos`` from below, since 27 and 25 stages miss it at sf_125 (D5). A pulling bench with 2 ohm and 0.5 nH in each supply and ground, and without the substrate resistor, which the single VSS net of the extracted top cell leaves nowhere to go (R19).
     - ``open:pulling``. After extraction the 31-stage rings are at least 41 % apart at every corner at 27 C (design study of the PMOS-weighted channel, After extraction). Each ring sits in its own closed p+ guard ring, which ``make guard-rings`` checks on the GDS because extraction can't see it. The planted fault ``guard_ring_deleted`` must fail that check. In ``ring_monitor`` the two guard rings face each other across the 0.31 um pSD space with nothing between them, and the count runs on the monitor's GDS too (The monitor's top cell, Floorplan and Checks).

Cases from a second review
--------------------------

A second review of the plan, by reading only, raised two more cases after ``ring_nmos`` was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - OUT clocks an on-die counter, and EN falls at a time unrelated to the ring. If the output gate closes just after OUT rises, OUT gives a pulse of tens of picoseconds that some counter flip-flops take and others don't, so a carry can store a count wrong by a power of two. The first ``ring_nmos`` turned its header off at once and closed the output gate with the delayed release 70 to 96 ns later (schematic at tt_27, ss_m40 and ff_125, run ``stop_16`` of the design study of the NMOS-weighted channel, Stopping the ring). A schematic stop study of it found a second, cut pulse as narrow as 0.068 of the settled high time where EN fell 0.28 to 0.45 ns before OUT would fall.
     - high
     - Both channels have a run latch (``run``, ``runb``). It is set with the release ``d`` while the shifter is still reset, and cleared only while ``lsx`` is high, which lies inside the time that ``ls`` is low at the output gate. Only ``run`` low holds the ring, resets the shifter and turns the header off, so the last OUT pulse is whole or absent. A low ``d`` forces the latch closed.
     - The stop benches ``channel_stop`` and ``pmos_stop`` run on the extracted netlist at tt_27 and let EN fall at five phases of one settled period, placed at the latch's decision points: three ahead of the fall of the shifted tap ``lsx``, on both sides of the point where the latch decides between closing before the next pulse and after it, one just before the OUT fall, where the latch waits for ``lsx``, and one just after the ``lsx`` rise, where it closes at once. The rows are ``channel_stop_pulse`` and ``pmos_stop_pulse`` (at least 0.8 of the settled high time) and ``channel_stop_edges`` and ``pmos_stop_edges`` (no OUT edge later than 2 ns after the latch has closed). The sweeps of sixteen phases at the 15 corners and four crossings, on the schematic, are in the design study of the NMOS-weighted channel, Stopping the ring.
   * - R11
     - The fit raises the law's offset by its largest residual, so the law just touches the replica's Vmin at the worst corner sample. A die at that corner whose ring is 3 sigma fast (3 % under the mismatch rows) is given a supply about b times 3 % of f below the replica's Vmin, and the replica's own mismatch and the counter's one-count error add to it. A check against the fitted samples alone passes.
     - high
     - Raise the offset further by the law's shift for a 3-sigma ring frequency error and one count of the reading, plus the replica's 3-sigma Vmin spread from its own mismatch runs.
     - The law must lie above every ring and replica mismatch sample that was not used in the fit. The fit is not built yet (``open:fit`` and ``open:fit_margin``).

Review of the top-cell work
---------------------------

One more review read the plan, the locked table and the planned top-cell work before the monitor was built.
R12 entered as far as the faster PMOS-weighted ring could measure it and R16 with the monitor's layout. R12, R13 and R14 are held by the monitor's benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - A deck with both extracted channels costs about as much as the two channels alone, and the monitor's oscillation bench runs 55 times (15 corners and 40 samples). Even with a faster PMOS-weighted ring and three-period windows, the monitor's two benches alone came near 6,000 core-seconds against the 5,400 of 45 minutes on two cores.
     - high
     - Price the budget before the PMOS-weighted stage count is fixed, then take the levers that touch no row: a release just long enough for the held chain, windows from the first settled edge, start-up decks that stop at seven edges of each ring, frequency from the fewest settled periods that keep each figure's error, the feedback fault at one corner, and only the outputs and the supply current saved.
     - ``study/monitor_budget.sp`` with both extracted 31-stage channels, timed on one core at tt_27 and ss_m40, projects 7,107 core-seconds with windows from the first settled edge and start-up decks that stop at seven edges, 6,331 with a release 40 ns shorter as well, and 5,458 and 4,586 with frequency over two and one settled periods (design study of the PMOS-weighted channel, Budget of the monitor). These are the runs ``mon_tt_27``, ``mon_ss_m40``, ``bench_tt_27``, ``bench_ss_m40``, ``sch_pmos_startup`` and ``projection``, each remade by its command in that study's Runs table. The monitor's benches read frequency from one period with a 100 ps step cap, and the measured time of the sign-off run on two cores, with each bench's share, is in the design study of the monitor's benches (Sign-off time).
   * - R13
     - The planted skew fault patches the stage table and was to be built with ``make netlist layout``, but ``netlist`` runs xschem on the committed schematic, so the copy has an NMOS-weighted layout and a PMOS-weighted netlist. LVS fails, probes of inner nets are void under a layout fault, ratio_fs and ratio_sf get no figure, and the fault counts as not caught.
     - high
     - The fault is built with ``make schematics netlist layout``, so that the patched copy passes LVS, and every figure that a row or goal reads comes from the top cell's ports only.
     - ``tests/test_faults.py`` builds the patched copy with ``make schematics netlist layout`` and shows that it passes LVS on all three cells, and that with ``make netlist layout`` it fails on ``ring_pmos`` and ``ring_monitor``. Every figure of the monitor's rows and goals comes from its ports. The fault is caught by its stand-in entry (R7).
   * - R14
     - ``idd_ua`` of the two-ring run is integrated over whole periods of the slower ring, which hold a fraction of a period of the faster one. One output edge of the faster channel (tens of fC) moves the figure by a few per cent over a 150 ns window, and once the channel benches leave the run there is nothing to compare it with.
     - medium
     - Bound the error by hand, from the charge of one output edge of the faster channel over the window and the strap drop times the supply slope, and compare once, outside CI, with a long run over twenty periods of both rings and with each channel run alone.
     - The bound at tt_27 is 1.06 uA from the edges (53.7 fC of charge swing over the 50.68 ns window) plus 0.02 uA from the strap. The bench reads 16.051 uA, a long run over twenty ring_pmos periods 15.957 uA and the channels alone 15.938 uA (design study of the monitor's benches, Supply current and its error).
   * - R15
     - The sizing code scaled every ring's schematic spread by the extraction ratio of the first ``ring_nmos`` (0.64/0.44), while ``ring_pmos`` reads 0.390 % on the schematic and 0.384 % after extraction. A PMOS-weighted candidate of fewer stages would then read 0.66 to 0.75 % against the 0.75 % target and miss at random.
     - medium
     - Each ring has its own ratio from its own draws (0.64/0.44 for ``ring_nmos``, 0.384/0.390 for ``ring_pmos``), and a candidate whose ring has none is refused before any run.
     - ``tests/test_sizing.py``: 0.44 % reads 0.64 % for ``ring_nmos`` and 0.390 % reads 0.384 % for ``ring_pmos``, a ring without its own ratio fails, and the limit is tested just inside and just past for each ring. In the run ``faster`` the chosen 31-stage ring read 0.471 % on the schematic and 0.464 % with its own ratio, and its extracted 24-sample draw ``mismatch_p31`` reads 0.340 % (design study of the PMOS-weighted channel, Mismatch).
   * - R16
     - The guard-ring fault ``guard_ring_deleted`` patches the channel code that both channels share, so every ring loses its guard ring and ``make guard-rings`` stops at ``ring_nmos``. The count on the monitor's GDS never runs under a fault, so a monitor check that read the wrong cell or file would still pass.
     - low
     - The monitor has its own fault, ``monitor_guard_ring_pmos``: a patch that takes the guard ring from ``ring_pmos`` alone, and an entry whose command counts the rings on the monitor's GDS alone and must print ``no closed guard ring around inverter_row_ring_pmos``.
     - The fault entry in ``signoff/ring_monitor.toml``. ``tests/test_monitor.py`` applies the patch to a copy, builds the monitor's GDS there and shows that the count fails, names ``ring_pmos``'s oscillator alone and still counts one ring around ``ring_nmos``'s. On the clean GDS, ``make guard-rings`` counts one ring around each of the two oscillators of ``ring_monitor``.

Review of the monitor's remaining benches
-----------------------------------------

Before the psrr, reading and pulling benches, the cross measurement, the 500-sample target and the monitor's crossing runs were built, one more review read the plan, the locked table and those pieces of work, and found five faults between them.
Where a part is not built yet, its row names the open item that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R17
     - The projection of R12 fits 45 minutes on two cores only with one-period windows at 0.29 core-seconds per simulated ns (4,586 of 5,400). The reading bench (about 1,000 ns), psrr (about 300 ns), three pulling runs (about 750 ns) and the header bench add about 650 core-seconds, which leaves 3 % spare, and at 0.39 core-seconds per ns the whole is about 6,900, 28 % over.
     - high
     - Every new bench is costed in the projection at both rates before its window is fixed, and pulling runs outside CI as a make target, with its phases in one deck.
     - The projection at 0.39 core-seconds per ns must stay under 5,400, and a sign-off run pinned to two cores must end within 45 minutes, or the design study states by how much it does not. The header bench is in the run at 89 s, and the whole sign-off run of commit 9f54378 took 33 min 12 s on two cores, about 3,980 core-seconds. The re-enable bench adds about 200 core-seconds at that speed, and the sign-off run of commit f18a776, which took 5,503 s on a slower machine, projects to about 4,400 (design study of the monitor's benches, Sign-off time). The rest is held by ``open:psrr``, ``open:reading`` and ``open:pulling``.
   * - R18
     - Seven ``ring_pmos`` edges come 457 ns after EN at tt_27 and 890 ns at ss_m40, and near 1,840 ns at ss, -40 C and 1.08 V (353 ns start, 247.6 ns period). A 400 ns window reruns at most corners, and a cap of 1,750 ns reads a late start at that crossing although the ring started at 353 ns.
     - high
     - One pausing run that stops at seven edges of each ring, capped near 2,500 ns, and that stops at 1,000 ns when no full-swing edge has come.
     - ``tests/test_measure.py`` runs the monitor's start-up deck on stand-in outputs: a 353 ns start with a 247.6 ns period reads 353 ns and stops at its seventh edge, and an output with no edge stops 1000.1 to 1000.2 ns after EN and reads the window's end. The monitor's run at the crossing is ``open:crossings``. The channel bench ``pmos_startup`` reads 353.2 ns there (run ``crossing_p31``, design study of the PMOS-weighted channel, After extraction).
   * - R19
     - Against the 0.1 % limit of pulling, short windows differ by about 0.07 % with no pull (the last three periods agree within 0.05 %, and the step cap moves a frequency by up to 0.2 %), and the third harmonic of ``ring_nmos`` beats with the fifth of ``ring_pmos`` near 950 ns. The extracted top cell has a single VSS net, so a substrate resistor between the channels' grounds has nowhere to go.
     - medium
     - Each frequency is read over at least 1 us, the floor is printed from the same phases on an ideal supply, and the substrate resistor is dropped, with a statement that substrate coupling is not modelled.
     - ``open:pulling``: with 20 ohm in each rail (about 0.115 % by DC drop) the ``ring_pmos`` row must fail.
   * - R20
     - The locked reading row covers enable plus 1 us of both rings, but integrating from EN to 1 us after EN leaves out the time before the later ring settles, about 3 pJ (15 %) low at tt_27.
     - medium
     - The energy is integrated from EN to 1 us after the later ring's first full-swing edge on its OUT port.
     - ``open:reading``: a stand-in with a fixed current I and a 150 ns start must give 1.2 V times the sum of the start's charge and 1 us times I.
   * - R21
     - With a window of whole periods chosen by the crossing code, the FFT peak falls on the bin of that period count and equals the crossing frequency by construction, while with any other window of about 17 periods the bins are 6 % apart. The charge is the same integral as ``idd_ua``.
     - medium
     - The FFT runs over a fixed window with a window function and peak interpolation, its bound set from a known source holding 16.4 periods, and the current is checked over at least twenty periods of both rings.
     - ``open:cross_benches``: a copy of the crossing script that counts a period between every two edges must exceed the bound.
