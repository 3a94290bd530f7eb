Design review
=============

Findings R1 to R14 come from the design review of the plan, held before any layout was drawn, S1 from a second reading of the plan and the specification, and T1 to T9 from the review of the second release's plan. Each finding below has its failing case, its fix, and the test or run that covers it. A finding whose test comes with a later part stays open in signoff/pending under that part's key.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With rails centred on the edges, the GDS box of inv_1 is 6.55 um\ :sup:`2` against a LEF area of 5.86, and MV diffusion 0.15 from a side edge grows markers past the box.
     - serious
     - The area check compares the LEF size with the boundary shape (235/4) from FIXED_BBOX, and no layer but the rails (and tap_1's markers) passes the box. MV diffusion keeps 0.185 from every side edge.
     - tests/test_cell_geometry.py: the area check on every cell, and a case with MV diffusion 0.18 from an edge that must fail.
   * - R2
     - Magic 8.3.629 saves a MASKHINTS property set in a session without its value, so the streamed markers fall short of the side edges.
     - serious
     - tech/template.tcl writes the hint lines into the saved .mag text.
     - tests/test_cell_geometry.py: HVI, HVNTM, NSDM and PSDM reach both side edges in each cell's GDS; signoff abutment.
   * - R3
     - HVNTM left to Magic leaves 0.23 um between abutted cells against the 0.7 of hvntm.2.
     - serious
     - A full-width HVNTM band from 0.635 to 1.755 in every cell (doc/template.rst).
     - signoff abutment in every pair and flip, and the marker test of R2.
   * - R4
     - The first block routes before fill_1 exists, and row gaps of one to four sites break nwell.2a or the HV n-well spacing.
     - serious
     - tap_1 is one site wide and filled every gap until fill_1 existed; fill_1 now fills them.
     - tests/test_rows.py: no row of the routed block has a gap, and a DEF with a one-site gap must fail; signoff routed (DRC of the block).
   * - R5
     - The final block places no inv_1, so signoff's routed check fails once it replaces the first block.
     - serious
     - inv_1 gives the not-equal output of the final block.
     - The final block (block/ivhalf_block.v) takes its not-equal output from inv_1. signoff's routed check requires the routed block to use every row cell as it is now drawn, and the project does not repeat it.
   * - R6
     - The planted faults cannot be caught by an ordinary build: the cut fault stops characterisation, and the swap fault fails inside extraction.
     - serious
     - Each fault's build remakes only what it needs and exits 0.
     - The [[fault]] entries ha16_cut_a_bar (caught by logic) and ha16_swap_s_co (caught by lvs) in signoff/ivhalf.toml, run by every `signoff run`; tests/test_faults.py runs each fault's build on a copy and requires exit 0 and the intended change.
   * - R7
     - Pin capacitance depends on the side state by up to 1.6 times, so a value from one state lies outside 1.35 of the other.
     - serious
     - Every side state on both edges; Liberty holds the geometric mean of the extremes and the ranges.
     - measure/pincap.py against the Liberty at both corners, within 10 % and every state within 1.35; tests/test_measure.py has a ratio just past 1.8225 that must fail, and char.test the same rule in the characteriser. As drawn, ha16_1's A spans 8.20 to 8.64 fF and its B 8.06 to 9.58 fF at tt_025C_3v30, not the 5.0 and 8.0 fF of the plan (doc/comparison.rst); the widest range in the library is ha18_1's A, 11.25 to 14.16 fF.
   * - R8
     - signoff checks only the sum of rise and fall energy within 1.35, so swapped edges or a wrong supply in the 1.8 V rows pass.
     - serious
     - One-point comparisons within 10 % against hand-built decks and a hand calculation.
     - For inv_1 at tt_025C_3v30: one delay against a hand-built deck (tests/char.test, with a swapped edge that must fail) and rise and fall energy against measure/energy.py (tests/test_measure.py, with swapped edges, a doubled energy and a unit slip that must fail). report/second_sources.tcl, run by make: gate widths against the hand calculation (18.00, 20.25, 20.25 um), ha16_1's energy of A rising with B high and ha_1's A to SUM delay and A-rising energy at tt_025C_1v80, each against a hand-built deck within 10 %; tests/report.test has a swapped edge, a doubled energy, a doubled width and a 3.3 V CV\ :sup:`2` that must fail.
   * - R9
     - Rows under project keys excuse no failing signoff check.
     - minor
     - A failing check is listed under its own key (ivhalf:routed and so on).
     - signoff/pending; the run ends in SIGNOFF OPEN with those rows.
   * - R10
     - Subtracting the load's CV\ :sup:`2` on every edge makes fall energy negative.
     - minor
     - Subtract it on rising outputs only.
     - tests/char.test (energy-falling-output, energy-rising-output) and measure/energy.py, which subtracts CV\ :sup:`2` on rising outputs only and agrees with the Liberty within 10 %.
   * - R11
     - A fixed 1.7 ps step took 37 minutes for the library on 2 cores, and ngspice 45 runs two threads without a .spiceinit.
     - minor
     - Windows sized per point with a step of 10 ps or less, and a .spiceinit beside every deck.
     - char/ sizes each window from the point before, with a step of 10 ps or less, and writes a .spiceinit beside every deck; tests/char.test has a step just past 10 ps that must fail. CI prints the characterisation time.
   * - R12
     - ha18_1 and haxs_1 have equal device counts and gate widths, so equal areas fall to list order.
     - minor
     - An unbroken tie is reported as a tie.
     - tests/report.test: unequal areas, ties broken by device count and by gate width, and an unbroken tie, each in both orders. As drawn, ha18_1 (18 sites) and haxs_1 (19 sites) differ in area, so the real report has no tie.
   * - R13
     - ``property FIXED_BBOX [box values]`` doubles the LEF size, because ``box values`` is in internal units.
     - minor
     - The template builds FIXED_BBOX and hint strings from um through one conversion.
     - signoff lef (size and site) on every cell.
   * - R14
     - A one-site tap_1 grows HVI past its sides.
     - minor
     - Accepted for tap_1 alone. Its n-well and PSDM overhang too (doc/template.rst).
     - tests/test_cell_geometry.py: the exception holds for tap_1 and fails for inv_1; signoff abutment.
   * - S1
     - When A rises with B high, S and CO of a half adder both switch in one event, and Liberty that takes each arc's energy from the whole VPWR charge counts the event twice.
     - serious
     - For an input edge that switches both outputs, the event's energy less every rising load's CV\ :sup:`2` goes in the S table and zero in CO's. The hand-built energy comparison of ha16_1 is made with B high.
     - The characteriser writes the event once, in S (tests/char.test, energy-two-outputs and half-adder-event-order). report/second_sources.tcl compares ha16_1's energy of A rising with B high with a hand-built deck (249.7 fJ against 252.0 fJ in the build of this revision). signoff's arcs check charges the same event to CO as well, so the three half adders' CO energies stand under a 'tool:' row of signoff/pending.
   * - T1
     - The planned cells of the second release would add 75 to 106 minutes of characterisation on 2 cores against a budget of 25.
     - serious
     - The full adder of two half adders and the 4:2 compressor are Verilog modules of existing cells. The characteriser runs each arc block as its own ngspice process, on a cut-down model file with KLU.
     - modules/ivhalf_fa38.v; tests/char.test (split-parts, split-equals-whole, split-failed-part, order-longest-first and the models cases). modules/ivhalf_cmp42.v holds the compressor as two fa28_1. The build prints the time of each cell and corner, and CI the time of each stage.
   * - T2
     - One side state per timing group leaves one edge of a mirror carry stage up to 25 % optimistic.
     - serious
     - The slowest allowed state at each grid point and for each edge, as for the half adders.
     - tests/char.test (slowest-state-last, slowest-state-first); signoff arcs passes every timing item of fa28_1 at both corners; report/second_sources.tcl holds the full-adder bench's delays of fa28_1 to its Liberty within 5 %.
   * - T3
     - With taps 13.44 um apart, a full adder of two half adders drawn as one cell (39 to 41 sites) does not fit between taps.
     - serious
     - That full adder is a module, fa28_1 is 25 sites, and the flow widens its tap distance only when the widest row cell would not fit.
     - tests/test_taps.py: every row cell within the flow's tap gap and every device of the routed block within 15 um of a tap (6.86 um at most in the build of this revision), with cases just inside and just past each limit.
   * - T4
     - A full adder's datasheet with a row for each timing group and corner runs onto a second page.
     - serious
     - A condensed timing table for cells of three or more inputs, a row for each input and output at the slowest side state, with the corners as columns.
     - tests/datasheet.test (the datasheet-condensed cases); tests/test_datasheet_pages.py renders fa28_1's page to one page.
   * - T5
     - With T1 unfixed, the CI run cannot fit 45 minutes on 2 cores.
     - serious
     - As T1, with the time measured for each issue.
     - CI prints the time of each stage; the measured times stand with each release's notes.
   * - T6
     - A corner outside the locked file never reaches the characteriser.
     - minor
     - The characteriser, report and datasheets merge the corners of both files by name.
     - Not built yet (unbuilt:corner:ff_n40C_3v60).
   * - T7
     - A compressor cell's C and CO energies would fail signoff's arcs check without a row.
     - minor
     - The compressor is a module, with no Liberty of its own.
     - modules/ivhalf_cmp42.v, timed by OpenSTA from its cells' Liberty in the comparison report; signoff's arcs check sees only its cells.
   * - T8
     - or2_1 would be placed nowhere in the block.
     - minor
     - ivhalf_fa38 places it, and the block's adder holds two ivhalf_fa38.
     - signoff routed, which requires every row cell in the routed block.
   * - T9
     - A 5 ps bisection step leaves a small hold undisturbed 30 % short of it.
     - minor
     - Bisection to 1 % of the value or 0.5 ps, whichever is larger.
     - tests/char.test (bisection-positive-boundary and bisection-negative-boundary on a stub, and the converge cases just inside and just past 1 % and 0.5 ps); signoff arcs passes every setup, hold and pulse-width item of dfxtp_1 at both corners, among them the negative holds of D rising at the grid point that it tries (-98.17 ps at tt_025C_3v30 and -123.6 ps at ss_100C_3v00 in the build of this revision).
