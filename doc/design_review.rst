Design review
=============

This table holds every failing case that was found in the plan of the
rowbase row template and flow before drawing began, and the cases of issue 9
that held for the plan. Each row gives the fix and the check, run or stage
that shows it. Later work that changes the architecture gets the same review,
and its cases are added here as new rows.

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
       Characterisation uses a fixed 10 ps maximum step.
     - A whole CI run is timed with ``taskset -c 0,1``. The stage 0.1 time is
       in the log of .ci/run and in the issue's closing note. The run is
       timed again at stage 0.2.
   * - 3
     - Taps spaced as ``tapcell -distance 36`` land 72 um apart inside the
       rows, and nothing ties the row ends. A device at the start of an MX
       row is then far beyond the 20 um of LU.a and LU.b.
     - high
     - ``rb_tap`` is also the endcap at both ends of every row, and
       ``tapcell -distance 18`` places taps 35.52 um apart inside the rows.
       The worst device is 18.24 um from the tie of the row that shares its
       well.
     - Block DRC with LU.a and LU.b in signoff's routed check on the block of
       block/flow.tcl, which passes in every CI run (the latch-up rules run
       in the kit's main and extra decks). The readiness report's tie
       distance against the 18.24 um hand case comes in a later stage.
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
     - signoff drc on the drawn cells, which passes now, and the pin-access
       check once it is written in issue 6.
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
