Design review of the ring monitor
=================================

The plan was reviewed before any design work by reviewers who had no part in it and were given only the request, the plan and the specification table.
They worked concrete cases through the plan by hand and reported faults with a failing case each.
The plan was fixed as the table below states, and no limit was eased.
Where the part that covers a finding is not built yet, the table names the open item of ``signoff/pending`` that holds it.

Design decisions
----------------

D1 to D4 were taken before the review, and D5 when the second channel was reviewed.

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
     - The single-corner rows of each channel's frequency at sf_27 and fs_27 show the sense of both rings in every sign-off run, and the own goal ``channel_skew`` holds the two channels' ratios to the formula of ``skew_sense``. The locked goal ``skew_sense`` and the planted fault ``outputs swapped`` come with the top cell (``open:fault_outputs``).
   * - D2
     - At a full 1.2 V rail, stacked inverter rings gave 6.6 % skew separation against the 10 % row, and 24 uA for one ring core.
     - high
     - An NMOS source-follower header sets a ring rail near 0.8 V.
     - ``channel_rail`` and ``channel_current`` after extraction. The skew and active-current rows of the monitor wait for the top cell (``ring_monitor:spec``, ``ring_monitor:goals``).
   * - D3
     - While the ring is held the follower carries almost no current and VR sits high, so the first periods after the release are short and a reading that counts from the release reads fast.
     - medium
     - A bleeder on ``runb`` holds VR near its running level while the ring is held, and the release ``d`` comes after a delay chain of long-gate inverters with NMOS loads, so the held chain has settled when the ring runs. See ``doc/ring_nmos_study.md``.
     - The rows ``channel_early_periods`` and ``pmos_early_periods`` (at most 0.2) judge the first three OUT periods after EN against the settled period at every start-up corner of each channel, and ``t_edge_ns`` counts only an edge followed by three settled periods (``tests/test_measure.py``). The settled period is the mean of the last three periods of the run, which never overlap the judged ones and must agree within 2 %, so a ring that still drifts at the end of the run gives no figure.

   * - D4
     - The header sets VR one NMOS gate-source voltage below VDD, so the rail is lower at sf and higher at fs. That adds to the NMOS-weighted ring's skew sense and cancels most of the PMOS-weighted ring's. A mirror of ``ring_nmos`` at its own sizes behind the same header read sf/fs 1.023 on the schematic, and the two channels' skew separation was 13.3 %.
     - high
     - ``ring_pmos`` is sized for its skew sense behind the header: four stacked 0.3/0.13 um pull-ups and a 1.5/0.13 um pull-down, chosen by the sizing code (``python3 -m ring_monitor.candidates``), which holds the two channels' separation on the schematic at 20 % or more as a target of its own.
     - The own goal ``channel_skew`` (at least 0.10) after extraction in every sign-off run. The locked goals ``skew_separation`` and ``skew_sense`` come with the top cell (``ring_monitor:goals``).
   * - D5
     - Found when the second channel was reviewed. Sized for skew and current alone, ``ring_pmos`` had 51 stages and ran 12.28 MHz at tt_27 and 2.53 MHz at ss, -40 C and 1.08 V after extraction. There both of its benches ran out of window although the channel started, a 1 us reading held two or three counts, and every monitor run would last as long as this ring needs. Fewer stages are bounded from below by the separation: 25 stages would bring the two rings within 13 % of each other at sf_27 after extraction.
     - high
     - The sizing code prices the slower ring's speed, at least 18 MHz at tt_27 and 4 MHz at ss, -40 C and 1.08 V, estimated after extraction from each channel's measured ratio of extracted to schematic frequency, and judges the 20 % separation on the same estimates at the five corners at 27 C and at sf_125 and ff_125. The run ``faster`` chose 31 stages (tap 28) with every other size kept (``doc/ring_pmos_study.md``, Sizing).
     - ``tests/test_sizing.py`` holds each new target just inside and just past its value for both rings. The sign-off run reads 19.72 MHz at tt_27, and the crossing run ``crossing_p31`` reads 4.04 MHz at ss, -40 C and 1.08 V with both benches of both channels judging (``doc/ring_pmos_study.md``, After extraction).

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
     - Planted fault ``feedback_open_startup`` fails ``spec:channel_startup`` (the patch opens the feedback of both channels). ``tests/test_measure.py`` shows that one edge with no oscillation reads the window end.
   * - R2
     - VR follows the header's gate rather than VDD where EN drives the gate, so a PSRR deck reads almost no shift and the EN pin carries the header's gate load.
     - medium
     - The header gate ``hg`` is driven on the channel's own VDD by the enable buffer and a NAND2 of ``reqb`` and ``runb``, so EN is a plain logic input and VR follows VDD.
     - The PSRR bench is still to come (``open:cross_benches`` and the monitor's ``psrr`` rows).
   * - R3
     - The mismatch margin was under 20 % with a small header and 31 stages, and a long return wire across an abutted row loads one node.
     - high
     - 51 stages at unchanged width and a folded ring in which no wire spans more than two stages. The folded row is the library's inverter row (``doc/primitives.md``), with a gate-tied dummy at each end of the NMOS and the PMOS row, so that the end stages have the same neighbours as the others. The header is 63 um2 in four fingers of 3.5/4.5 um (W/L 3.1), below the suggested W/L of 8 because two channels at W/L 8 would pass 20 uA after extraction, and 40-sample runs show no measurable mismatch cost (``doc/ring_nmos_study.md``).
     - The mismatch rows run on the top cell (``ring_monitor:spec``). The 500-sample split of ring and header shares is ``open:corner_study``.
   * - R4
     - Oscillation and start-up at 15 corners plus 40 samples on an RC-extracted netlist would take about 40 minutes on two cores before DRC, LVS and the fault rebuilds.
     - high
     - Short windows: frequency over four periods after 250 ns of settling, and start-up runs that pause every 50 ns from 250 ns and stop once nine full-swing OUT edges follow EN, counted as the post script counts them. Only outputs, the rail and supply currents are saved, and the KLU solver factors the extracted netlist.
     - The closing note of each sign-off change records the run time on two cores.
   * - R5
     - A fit that reads the rings at 1.2 V only gives a slow part read at 1.32 V a Vmin below the replica's, and one law across temperatures has a slope near zero.
     - medium
     - Read the rings at 1.08, 1.2 and 1.32 V, fit per temperature, flag a slope that is not positive, print a combined law with its margin.
     - ``open:fit`` and ``open:fit_supply``.
   * - R6
     - Swapping OUT_N and OUT_P leaves the skew row unchanged, because the row is symmetric in the two ratios.
     - medium
     - The locked goal ``skew_sense`` requires ratio_fs above ratio_sf by 10 % of the larger.
     - ``open:fault_outputs``.
   * - R7
     - A planted skew fault that copies widths onto the PMOS ring's pull-up stack, or rebuilds only the netlist, leaves the goal passing.
     - medium
     - The patch gives the PMOS-weighted ring the NMOS ring's stage-table entry and is built with ``make netlist layout``.
     - ``open:fault_skew``.
   * - R8
     - The output gate, shifters and tap buffers add about 6 uA to the ring cores, so wider ring devices would push the active current past 20 uA.
     - medium
     - Mismatch is bought with stage count, the output gate is minimum size, and the channel's current is printed at every sign-off run.
     - ``channel_current`` and ``pmos_current`` at tt_27 with each header's current beside them after extraction. The sizing code holds the two channels' schematic sum, scaled by the extraction's measured uplift, at 16 uA as a target. The oscillation bench finds the header fingers in the extracted netlist by their nets and sums their drain currents (``tests/test_oscillation.py``).
   * - R9
     - The two rings at nearly equal frequencies on shared supplies could pull each other, and a pulling bench with ideal supplies would show nothing.
     - low
     - Nominal frequencies at least 20 % apart at every corner (a target of the sizing code, met by the weighting and the sizes rather than the stage counts), and a pulling bench with 2 ohm and 0.5 nH in each supply and a substrate resistor.
     - ``open:pulling``. Each ring sits in its own closed p+ guard ring, which ``make guard-rings`` checks on the GDS because extraction can't see it. The planted fault ``guard_ring_deleted`` must fail that check. In ``ring_monitor`` the two guard rings face each other across the 0.31 um pSD space with nothing between them, and the count runs on the monitor's GDS too (``doc/ring_monitor_layout.md``).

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
     - OUT clocks an on-die counter, and EN falls at a time unrelated to the ring. If the output gate closes just after OUT rises, OUT gives a pulse of tens of picoseconds that some counter flip-flops take and others don't, so a carry can store a count wrong by a power of two. The first ``ring_nmos`` turned its header off at once and closed the output gate with the delayed release 60 to 110 ns later. A schematic stop study of it found a second, cut pulse as narrow as 0.068 of the settled high time where EN fell 0.28 to 0.45 ns before OUT would fall.
     - high
     - Both channels have a run latch (``run``, ``runb``). It is set with the release ``d`` while the shifter is still reset, and cleared only while ``lsx`` is high, which lies inside the time that ``ls`` is low at the output gate. Only ``run`` low holds the ring, resets the shifter and turns the header off, so the last OUT pulse is whole or absent. A low ``d`` forces the latch closed.
     - The stop benches ``channel_stop`` and ``pmos_stop`` let EN fall at several phases of one settled period on the extracted netlist at tt_27, with the rows ``channel_stop_pulse`` and ``pmos_stop_pulse`` (at least 0.8 of the settled high time) and ``channel_stop_edges`` and ``pmos_stop_edges`` (no OUT edge later than 2 ns after the latch has closed). Sixteen phases at the 15 corners and four crossings on the schematic are in ``doc/ring_nmos_study.md``, Stopping the ring.
   * - R11
     - The fit raises the law's offset by its largest residual, so the law just touches the replica's Vmin at the worst corner sample. A die at that corner whose ring is 3 sigma fast (3 % under the mismatch rows) is given a supply about b times 3 % of f below the replica's Vmin, and the replica's own mismatch and the counter's one-count error add to it. A check against the fitted samples alone passes.
     - high
     - Raise the offset further by the law's shift for a 3-sigma ring frequency error and one count of the reading, plus the replica's 3-sigma Vmin spread from its own mismatch runs.
     - The law must lie above every ring and replica mismatch sample that was not used in the fit. The fit is not built yet (``open:fit`` and ``open:fit_margin``).

Review of the top-cell work
---------------------------

One more review read the plan, the locked table and the planned top-cell work before the monitor was built.
R12 enters as far as the faster PMOS-weighted ring could measure it, R16 with the monitor's layout, and R13 and R14 enter with the parts that they test.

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
     - ``study/monitor_budget.sp`` with both extracted 31-stage channels, timed on one core at tt_27 and ss_m40, projects 7,107 core-seconds with windows from the first settled edge and start-up decks that stop at seven edges, 6,331 with a release 40 ns shorter as well, and 5,458 and 4,586 with frequency over two and one settled periods (``doc/ring_pmos_study.md``, Budget of the monitor). The monitor's closing note gives the measured time on two cores with each bench's share.
   * - R15
     - The sizing code scaled every ring's schematic spread by the extraction ratio of the first ``ring_nmos`` (0.64/0.44), while ``ring_pmos`` reads 0.390 % on the schematic and 0.384 % after extraction. A PMOS-weighted candidate of fewer stages would then read 0.66 to 0.75 % against the 0.75 % target and miss at random.
     - medium
     - Each ring has its own ratio from its own draws (0.64/0.44 for ``ring_nmos``, 0.384/0.390 for ``ring_pmos``), and a candidate whose ring has none is refused before any run.
     - ``tests/test_sizing.py``: 0.44 % reads 0.64 % for ``ring_nmos`` and 0.390 % reads 0.384 % for ``ring_pmos``, a ring without its own ratio fails, and the limit is tested just inside and just past for each ring. In the run ``faster`` the chosen 31-stage ring read 0.471 % on the schematic and 0.464 % with its own ratio, and its extracted 24-sample draw ``mismatch_p31`` reads 0.340 % (``doc/ring_pmos_study.md``, Mismatch).
   * - R16
     - The guard-ring fault ``guard_ring_deleted`` patches the channel code that both channels share, so every ring loses its guard ring and ``make guard-rings`` stops at ``ring_nmos``. The count on the monitor's GDS never runs under a fault, so a monitor check that read the wrong cell or file would still pass.
     - low
     - The monitor has its own fault, ``monitor_guard_ring_pmos``: a patch that takes the guard ring from ``ring_pmos`` alone, and an entry whose command counts the rings on the monitor's GDS alone and must print ``no closed guard ring around inverter_row_ring_pmos``.
     - The fault entry in ``signoff/ring_monitor.toml``. ``tests/test_monitor.py`` applies the patch to a copy, builds the monitor's GDS there and shows that the count fails, names ``ring_pmos``'s oscillator alone and still counts one ring around ``ring_nmos``'s. On the clean GDS, ``make guard-rings`` counts one ring around each of the two oscillators of ``ring_monitor``.
