Design review
=============

The table below lists every failing case found in the design of rowbase, in
its plan, its cells, its characterisation, its checks and its block flow,
with the severity of each, the fix or the reason for none, and the test,
check or run that covers it. A change that alters the architecture is read
by one fresh reviewer, and the cases found are added as new rows. Rows are
numbered in the order in which they were found.

.. list-table:: Failing cases and their fixes
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The locked decap rows fail until ``rb_decap_4`` is drawn. Under a
       project key they keep CI failing, and under their real keys the run
       never reaches PASS, so a rule of adding cells only after PASS can
       never be met.
     - high
     - A failing item of a part not yet built is listed in signoff/pending
       under its own key with the stage that brings it (for example
       ``rowbase:spec:decap_capacitance``, with ``rb_decap_4`` drawn in stage
       0.2). A stage is done at SIGNOFF OPEN when every pending row names a
       later stage. A release needs PASS and an empty list.
     - CI at every stage prints the verdict (SIGNOFF OPEN at stage 0.1) and
       the pending list.
   * - 2
     - The first budgets were set for 8 cores. On the 2 cores of CI the
       parallel ngspice work takes four times as long, and the whole run goes
       past the 60 minutes allowed.
     - high
     - Every budget is stated for 2 cores and they sum to 50 minutes.
       The largest step of a characterisation run is a thousandth of its
       window, up to 10 ps (row 119).
     - A whole CI run is timed with ``taskset -c 0,1``. The stage 0.1 time is
       in the log of .ci/run and in the issue's closing note. The run is
       timed again at stage 0.2.
   * - 3
     - Taps spaced as ``tapcell -distance 36`` land 72 um apart inside the
       rows, and nothing ties the row ends. A device at the start of an MX
       row is then far beyond the 20 um of LU.a and LU.b.
     - high
     - ``rb_tap`` is also the endcap at both ends of every row, and
       ``tapcell -distance 18`` places more taps inside the rows. The placed
       pattern and the largest gap between ties are given once, in the tap
       interval section of docs/template.md.
     - Block DRC with LU.a and LU.b in signoff's routed check on the block of
       block/flow.tcl, which passes in every CI run (the latch-up rules run
       in the kit's main and extra decks). tests/block_taps.test reads the
       taps from build/block/final.def and holds them to docs/template.md.
   * - 4
     - No single pair of NWell and pSD edge heights lets one cell hold both
       ties. Magic's ``ntap`` type also writes nBuLay, which breaks NBL.a and
       NBL.b.
     - high
     - ``rb_tap`` has its own implant drawing, three sites wide. The NWell
       tie is drawn as ``nsd`` under a closed hole in pSD, and the substrate
       tie as ``psd`` on its own pSD island. The CDL keeps ``ntap1`` and
       ``ptap1``.
     - signoff drc on ``rb_tap``, and signoff abutment of ``rb_tap`` with
       every drawn cell in every pair and flip. Both pass at stage 0.1.
   * - 5
     - The decap rows are meant at 1.2 V, but a bench fed from ``vdd`` sees
       1.08 V at the slow corner. A decap that leaks over 1 nA at 1.2 V and
       125 C could then pass.
     - medium
     - Both decap rows carry ``at = {vdd = 1.2}`` in the locked limits.
     - signoff spec rows ``decap_capacitance`` and ``decap_leakage``, once
       ``rb_decap_4`` exists in stage 0.2. Pending now.
   * - 6
     - Generated views were written straight to their committed paths, so
       the rebuilt check compared a file with itself and could never fail.
     - high
     - Every generated view is written under build/. ``make views`` copies
       build/lef/rowbase.lef to lef/rowbase.lef, and a ``[[rebuilt]]`` pair
       in signoff/rowbase.toml compares the two.
     - signoff's rebuilt check, and the planted fault
       tests/faults/committed_lef_edited.patch, which edits the committed
       LEF and must make rebuilt fail (signoff's faults check, every CI run).
   * - 7
     - Mapping alone does not place every row cell (``rb_buf_2``,
       ``rb_antenna``, ``rb_fill_1``, a tie-high) in the block, so signoff's
       routed check would fail at stage 0.3 although each cell passed before.
     - high
     - The block flow places one spare of each logic cell with its inputs on
       the tie cells, an ``rb_antenna`` on each block input and one fixed
       ``rb_fill_1``.
     - signoff routed (``uses/CELL`` items) and the readiness report's cell
       counts, with the block flow of issue 4 and stage 0.3. Not built yet.
   * - 8
     - With 0.28 um rails, a Via1 landing on the 2.73 um track sits 0.175 um
       from the rail against the 0.18 um of M1.b, so only five tracks take an
       access point.
     - medium
     - Rails are 0.26 um wide. The gap becomes 0.185 um and all six tracks
       take a Via1.
     - signoff drc on the drawn cells, and the pin-access check
       (``make pin-access``), which finds four to five points on every
       rb_inv_1 pin and three on each tie output.
   * - Issue 9, case 1
     - Row edges alternate between two track phases because a row is 7.5
       pitches high. Tracks laid from the die edge match the cells only when
       the core starts at an even multiple of 3.15 um. A core that starts
       one row higher puts every pin 0.21 um off its track, and the
       project's single floorplan would never show it.
     - high
     - tech/tracks.tcl computes the Metal1, Metal3 and Metal5 offset from the
       bottom edge of the lowest R0 row, and the vertical offset from the
       core's left edge. docs/template.md states the rule.
     - tests/tracks.test: floorplans whose core starts 3.15, 6.30 and
       9.45 um above the die, each checked for the template's tracks in
       every N and FS row, in the cells' own frame.
   * - 10
     - One load grid serves every cell and stops at 0.3 pF, and the
       Liberty gives every logic cell ``max_capacitance`` 0.3. The kit's
       buf_2 goes to 0.6 pF and inv_4 to 1.2 pF, so rb_buf_2 and rb_inv_4
       of stage 0.2 would get a half and a quarter of their kit cells'
       limit.
     - medium
     - Not fixed in stage 0.1, whose only logic cell is a one-drive
       inverter. Stage 0.2 gives each cell a load grid scaled with its
       drive, bounded by its kit cell's last load, and takes
       ``max_capacitance`` from it. Listed as
       ``todo:char:load_grid_by_drive``.
     - A char test that rb_inv_4's grid and ``max_capacitance`` reach
       1.2 pF, then signoff liberty and arcs (stage 0.2).
   * - 11
     - An antenna cell's input is a diode with diffusion area only. The LEF
       post-pass refused such an input, the decks loaded no diode models,
       and an input with no arc got no capacitance.
     - medium
     - The LEF post-pass takes diffusion area alone on the input of a
       ``CORE ANTENNACELL``, and every deck loads cornerDIO.lib of its
       corner. Input-only pins get a charge-over-swing run with rb_antenna
       in stage 0.2, listed as ``todo:char:input_only_pins``.
     - tests/lef_post.test ``antenna_cell_input``; the capacitance run in
       stage 0.2.
   * - 12
     - A datasheet of a cell with two inputs kept only the last input's arc
       and capacitance, without saying which.
     - medium
     - The datasheet has a row for each arc and edge and a capacitance for
       each input, each named by its pins.
     - tests/datasheet.test ``two_inputs`` on the kit's sg13g2_nand2_1.
   * - 13
     - Both tie cells hold their output transistor's gate with a
       diode-connected device only, so after power-up the gate settles by
       subthreshold conduction, which the DC tie bench does not see. In a
       transient with a 100 ps VDD ramp and the 10 uA load from the start
       (benches/tie_power_up.sp, run by ``tclsh benches/tie_power_up.tcl``
       on the extracted cells),
       rb_tiehi was 24.1 mV below VDD 20 ns after the ramp and 18.7 mV after
       2 us at typ_1p20V_25C, and 38.8 mV and 26.2 mV at slow_1p08V_125C.
       The DC bench gives 17.8 mV and 24.6 mV.
     - low
     - Not fixed. Both corners stay under the 50 mV limit from 20 ns
       after the ramp on, and no specification row sets a limit on the
       level after power-up, so the figures stand in the README's tie
       section and no pending row is kept for them. A tie cell whose output
       gate is driven actively, as the kit's four-transistor cell does,
       would settle faster.
     - ``tclsh benches/tie_power_up.tcl`` (a study, not a gate), figures in
       README.md.
   * - 14
     - The datasheet's delay was compared with the Liberty at a grid point
       that the same deck made, so a wrong threshold in the characteriser's
       deck moved both and the test still passed.
     - low
     - benches/inverter_delay.sp, a deck written apart from the
       characteriser, measures rb_inv_1 and sg13g2_inv_1 at the datasheet's
       point.
     - tests/datasheet.test ``delay_second_simulation``, within 5% edge by
       edge at both corners.
   * - 15
     - docs/template.md gave the plan's tap figures, which the placed block
       does not have.
     - low
     - The guide gives the placed pattern and the largest gap between ties,
       as read from the routed block's DEF, and no other document repeats
       them.
     - tests/block_taps.test reads the taps from build/block/final.def.
   * - 16
     - ``tclsh char/char.tcl CORNER CELL`` wrote a library file with that
       cell alone, which make then took as up to date.
     - low
     - A run of some cells writes build/char/CORNER/some_cells.lib.
     - tests/char.test ``some_cells_own_file``.
   * - 17
     - The spare decks tried after "timestep too small" and the one-thread
       line of every run folder had no test.
     - low
     - tests/pool.test runs the pool with a stand-in ngspice.
     - tests/pool.test: spares tried once each in order, a third failure
       fails the job, other errors are not retried, and .spiceinit ends
       with ``set num_threads=1``.
   * - 18
     - Only the datasheet's delays had a second source. Swapping the rise
       and fall slews or doubling the pin capacitance in char/datasheet.tcl
       left every test passing and docs/cells/rb_inv_1.md wrong.
     - medium
     - Each kind of datasheet figure is compared in both columns (rowbase
       cell and kit cell) at one point: slews with benches/inverter_delay.sp,
       pin capacitance with benches/inverter_input_cap.sp (constant-current
       charging) and with a hand figure from the kit's model card, leakage
       with benches/inverter_leakage.sp, the tie levels with
       benches/tie_sweep.sp, and the kit's Liberty note with OpenROAD's
       timer. The hand figure runs high, because it charges the whole oxide
       over the swing, and the datasheet gives 0.82 (rb_inv_1) and 0.81
       (sg13g2_inv_1) of it, so its window is 0.7 to 1.0.
     - tests/datasheet.test, and the planted faults datasheet_slews_swapped
       and datasheet_capacitance_doubled in signoff's faults check. Not
       caught: rb_inv_1 and sg13g2_inv_1 give equal leakage and delays
       within 0.2%, so a swap of the two columns shows only in the
       capacitance and tie rows.
   * - 19
     - The largest-capacitance picks of char/char.tcl, over side states and
       over arcs, had no test. Turning max into min made every capacitance
       0 and every test still passed.
     - medium
     - ``char::corner`` is split into ``char::leakage``, ``char::arc_jobs``,
       ``char::worst_states`` and ``char::liberty_arcs``, and both picks are
       tested on made-up run results with unequal values in both orders.
       The Liberty written before and after the split was byte-equal.
     - tests/char.test ``side_state_capacitance_largest`` and
       ``arc_capacitance_largest``, with the planted faults
       char_capacitance_min and char_pin_capacitance_min.
   * - 20
     - The LEF post-pass's height check was tried at 3.20 um only, so a
       tolerance loosened to 0.049 um passed every test.
     - low
     - Cases one 0.005 um grid step under and over the 3.15 um row, both
       refused. The exact height passes in ``width_1p440``.
     - tests/lef_post.test ``height_3p145`` and ``height_3p155``, with the
       planted fault lef_height_tolerance.
   * - 21
     - char/grid_study.tcl had no tests and wrote only into build/, and
       docs/characterisation.md gave its figures without the run.
     - low
     - The study is in procedures with an output folder, its 2 ps cut-off
       is one variable, and the guide names the two runs that made its
       tables.
     - tests/grid_study.test, with the planted fault grid_study_cutoff.
   * - 22
     - benches/kit_tie_level.tcl assumed that both libraries put the output
       port first, and had no tests.
     - low
     - Each instance line follows its netlist's port order, and a netlist
       that is missing, garbled or has no single output fails.
     - tests/kit_tie_level.test, with a case netlist whose ports come in
       another order.
   * - 23
     - tests/tracks.test built rows bottom-up only, so the pick of the
       lowest R0 row and the leftmost start was never tried.
     - low
     - Cases with rows in other orders and starts. tech/tracks.tcl also
       refuses a row that no single track grid serves, because the phase
       is taken modulo the pitch and a wrong pick would otherwise not show.
     - tests/tracks.test, with the planted fault tracks_first_row.
   * - 24
     - block/merge_gds.py skipped its pin-label check when the DEF had no
       PINS section.
     - low
     - A DEF with no PINS section, no END PINS, an unnamed entry, a count
       that differs from the pins listed, or no pin at all fails.
     - tests/merge_gds.test, with the planted fault
       merge_gds_no_pins_passes.
   * - 25
     - tests/datasheet.test and tests/block_taps.test read build/ without
       rebuilding, so ``make unit`` could pass on stale files, and the char
       and datasheet tests wrote into the checkout's build/.
     - low
     - ``make unit`` builds first, every read of build/ in a test goes
       through ``require_built`` (tests/built.tcl), which fails on a file
       that is missing or older than its sources as the Makefile sees them,
       and tests write only under a temporary folder.
     - tests/built.test, and the ``require_built`` calls in the datasheet
       and block_taps tests.
   * - 26
     - The pin-access check counted every Metal1 point with a via up on a
       track crossing. OpenROAD also offers crossings where the Via1
       landing is not inside the pin, so rb_nand2_1 Y got 6 points and
       rb_aoi21_1 Y 5 against hand counts of 5 and 4, and a pin with one
       true point and one such point would pass.
     - medium
     - A point counts only when a 0.21 by 0.29 um landing (V1.a, V1.c,
       V1.c1), upright or turned, is covered by the union of the pin's
       Metal1 rectangles in the placed cell. A pin with points and no
       Metal1 rectangle fails.
     - tests/pin_access.test (landing and count_landing cases on
       hand-written rectangles, landing_off_pin on
       tests/cases/pin_access/landing.lef), with the planted fault
       pin_landing_ignored.
   * - 27
     - rb_aoi21_1 does not fit four sites (0.667 of the kit's area). The
       PMOS row needs four contacted columns in every gate order, 2.04 um
       against 1.92 um, and no other arrangement worked through fits
       (docs/template.md, rb_aoi21_1).
     - low
     - None within the rules: the cell takes five sites, 0.833 of the
       kit's area, as the kit's widths give.
     - tests/template.test (three_gates_in_four_sites), and signoff's drc,
       abutment and lvs on the five-site cell.
   * - 28
     - The planted cut of rb_nand2_1's series node also breaks Act.c
       (0.23 um of diffusion beside a gate), because the gates are 0.38 um
       apart and a cut between two such extensions needs 0.67 um. A fault
       judged by the whole run would then be caught by drc as well as lvs.
     - low
     - None for the cell. The fault is judged by the lvs item of
       rb_nand2_1 alone (fails = "lvs:rb_nand2_1"), whose message names
       the split series node.
     - signoff's faults check, entry nand2_series_node_cut.
   * - 29
     - Every cell with a function in char/cells.tcl went into the library's
       Liberty, so a cell added there before its layout broke ``make char``.
     - low
     - The library run takes its cells from ``RB_CELLS``, which make sets to
       ``$(CELLS)``.
     - tests/char.test (library_cells_from_make).
   * - 30
     - No test simulated a multi-input arc a second time. A characteriser
       that gave every input the first input's tables passed every test.
     - medium
     - benches/nand2_delay.sp and benches/aoi21_delay.sp are compared with
       the Liberty within 1% at one point each (B to Y rise), where the
       other inputs, the other edge and, for rb_aoi21_1, the fastest side
       state lie more than twice the bound away. Icarus runs every input
       vector of both Verilog models against the Liberty function. Not
       caught by the bench: rb_aoi21_1's two slow side states of B, 1.1%
       apart; tests/gates.test (liberty_slowest_side_state) checks that
       pick against the characteriser's own run logs only.
     - tests/gates.test, with the planted fault char_first_arc_tables.
   * - 31
     - Datasheet ratios above 1.00 had no stated cause, and the hand
       capacitance figure held a stack's inner nodes fixed. With a side
       input on, an inner node follows the output, so its overlap
       capacitance is doubled as the drain's is, and without it
       sg13g2_a21oi_1 A2 came to 0.99 of the hand figure.
     - low
     - Each sheet lists the differences between the two extracted
       netlists that point towards each ratio above 1.00, and the hand
       figure counts an inner node that follows the output twice.
     - tests/datasheet.test (the cause, ratio_limit, ratios_have_causes and
       capacitance_hand_gates cases).
   * - 32
     - Pin strips over all five tracks of their column added input
       capacitance and coupling to Y. With B of rb_aoi21_1 over five
       tracks, ``make datasheets`` gave B 1.20 of the kit cell's
       capacitance and delays of 1.00 to 1.02 of the kit cell's.
     - low
     - A of rb_nand2_1 and B of rb_aoi21_1 cover three tracks. Their
       capacitance ratios fell to 0.96 and 1.05 and every delay of
       rb_aoi21_1 to 1.00 of the kit cell's, rounded.
     - ``make datasheets`` (docs/cells/rb_nand2_1.md and
       docs/cells/rb_aoi21_1.md) and ``make pin-access`` (three points
       each).
   * - 33
     - One load index up to 0.3 pF served every cell. rb_inv_4 and rb_buf_2
       reach an output slew of 2.5074 ns, the largest input slew of the
       grid, only past 1.2 and 0.6 pF at slow_1p08V_125C, so a table that
       stops at 0.3 pF would leave most of their range to extrapolation.
     - medium
     - A cell of drive D takes 1 and 5.6 fF, then D times each load from
       5.6 fF on, then added points at 5/3 of the last
       (docs/characterisation.md, Loads by drive). rb_buf_2 and rb_inv_4
       take one added point, 1.0 and 2.0 pF, where their slowest slews are
       3.103 and 3.102 ns. rb_inv_1 keeps its loads, as its issue asks,
       and its 1.954 ns at 0.3 pF is a listed miss in signoff/pending
       (``todo:char:inv_1_load_reach``).
     - tests/load_reach.test (the cases at each limit, built_reach on the
       built slow Liberty), with the planted fault char_loads_unscaled.
   * - 34
     - With only 1 fF kept below the scaled loads, the first load interval
       of a drive-4 cell (1 to 22.4 fF) bends: 6.7% worst interpolation
       error in ``tclsh char/grid_study.tcl rb_inv_4`` on sg13g2_inv_4's
       extracted netlist renamed to rb_inv_4, before the cell was drawn.
     - low
     - A cell of drive above 1 keeps 5.6 fF as well. On the drawn cell the
       worst error between loads is 3.2% (5.6 to 22.4 fF), against 16.7%
       on the kit's drive-4 grid. Without 5.6 fF, the drawn cell gave 7.1%
       at typ_1p20V_25C and 6.8% at slow_1p08V_125C between 1 and 22.4 fF,
       in a review probe that ran ``study::run rb_inv_4 library`` with that
       point left out (a script outside the repository).
     - ``tclsh char/grid_study.tcl rb_inv_4`` and ``tclsh
       char/grid_study.tcl rb_inv_4 kit`` (docs/characterisation.md).
   * - 35
     - The plan first counted 980 transients for stage 0.2 on a 7 x 7
       grid (20 arc states at 49 points). On the library's grid it is 72
       points a state for the drive-1 cells and 88 for the two drive cells:
       752 transients a corner, 1,504 for both.
     - low
     - None needed. ``make char`` on a fresh clone, pinned to two cores,
       took 5 min 37 s with the cells drawn and extracted, within the 8
       minutes of the characterisation budget, so the grid is not capped.
     - ``taskset -c 2,3 /usr/bin/time -v make char`` (docs/characterisation.md,
       Run time).
   * - 36
     - The datasheets' comparison load of 23.4 fF lies on neither the
       scaled load index of rb_inv_4 and rb_buf_2 nor that of the kit's
       sg13g2_inv_4, so the check of datasheet delays against the Liberty
       at a grid point, and the note of the kit's own delays, could not run
       there.
     - low
     - A cell of drive D above 1 also gets delays and slews at D times
       23.4 fF, a point of both indices. Those are compared with the
       Liberty, and the kit note is given there.
     - tests/datasheet.test (delay_against_liberty_drivers,
       kit_liberty_note_drivers, drive_load_apart).
   * - 37
     - A width step in the diffusion halfway between two gates leaves the
       wider run 0.19 um past its own gate, against Act.c 0.23 um. In
       rb_buf_2 the kit's DRC deck reported Act.c at both steps.
     - low
     - ``rb::ndiff`` and ``rb::pdiff`` take the contact columns of a run,
       and a run that ends in an inner column stops Gat.d short of the gate
       beyond it, so the step lies next to the narrower run's gate.
     - tests/template.test (ndiff_run_to_inner and the other run cases),
       with the planted fault diff_run_step_centred;
       ``signoff run --only drc``.
   * - 38
     - A second ``rb::pin`` box under a name already given made Magic print
       "The selected label is already a port" and left the box a plain
       label, while the build still passed.
     - low
     - ``rb::pin`` makes a further box of a pin a port through the box,
       with the pin's number. rb_inv_4 paints its second Y strip with
       ``rb::paint_rect`` and joins it by metal, so its LEF port holds it.
     - tests/template.test (pin_second_box); ``make pin-access`` (rb_buf_2
       X 7 points, rb_inv_4 Y 11).
   * - 39
     - The issue asked for rb_buf_2 in four sites and rb_inv_4 in five.
       Neither fits: one strip needs 2.04 um for the buffer (four contacted
       columns, three gates) and 2.55 um for four fingers.
     - low
     - Both cells take the kit cells' widths, five and six sites, so their
       area is 0.833 of the kit cells'. docs/template.md gives the width
       chain and each other arrangement that was worked through on paper,
       with the rule that stops it.
     - tests/template.test (three_gates_in_four_sites,
       four_gates_in_five_sites); ``signoff run`` figures
       rb_buf_2.area_um2=7.56 and rb_inv_4.area_um2=9.072.
   * - 40
     - rb_buf_2's input A has 0.556 fF of wiring capacitance against the
       kit cell's 0.434 fF, and its first-stage output AN runs beside A's
       strip. At 0.19 um the coupling from A to AN was 0.323 fF.
     - low
     - AN rises 0.28 um from A's strip, which brings the coupling to
       0.244 fF (the kit cell's is 0.261 fF). A's capacitance is still 1.03
       and 1.04 of the kit cell's at the two corners, and the datasheet
       names the wiring on A as its cause. No further fix, because A's strip
       already covers only three tracks.
     - ``make datasheets`` (docs/cells/rb_buf_2.md); ``signoff extract
       signoff/rowbase.toml rb_buf_2 sg13g2_buf_2``.
   * - 41
     - No test compared most of the drive cells' datasheet figures with a
       second source. Only the delays at D times 23.4 fF were compared, with
       the Liberty. In a copy of the build whose two drive sheets had their
       23.4 fF delays raised by half, their slews swapped, their input
       capacitance doubled and their leakage halved, in both columns,
       tests/datasheet.test passed in full.
     - medium
     - benches/buffer_delay.sp is added, and the delays and slews of both
       drive sheets, in both columns and at both loads, are compared with
       the inverter or buffer deck, their input capacitance with
       constant-current charging, their leakage with an operating point in
       each state, and their slews at the drive load with the Liberty.
       rb_buf_2's rise and fall delays lie within 4% of each other, so the
       buffer deck does not show a swap of its delay rows: a listed miss.
     - tests/datasheet.test (delay_second_simulation_drivers,
       slew_second_simulation_drivers,
       capacitance_second_simulation_drivers, leakage_drivers,
       delay_against_liberty_drivers, buffer_delay_edges_close).
   * - 42
     - The pending row of rb_inv_1's reach named no later stage, so stage
       0.2 could not close under the rule that every pending row names one.
     - medium
     - The row names the more-drives stage, which brings an added point
       at 0.5 pF when rb_inv_1 is characterised beside its stronger drives.
       rb_inv_1 keeps its loads in this stage, as its issue asks.
     - signoff/pending; tests/load_reach.test (built_reach).
   * - 43
     - No test read ``max_capacitance``, the limit that the load rule sets.
       A writer that took it from the library's base loads (0.3 pF) passed
       every test.
     - medium
     - Two tests hold every logic output's ``max_capacitance`` to the last
       load of its cell's own index, on a made-up library and on both built
       Liberty files.
     - tests/load_reach.test (liberty_max_capacitance_own,
       built_max_capacitance), with the planted fault
       liberty_max_capacitance_base.
   * - 44
     - At the typical corner rb_inv_4 accepts 1.8 pF with no violation
       (slew 1.80 ns, ``max_capacitance`` 2.0 pF), where sg13g2_inv_4 fails
       its 1.2 pF limit. Only the slow corner's ``max_transition`` limits
       the drive cells.
     - low
     - docs/characterisation.md says that ``max_capacitance`` binds first at
       the typical corner and that a flow must time the slow corner as well.
       No change to the limit, because the slow corner's ``max_transition``
       holds every load within the tables' range.
     - An OpenROAD probe with ``set_load 1.8`` on each library's
       inverter; docs/characterisation.md (Loads by drive).
   * - 45
     - docs/characterisation.md said that the Verilog delays sit at 0.039 pF.
       The writer takes the middle of each cell's own index, 0.078 pF for
       rb_buf_2 and 0.156 pF for rb_inv_4.
     - low
     - The Models section gives 0.039 pF times the cell's drive.
     - verilog/rb_buf_2.v and verilog/rb_inv_4.v (their header lines).
   * - 46
     - The grid-study text said that both grids are scaled by the drive
       after the first point, but the library's grid keeps 5.6 fF and has
       the added point, and row 34's 6.7% came from a stand-in netlist.
     - low
     - The text names the two grids apart, and row 34 gives the drawn
       cell's figure without 5.6 fF with the run that made it.
     - docs/characterisation.md (Table grid).
   * - 47
     - built_reach judged only the cells that the Liberty held, so it
       passed on a Liberty without rb_buf_2 and rb_inv_4.
     - low
     - The test takes its cells from the ``[library]`` list of
       signoff/rowbase.toml, and a missing cell fails.
     - tests/load_reach.test (library_cells_listed, built_reach).
   * - 48
     - With no added point, an index scaled too far is never judged, so a
       cell given a wrong ``drive`` passed.
     - low
     - The reach check refuses a logic cell whose ``drive`` differs from
       the number that ends its name.
     - tests/load_reach.test (named_drive, drive_not_named).
   * - 49
     - The reach check took its target from the Liberty's own slew index,
       so a table whose slews stopped at 1.263 ns passed with a slew short
       of 2.5074 ns.
     - low
     - Each table's slew index must equal the library's.
     - tests/load_reach.test (short_slew_index).
   * - 50
     - The kit cells beside the drive cells ran as drive 1 in the
       datasheets, with longer windows than their rowbase cells, and a kit
       cell beside a drive of 13 or more would be refused its drive load.
     - low
     - sg13g2_buf_2 and sg13g2_inv_4 take the drive of their rowbase cells
       in char/datasheet.tcl. The kit column's input capacitance moved by
       0.005 fF at most.
     - ``make datasheets``; tests/datasheet.test.
   * - 51
     - ``filler_placement`` given rb_decap_4 and rb_fill_4, both four sites
       of CORE SPACER, placed only the first of them: in the block of
       block/flow.tcl, 68 rb_decap_4 and no rb_fill_4, which would leave a
       row cell out of the block. ``remove_fillers`` would also take the
       decaps out.
     - medium
     - The flow places decaps in a step of its own, after detailed
       placement: one rb_decap_4 at the left end of every gap of eight sites
       or more, FIRM, joined to the supplies by ``global_connect``. Then
       ``filler_placement`` fills with rb_fill_4, rb_fill_2 and rb_fill_1,
       widest first. The block holds 18 rb_decap_4 and 50, 8 and 10 fillers.
     - tests/block_cells.test (every_library_cell, decaps_and_wide_fill),
       with the planted fault block_decap_with_fillers; ``make block``.
   * - 52
     - A decap capacitance read from one supply ramp keeps the leakage in
       it: 3.6% high at the typical corner and 1.9% at the slow corner on
       sg13g2_decap_4.
     - low
     - benches/decap_dc.sp takes half the difference of a rising and a
       falling ramp of 10 mV about VDD, which cancels the leakage.
     - tests/decap.test (bench_against_ac), with the planted fault
       decap_bench_one_ramp.
   * - 53
     - The datasheet's netlist reader failed on the 1e15 ohm resistor by
       which Magic holds a floating net (sg13g2_fill_2), so a decap or
       filler sheet with a ratio above 1.00 would fail.
     - low
     - The reader skips a resistor of at least 1e12 ohm to ground. A wire
       resistor still fails.
     - tests/datasheet.test (cause_netlist_floating_net,
       cause_netlist_garbled).
   * - 54
     - A decap's one leakage state would be written as a ``leakage_power``
       group without ``when``, unlike the kit's sg13g2_decap_4.
     - low
     - The writer gives a decap ``cell_leakage_power`` only, with
       ``is_decap_cell``, ``dont_use`` and ``dont_touch``.
     - tests/char.test (decap_liberty, decap_liberty_opensta), with the
       planted fault liberty_decap_leakage_state.
   * - 55
     - ``rb::gate_contact_at`` stretched its pad across the whole gate. On
       a 1.03 um decap gate, the two pads between the rows would have come
       within Gat.b of the other row's gate.
     - medium
     - The pad covers only the 0.13 um of the gate nearest the contact,
       which is the whole of a short gate. The nine cells drawn before gave
       an empty XOR of their GDS with the old and new template.
     - tests/template.test (long_gate_contact_left, long_gate_contact_right,
       long_gate_contact_middle); ``signoff run --only drc``.
   * - 56
     - Judged by its DC figure alone, a decap whose drains float on one
       side (27.11 fF) would beat the drawn one (24.41 fF), but at 1 GHz it
       holds 25.07 fF at the typical corner and 23.06 fF at the slow
       corner, because each floating drain charges through its channel.
     - low
     - rb_decap_4 contacts both sides of each gate. The sizing study prints
       the 1 GHz figure beside the DC one.
     - ``tclsh tests/cases/decap_sizes/run.tcl`` (docs/template.md,
       rb_decap_4).
   * - 57
     - The hand check of the decap bench (0.6 to 0.9 of a figure from the
       gate area and the oxide) was set on sg13g2_decap_4 before rb_decap_4
       was drawn, and the AC run shares the bench's PSP charge model, so
       only the loose hand figure is independent of it.
     - low
     - None beyond the two checks. The drawn cell lies at 0.73 of its hand
       figure, inside the window, and a doubled or halved figure fails it.
     - tests/decap.test (bench_against_hand, factor_two).
   * - 58
     - The LEF's antenna areas came from Magic through layout/lef_post.tcl
       and were never measured, so the post-pass could write any number.
     - medium
     - checks/antenna_areas.py measures each signal pin's gate and
       diffusion area from the GDS with KLayout and the kit's layer
       numbers, and compares it with the LEF within 0.00001 um2. Every area
       on the 0.005 um grid is a whole number of 0.000025 um2, so one grid
       square of error fails and the LEF's printed rounding does not.
     - ``make antenna-areas`` (in ``make test``); tests/antenna_areas.test,
       with the planted fault antenna_gate_area_halved.
   * - 59
     - Where a gate splits an Activ shape, the whole contacted shapes give
       1.5066 um2 for rb_inv_1 Y against Magic's 0.6324 um2.
     - medium
     - Diffusion is measured as the pieces of Activ less GatPoly that a
       contact of the pin's net lands on, as Magic counts it. An
       uncontacted node between two series gates belongs to no pin.
     - tests/antenna_areas.test (split_by_gate, series_node), with the
       planted fault antenna_whole_activ.
   * - 60
     - Magic writes every label to the Metal1 text layer, so an internal
       label would be taken for a pin that the LEF lacks.
     - low
     - Only a label on a Metal1 pin shape counts as a pin (seen in a probe
       of Magic 8.3.629).
     - tests/antenna_areas.test (internal_label, label_without_pin).
   * - 61
     - A pin's area is the sum over all its devices, and code that took one
       device would pass a test with one device.
     - low
     - The test cells have gates and drains of 0.40 and 0.74 um in both
       orders, and each single device's area fails.
     - tests/antenna_areas.test (sum_both_orders, sum_one_device), with the
       planted fault antenna_largest_piece.
   * - 62
     - A tapless cell holding only a ``dantenna`` fails signoff's lvs ("port
       VSS lacks 1 dantenna anode", an untied substrate), because signoff
       ties a tapless cell's substrate to VSS only when the cell holds a
       MOS.
     - high
     - rb_antenna carries its own substrate tie on a pSD island, the second
       exception to the tapless rule (docs/template.md).
     - ``signoff run --only lvs,drc,abutment`` on rb_antenna, with the
       planted fault antenna_without_tie.
   * - 63
     - ngspice's transient of the kit's dantenna model stalls once the
       junction passes 3 n Vt in reverse. A ramp of rb_antenna's A ran for
       half an hour and gave 1.40 fF rising and 0.17 fF falling.
     - high
     - An input that starts no arc gets charge over swing from AC runs at
       25 levels from 0 to VDD, summed by Simpson's rule.
     - tests/antenna.test (capacitance_hand_*), tests/char.test
       (input_values_*), with the planted fault
       char_input_charge_half_steps.
   * - 64
     - The dantenna model's breakdown fit gives 88.6 pA of reverse current
       at 1.2 V and a stored charge that adds 0.03 fF at typ_1p20V_25C and
       0.19 fF at slow_1p08V_125C to A's capacitance.
     - medium
     - None in the cell, because the figure is the model's. The hand window
       includes the stored charge, and docs/characterisation.md says so.
     - tests/antenna.test; tests/datasheet.test (antenna_capacitance_hand).
   * - 65
     - signoff's arcs and logic checks simulate nothing for a cell without
       arcs or outputs, so rb_antenna's capacitance and leakage have no
       sign-off check.
     - medium
     - The project's hand windows hold both corners, in both datasheet
       columns.
     - tests/antenna.test, tests/datasheet.test.
   * - 66
     - An antenna cell draws nothing from VDD, and the characteriser refused
       every leakage of zero.
     - medium
     - The leakage counts the input sources' power as well, and a zero is
       accepted only with every input low.
     - tests/char.test (leakage_*), with the planted fault
       char_leakage_zero_any_state.
   * - 67
     - The planted fault tap_without_ptap (rb_tap's substrate tie without
       contacts) no longer fails signoff's routed check once the block holds
       an rb_antenna. Its own substrate tie ties the block's substrate, so
       the body comparison of LVS passes, and the kit's LU.b counts the
       tap's uncontacted P+ diffusion as a tie. A block whose taps lost
       their contacts would pass sign-off with one tie in the whole block.
     - high
     - None yet. The fault stays in the list as a listed miss, with the
       pending row ``rowbase:faults:tap_without_ptap``. The readiness report
       of a later stage (``todo:report:readiness``) is to measure the
       distance from every device to a contacted tie.
     - ``signoff run signoff/rowbase.toml`` (faults: "no item of routed went
       from pass to fail" for tap_without_ptap).
   * - 68
     - ABC asserted on the project's Liberty (``Scl_LibertyScanTable``):
       the tables of rb_buf_2 and rb_inv_4 have 11 loads under a template
       of 9, which OpenSTA and signoff's liberty check accepted.
     - high
     - The Liberty writer gives each table size a template of its own
       (``delay_template_8x11``). The figures are unchanged.
     - tests/load_reach.test (liberty_template_sizes, built_template_sizes,
       template_misfits_found); tests/synth.test (synth_again); planted
       fault liberty_one_template.
   * - 69
     - ``write_verilog`` writes an unmapped gate as an ``assign``, so a text
       scan of the netlist for instances would miss it.
     - medium
     - The cell check reads the netlist back into Yosys and takes each
       cell's type from the RTLIL dump.
     - tests/synth.test (check_expression, check_internal_cell).
   * - 70
     - The proof compares the netlist with the RTL, so a bug in the RTL
       itself is not caught by it.
     - medium
     - None in the proof. The planted fault is in the mapping script, where
       a fault is caught, and the RTL's function is stated in docs/block.md.
     - tests/synth.test (mapped_proven), with the planted fault
       synth_gt_lt_swapped.
   * - 71
     - A failed ``sat -verify`` ends Yosys inside a Tcl script, and a
       simulation that stops early could pass.
     - medium
     - Yosys runs as its own process and only its SUCCESS line passes. The
       simulation must give exactly 65,536 vectors, in order.
     - tests/synth.test (prove_no_verdict, prove_short_bench,
       prove_long_bench, prove_repeated_vector).
   * - 72
     - A block that routes at a high utilisation can lack rb_decap_4 (from
       90%) and rb_fill_4 (at 95%), so signoff's routed check fails there
       although its DRC and LVS pass.
     - medium
     - The default target stays at 70%, where every row cell is placed.
       docs/block.md lists the sweep and the missing cells.
     - ``make block-sweep``; tests/block_cells.test (every_library_cell) on
       the default block.
   * - 73
     - A spare input tied to a rail in place of its tie cell routes without
       a violation.
     - medium
     - tests/block_spares.test reads every spare input's net from the
       routed DEF and needs exactly one tie output as its driver.
     - tests/block_spares.test (block_spares), with the planted fault
       block_spare_input_on_rail (signoff's routed LVS fails on it too).
   * - 74
     - A tap count estimated from the tap distance undercounts the places
       of ``tapcell``, so a core sized from it can exceed its target.
     - low
     - The flow counts the taps after ``tapcell`` and widens the rows a site
       at a time until the target holds.
     - tests/block_floorplan.test (block_utilisation).
   * - 75
     - Global placement leaves an antenna cell anywhere inside its input
       net's bounding box, up to 22 um from its pin.
     - low
     - Each antenna cell starts at the core point nearest its pin before an
       incremental global placement. The flow prints the largest distance
       (11.60 um).
     - ``make block`` (the flow line "antenna cells at most").
   * - 76
     - No test shows the unreachable-pin list catching a real unreachable
       terminal, because the block has none.
     - low
     - The tests first checked only the list's format, a missing list and
       that each listed instance exists. The cases of row 89 then showed
       that the list could not catch a real terminal, and the flow was
       changed there.
     - tests/block_unreachable.test (row 89).
   * - 77
     - tests/block_taps.test measured only the gaps between the taps of a
       strip, so a row without endcaps, or whose first tap lay 30 um from
       its start, passed, and a strip with one tap had no gap.
     - medium
     - A row's two ends count as places of each of its strips, so an end
       segment over 20 um fails, and so does a row of more than 20 um with
       no tap.
     - tests/block_taps.test (strip_row_ends, strip_one_tap,
       block_strip_gaps).
   * - 78
     - The plan places one fixed rb_fill_1 before filler insertion (the
       architecture's Block section and row 7 of the plan's review). The
       flow places none, and nothing in it stops on a missing row cell, so
       rb_fill_1, rb_fill_2, rb_fill_4 and rb_decap_4 are in the block only
       where its gaps happen to hold them (row 72).
     - medium
     - No fixed rb_fill_1 is placed, and the architecture no longer asks
       for one. The readiness report gates the count of every row cell,
       signoff's routed check and tests/block_cells.test fail a default
       block that lacks one, and each sweep line names the row cells that
       its block lacks (row 93).
     - tests/block_cells.test (every_library_cell); ``make readiness``;
       ``make block-sweep``.
   * - 79
     - The capacitance method of an input without an arc gives
       sg13g2_antennanp 1.976 fF at the typical corner, 83% above the
       1.080 fF of the kit's Liberty and 18% above the top of its
       ``rise_capacitance_range``. The hand window uses the same junction
       formulas, so it does not test the method.
     - medium
     - None yet. docs/characterisation.md states the gap and that its cause
       is not found.
     - tests/antenna.test (the windows); an awk over the kit's typical
       Liberty.
   * - 80
     - Nothing in the project runs ``check_antennas`` on the routed block,
       although the flow adds an rb_antenna on every input. A run of it on
       build/block/final.odb found 0 net and 0 pin violations.
     - low
     - None yet. The readiness report of a later stage
       (``todo:report:readiness``) reports ``check_antennas``.
     - An OpenROAD probe of ``check_antennas`` on the routed database.
   * - 81
     - docs/block.md said that the block's utilisation counts cells as
       signoff's placement figure does, a figure of signoff's block kind
       that this project of kind cells never produces.
     - low
     - The comparison is dropped.
     - docs/block.md (Floorplan).
   * - 82
     - A gate input tied straight to VDD, by a Metal1 strap from the pin of
       spare_rb_inv_1/A to the VDD rail drawn as special wiring, passes
       signoff's routed DRC and LVS (15 of 15 items).
     - high
     - The readiness report fails any input pin on a POWER, GROUND or
       special net, on a signal net that no output or block input drives,
       or on no net, and names it.
     - ``make readiness`` (in ``make test``); tests/readiness.test; the
       planted fault block_input_tied_to_vdd ("readiness: FAIL input
       spare_rb_inv_1/A is on the POWER net VDD").
   * - 83
     - rb_decap_4's gates sit on the rails by design and must not trip the
       rule of inputs on rails.
     - low
     - None needed. The decap's gates are inside the cell and it has no
       input pins, so the rule reads none of them. The block with 12
       rb_decap_4 passes (286 input pins, none failing).
     - ``make readiness`` on the block.
   * - 84
     - The tie distance of LU.a and LU.b, as the kit's deck measures it,
       counts uncontacted P+ diffusion as a tie (row 67).
     - high
     - The readiness report measures from every device's diffusion to the
       nearest tie whose contact lies under its rail's Metal1, in the same
       merged NWell or substrate strip. With tap_without_ptap it fails
       ("no contacted tie in the substrate strip"). On the block the
       largest distance is 9.05 um, and the hand check from the DEF's tap
       places (a widest gap of 18.24 um between tie centres, so 9.12 um at
       most) agrees.
     - ``make readiness``; the planted fault tap_without_ptap_readiness.
   * - 85
     - No test reads a density report of the kit's deck with a marker in it;
       checks/readiness_density.py was run only on the block's own report,
       and the kit's deck gives figures only for the rules that it flags.
     - low
     - The density figures are reported, not gated, and nine flagged rules
       are listed in signoff/pending (``todo:readiness:density``). The
       reader got tests of its own on the kit's deck run over generated
       layouts (row 88).
     - ``make readiness`` (docs/readiness.md); tests/readiness.test
       ``density_*``.
   * - 86
     - On the synthesised block rowbase takes 2.23 times the kit's core area
       at 70% (1,560.38 against 698.54 um2) and 2.00 times at the highest
       utilisation that routes, although each cell is 16.7% smaller. With
       five logic cells Yosys maps the RTL to 137 cells (810.43 um2), where
       the kit's library gives 45 (484.41 um2) with XNOR2, XOR2, NAND4 and
       A221OI among them. The same 137 cells at the kit's sizes would take
       972.52 um2, of which rowbase's figure is 0.833.
     - high
     - None in this stage: the library needs more logic functions (XOR2,
       XNOR2, NAND3, NAND4, wider AOI), which the more-cells stage brings.
       ``todo:study:block_area_against_kit`` in signoff/pending. The delay is
       5% and 6% shorter than the kit block's at the two corners, and the
       logic's leakage 21% higher.
     - ``make kit-block`` (in ``make test``), ``make block-timing``
       (docs/block.md, Against the kit's library).
   * - 87
     - The antenna reader had never seen a report with a violation in it
       (``todo:readiness:antenna_format``). On a real report of a routed
       case it would have listed the clean pin ``d_high/A`` of a violating
       net, because ``check_antennas`` lists every gate pin of a violating
       net, clean ones too. The report has no count or closing line, so a
       cut report could have read as fewer violations.
     - medium
     - A pin counts only where one of its ratios is marked VIOLATED. The
       reader follows the report's block structure (net, pin, layer, ratio
       and required lines, blank lines after each layer and pin) and holds
       the nets and pins that it read to the tool's own counts (ANT-0002
       and ANT-0001), beside the per-net ``ant::check_net_violation``
       query. Read alone, without the counts, a report cut exactly between
       whole nets looks whole, and an empty file reads as a clean block;
       checks/readiness.tcl always has the counts. The antenna item is
       reported in the readiness report and gated nowhere in the project,
       and signoff's cells checks leave antennas out.
     - tests/readiness.test ``antenna_*`` on the committed report of
       tests/fixtures/readiness_antenna (made by
       tests/cases/readiness_antenna/route.tcl), the routed case in
       OpenROAD and the whole readiness report on it, a garbled report and
       four cuts; the faults ``readiness_antenna_*`` and
       ``readiness_report_antenna_net_rows``.
   * - 88
     - checks/readiness_density.py had no tests of its own, and a density
       rule of the kit's deck that did not run vanished from the report
       unnoticed: the rules were taken from the run's log, and the deck's
       exit status was not read.
     - medium
     - The rule list is read from the kit's density.drc, names built in
       loops included (37 rules), and the report fails unless each one ran.
       The markers must match the rules that run_drc.py names as violated,
       and a failed run must name one. A missing, garbled or cut report
       fails. The deck's 800 um window rules (AFil.g2, AFil.g3, M1Fil.h to
       M5Fil.k) flag nothing on a block of 50 um, so their place under
       "Not flagged" means that they had no window to judge.
     - tests/readiness.test ``density_*``: the kit's deck on generated
       layouts with Metal1 at 34.9% and 35.1% (M1.j, at least 35%) and
       Metal3 at 60.1% and 59.9% (M3.k, at most 60%), a deck copy that
       skips TM2.d, and missing, garbled and cut reports; the faults
       ``readiness_density_*``.
   * - 89
     - The unreachable-pin list could never catch a real unreachable
       terminal. With OpenROAD 26Q2 a terminal without an access point
       stops ``detailed_route`` with DRT-0073, and an instance whose points
       combine into no pattern stops it with DRT-0087 and then DRT-0085.
       Both happen before any access point reaches the database, so the
       flow stopped without writing the list.
     - medium
     - ``route_and_write`` keeps the router's messages, lists each terminal
       that DRT-0073 names and each signal terminal of an instance that
       DRT-0087 names, writes the list and then stops. After a completed
       route it adds every terminal without a preferred access point; that
       path has still not been seen with a terminal in it. The router names
       one instance for each group that it takes as alike, so other
       instances with the same fault may go unlisted.
     - tests/block_unreachable.test (``blocked_pin``: rb_inv_1 with a Metal2
       obstruction over A; ``clashing_pins``: rb_nand2_1 with A and B cut
       to 0.21 um squares 0.18 um apart; ``messages_*``); the faults
       ``block_unreachable_*``.
   * - 90
     - block/kit_flow.tcl had no test that it routes.
     - low
     - A test runs the kit flow on build/kit_block/mapped.v in a scratch
       folder and needs exit 0, the routed line with 0 violations, the
       written database and its row cell line.
     - tests/kit_block.test (``kit_routes``, which runs block/flow.tcl on
       the sg13g2 platform since row 102); the fault ``flow_no_tracks``.
   * - 91
     - RB_TIE_HIGH and RB_TIE_LOW were checked only for two words. A cell
       that the Liberty lacks, a pin that the cell lacks, or an input pin
       mapped the block with exit 0, because its RTL has no constant.
     - medium
     - block/synth.tcl checks each setting against the Liberty before any
       work (``check_tie`` in block/mapped_check.tcl). The tie cells are
       now the platform file's tie_high and tie_low (row 102).
     - tests/synth.test (``tie_high_*`` and ``tie_low_*``: a missing cell,
       a missing pin, an input pin, one word); the faults
       ``synth_tie_*_unchecked``.
   * - 92
     - No test Liberty held a cell with an output pin and no function, so
       a mapped-netlist check that dropped the function condition passed
       every test (found by a random draw of ten bugs).
     - medium
     - tests/cases/synth/output_no_function.lib and .v: rb_test_open has an
       output without a function, and the check must refuse it.
     - tests/synth.test (``check_output_no_function``); the fault
       ``mapped_check_function_dropped``.
   * - 93
     - The row cells that each sweep target lacks were inferred from the
       decap gap rule, and ``todo:block:fixed_fillers`` held the question
       open.
     - medium
     - The flow prints the row cells that its block lacks, and each sweep
       line carries them. A log without that line, or with names that
       disagree with its count, fails the run. In the sweep, 90% lacks
       rb_decap_4 and 95% lacks rb_decap_4 and rb_fill_4. The default
       target stays at 70%, and the pending row is closed.
     - tests/block_floorplan.test (``sweep_*``), tests/block_flow.test
       (``row_cell_missing``), tests/kit_block.test; ``make block-sweep``
       (docs/block.md); the faults ``sweep_row_*`` and
       ``block_row_cells_from_block``.
   * - 94
     - No test read a Liberty table of one index (index_1 only) at a point
       other than the first. A lookup that weighted such a table by its
       missing second index gave the first entry at every point and passed
       every test (found by a random draw of ten bugs).
     - low
     - None needed in char/verilog.tcl. The tests read one-index tables at
       an interior grid point and between two points with unequal
       neighbours.
     - tests/verilog.test (``one_index_lookup``, and ``one_index_model`` on
       tests/cases/verilog/one_index.lib); the fault
       ``verilog_one_index_first_entry``.
   * - 95
     - No test ran the kit lookup ``ngs::pdk_root`` with PDK_ROOT unset, or
       with a PDK_ROOT that does not hold ihp-sg13g2. A lookup that passed
       either way passed every test (found by a random draw of ten bugs).
     - low
     - None needed in char/ngspice.tcl, which fails both with "ngspice:
       PDK_ROOT does not hold ihp-sg13g2".
     - tests/ngspice.test (``pdk_root_unset``, ``pdk_root_no_kit``); the
       faults ``ngspice_pdk_root_unset_passes`` and
       ``ngspice_pdk_root_without_kit``.
   * - 96
     - The datasheets' netlist reader took any device parameter and passed
       over m and ng, so a device with m=2 would have counted once in the
       cause finder's gate-area, diffusion and width sums. No extracted
       netlist of today has a multiplier.
     - low
     - The reader moved out of char/datasheet.tcl into char/spice_read.tcl.
       It takes only w, l, ad, as, pd, ps and pre_layout (w and l on a
       diode), and m or ng only at 1, and fails on anything else. It also
       fails a subcircuit without its .ends or without a VDD or VSS port.
       The move changed no datasheet (``make datasheets`` gave files equal
       to docs/cells/).
     - tests/datasheet.test (``cause_netlist_parameters``,
       ``cause_netlist_subcircuit``); the faults
       ``spice_read_multiplier_ignored`` and ``spice_read_no_ends``.
   * - 97
     - The datasheets' make rule left out char/liberty_read.tcl, which
       char/datasheet.tcl sources, so a change to the Liberty reader did
       not rebuild the datasheets.
     - low
     - The rule lists char/liberty_read.tcl and char/spice_read.tcl.
     - ``make -n -W char/liberty_read.tcl datasheets`` runs
       char/datasheet.tcl.
   * - 98
     - tests/kit_block.test ``kit_routes`` reads build/kit_block/mapped.v,
       which ``make all`` does not build, and the antenna case's route
       script called the unreachable-pin writer by its old arguments once
       the two branches met. Both failed ``tclsh tests/all.tcl`` on the
       merged tree.
     - medium
     - ``make unit`` and ``make test`` build the kit's mapped netlist
       first, and the route script hands the writer its terminals.
     - ``tclsh tests/all.tcl`` after ``make all build/kit_block/mapped.v``;
       ``.ci/run`` on a clean clone.
   * - 99
     - The header of tests/faults/tap_without_ptap.patch said that the
       fault leaves every substrate in the block untied and that signoff's
       routed check must fail. Since rb_antenna carries its own tie, the
       block's substrate stays tied through it, and routed passes (row 67).
     - low
     - The header says that the tap loses its contacts and that the
       substrate is still tied through rb_antenna, and the fault entry's
       comment in signoff/rowbase.toml says the same. The entry stays as a
       listed miss.
     - signoff's faults check (``tap_without_ptap`` open under its pending
       row, ``tap_without_ptap_readiness`` caught).
   * - 100
     - docs/characterisation.md and docs/block.md measured times against
       "the 8 minutes that the plan allows" and "the budget", limits that
       the specification does not set. ``todo:study:tie_power_up`` stood
       with its figures although no limit stands against them, and
       ``todo:study:block_area_against_kit`` named functions (NAND4, wider
       AOI) that no planned stage draws.
     - low
     - The documents give each time with its run and no limit beside it.
       The tie power-up study moved to benches/tie_power_up.sp and
       benches/tie_power_up.tcl, its figures stand in the README's tie
       section, and its row was removed. The block-area row names the
       stage 0.6 functions and the bar that closes it.
     - ``tclsh benches/tie_power_up.tcl``; signoff/pending as printed by
       ``.ci/run``.
   * - 101
     - A user's own RTL could not be built. The top module was fixed as
       ``rb_block`` in synthesis, both flows and the proof, RB_RTL took one
       file, the proof's testbench knew only the comparator's ports, and
       make ignored RB_RTL, so ``RB_RTL=other.v make synth`` kept the old
       netlist without a word.
     - high
     - RB_TOP and RB_RTL (a list of files) are read by synthesis, the flow
       and the proof. block/prove.tcl writes its testbench from the top
       module's ports: every vector up to 16 input bits, else 65,536 random
       vectors from a fixed seed. Each netlist folder holds a design stamp
       (top, files and their checksums) that make rewrites only on a
       change.
     - tests/design.test (an 8-bit adder in two files through synthesis,
       proof and the flow on both platforms; ``make_*``); tests/synth.test
       (``prove_ports``, ``vectors_*``, ``order_*``); the faults
       ``prove_first_output_only``, ``prove_exhaustive_vector_repeated``
       and ``prove_bench_first_output_only``.
   * - 102
     - block/flow.tcl and block/kit_flow.tcl shared most of their lines,
       the kit's don't-use list and tie cells stood in the Makefile, and
       the sweep learnt each run's figures by parsing printed lines
       (kit_flow.tcl printed "0 taps and endcaps" only to match them).
     - medium
     - One flow reads a platform file, block/platform/rowbase.tcl or
       block/platform/sg13g2.tcl, which holds the site, track script, rail
       width, tap, fillers, decap, row cells, tie cells, spares, antenna
       cell, clock buffers, don't-use list and the kit's paths. Each step
       writes a result file, and the sweep and the timing script read
       those files only.
     - tests/platform.test; tests/block_flow.test; tests/kit_block.test
       (``kit_routes``); tests/block_floorplan.test (``sweep_*``);
       tests/block_timing.test; the faults ``flow_*``, ``sweep_*`` and
       ``timing_unrouted_accepted``; ``make block``, ``make kit-block``,
       ``make block-sweep`` and ``make block-timing`` with the figures of
       docs/block.md unchanged.
   * - 103
     - Yosys cannot read the kit's Verilog models (UDPs, and ``ifnone`` in
       their specify blocks), so the proof could not take a netlist on the
       kit's library.
     - low
     - The sg13g2 platform gives the proof the kit's typical Liberty,
       which Yosys reads with ``read_liberty -ignore_miss_func``, and gives
       Icarus Verilog the kit's Verilog models. The SAT proof of a kit
       netlist therefore rests on the Liberty functions, and only the
       simulation on the Verilog models.
     - tests/design.test (``prove_sg13g2``); tests/synth.test; the kit
       netlist's proof in docs/block.md.
   * - 104
     - tests/platform.test put the environment back with ``array unset``
       and ``array set`` on ::env, which in Tcl 8.6 leaves the process
       environment out of step. Run before tests/synth.test, it made 63
       tests fail and rewrote the shared design stamps.
     - medium
     - Each setting is put back on its own.
     - ``tclsh tests/all.tcl``, every file in one process.
   * - 105
     - A relative path in a platform file was taken from the working
       folder, so the flow, sweep and timing script worked only from the
       project root.
     - low
     - The platform reader takes every relative path from the project
       root.
     - tests/platform.test (``relative_paths``).
   * - 106
     - checks/readiness_layout.py and tests/cases/antenna_areas/make_gds.py
       held the kit's GDS layer numbers as constants, and
       checks/antenna_areas.py and block/merge_gds.py each read them their
       own way. The kit's sg13g2.map names only the metals and vias.
     - low
     - tech/kit_layers.py gives every number by name from the kit's
       sg13g2.lyp, which names every layer, and the four scripts use it.
       The merged block GDS is the same as before (strmcmp).
     - tests/kit_layers.test; the faults ``kit_layers_prefix_lookup`` and
       ``kit_layers_datatype_from_layer``.
   * - 107
     - A missing or garbled result file of one target counted as an
       ordinary failed target, so the sweep still exited 0 and gave a
       highest target (found by review, run with a stand-in openroad).
     - medium
     - A run whose file is missing, does not parse, lacks a figure or
       says routed after a non-zero exit is broken. The sweep prints every
       line and exits non-zero naming the broken targets. A well-formed
       ``status failed`` stays a failed target.
     - tests/block_floorplan.test (``sweep_broken_run`` with
       tests/cases/sweep_stand_in/openroad, and the ``sweep_*`` reader
       cases); the faults ``sweep_unreadable_results_failed`` and
       ``sweep_broken_runs_ignored``.
   * - 108
     - A block input named VDD was joined to the supply by
       ``global_connect``, and the flow reported the block routed (found
       by review, run).
     - medium
     - After linking the flow stops on a block port or a net named VDD or
       VSS.
     - tests/block_flow.test (``supply_port``, ``supply_port_kit``,
       ``supply_net``); the fault ``flow_supply_names_unchecked``.
   * - 109
     - make kept a block routed at 70% when RB_UTILISATION changed (found
       by review, run).
     - medium
     - make reads RB_UTILISATION, and a flow.stamp in each block folder
       holds it and is rewritten only when it changes.
     - tests/design.test (``make_blocks_routed``,
       ``make_blocks_target_changed``); the faults
       ``make_block_flow_stamp_dropped`` and
       ``make_kit_flow_stamp_dropped``.
   * - 110
     - A netlist written by a hand run of block/synth.tcl into the block
       folder is newer than the design stamp, so make keeps it and routes
       it (found by review, run). Files that the RTL pulls in with
       ``include`` are in neither the stamp nor the prerequisites.
     - low
     - None. make cannot see a file written outside it, and it knows only
       the files of RB_RTL. docs/block.md tells you to map through make or
       to give a hand run its own RB_MAPPED. Named in the closing note of
       the stage.
     - None.
   * - 111
     - A core narrower than 20.68 um cannot hold the Metal4 straps, so
       pdngen stopped small designs (PDN-0185): the adder on the kit at
       90%, and a design of a few gates on both libraries at 70% (found by
       review, run).
     - medium
     - The flow widens such a core to the least whole number of sites that
       holds the straps, by pdngen's rule of offset, two straps and their
       spacing, and places a widened core at the target's density. Neither
       comparator block is widened.
     - tests/block_flow.test (``small_block_*``); tests/block_floorplan.test
       (``strap_width_*``); tests/design.test (``flow_sg13g2_90``); the
       faults ``flow_core_not_widened_for_straps``,
       ``strap_width_without_spacing`` and ``flow_widened_core_own_density``.
   * - 112
     - Ports ``a[0]`` and ``a_0`` gave two antenna cells one name, and the
       flow died with a Tcl error (found by review, run).
     - low
     - A name already taken gets the lowest free number, and every
       instance that the flow adds stops it when the database refuses it.
     - tests/block_flow.test (``antenna_names``, ``spare_name_taken``,
       ``spare_net_taken``); the fault ``flow_antenna_names_shared``.
   * - 113
     - block/synth.tcl and block/prove.tcl left an earlier run's outputs
       when they stopped on an input check, so a proof that could not run
       left ``verdict pass`` behind (found by review, run).
     - high
     - Both scripts delete their outputs before any check.
     - tests/synth.test (``synth_stale_missing_rtl``,
       ``prove_stale_missing_rtl``); the faults
       ``synth_stale_outputs_kept`` and ``prove_stale_results_kept``.
   * - 114
     - A space in the project root or in PDK_ROOT split or braced the
       platform's paths, and the proof wrote bare paths into its Yosys
       scripts (found by review, run).
     - medium
     - The one-path keys stay whole, list keys are split before the kit's
       folders go in, and the proof quotes its paths and refuses one with
       a double quote.
     - tests/platform.test (``pdk_root_space``, ``root_space``);
       tests/synth.test (``prove_space``, ``script_path_quote``); the
       faults ``platform_paths_split``, ``platform_paths_split_root`` and
       ``prove_script_paths_unquoted``.
   * - 115
     - block/timing.tcl asked for the platform of a flow that had stopped
       and so hid the flow's reason (found by review, run).
     - low
     - It reads the status first and stops with the flow's reason.
     - tests/block_timing.test (``stopped_early_results``); the fault
       ``timing_keys_before_status``.
   * - 116
     - A port named as a keyword that Icarus Verilog reserves even with
       ``-g2005`` (``logic``, for example) failed the proof with a syntax
       error that named no port (found by review, run).
     - low
     - block/prove.tcl refuses the 66 such words that Icarus 13 refuses
       and Yosys reads, and names the port. An internal net with such a
       name still gives Icarus's own error.
     - tests/synth.test (``prove_keyword_port``, ``icarus_keywords``); the
       fault ``prove_keyword_port_accepted``.
   * - 117
     - Kit synthesis and the kit proof needed FLOW_HOME, because every key
       of the platform file was read, the track script's among them
       (found by review, run).
     - low
     - A script names the keys that it reads, and only those need
       FLOW_HOME. The message names the key.
     - tests/synth.test (``kit_no_flow_home``); tests/platform.test
       (``flow_home_unread``); the faults ``platform_flow_home_always`` and
       ``platform_flow_home_always_reader``.
   * - 118
     - With PDK_ROOT unset, Magic ran the layout scripts past the start-up
       file and exited 0, char/datasheet.tcl died with a Tcl error, and
       other scripts found the kit missing only late in their work.
     - high
     - Every entry point that needs the kit checks PDK_ROOT before any
       work and stops with "PDK_ROOT is not set to a folder that holds
       ihp-sg13g2" in its own prefixed form.
     - tests/pdk_root.test (17 entry points, unset and without the kit);
       the faults ``magic_pdk_root_unchecked``,
       ``datasheet_pdk_root_unchecked`` and the ``*_pdk_root_late`` ones.
   * - 119
     - Light-load Liberty slews ran up to 2.7 ps long, past the 2 ps limit:
       every transient ran at a 10 ps step.
     - medium
     - Largest step: a thousandth of the window, up to 10 ps.
     - tests/datasheet.test (``slew_converged_*``); the fault
       ``char_step_fixed``.
   * - 120
     - No operating range was stated, so users could assume the kit's
       -40 C, where cold timing and tie power-up fail.
     - medium
     - State 1.08 to 1.2 V, 25 to 125 C.
     - Documents only; the -40 C runs were not repeated.
