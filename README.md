# ivhalf

ivhalf is a standard-cell library of thick-oxide cells for SKY130 at 3.3 V, and a study of three half-adder topologies drawn in it (ha16_1, ha18_1 and haxs_1), so that the smallest can be chosen for counter and incrementer logic. A second study sets the mirror full adder fa28_1 against a full adder built of two of the chosen half adders. Every device is a sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 with L of at least 0.5 um. The cells sit on their own 4.07 um template (doc/template.rst) and do not abut sky130_fd_sc_hd, so the library carries its own tap cell.

## Cells

| cell | function | transistors | width (um) |
|---|---|---|---|
| ivhalf__inv_1 | Y = !A | 2 | 1.44 |
| ivhalf__buf_2 | X = A, doubled output stage | 6 | 3.36 |
| ivhalf__nand2_1 | Y = !(A & B) | 4 | 2.40 |
| ivhalf__nor2_1 | Y = !(A \| B) | 4 | 2.40 |
| ivhalf__xnor2_1 | Y = !(A ^ B) | 12 | 6.24 |
| ivhalf__ha16_1 | S = A ^ B, CO = A & B: the complementary XOR of "CMOS half adder: 16-transistor circuit" and CO = NOR(A', B') | 16 | 8.16 |
| ivhalf__ha18_1 | as ha16_1, with CO from NAND(A, B) and an inverter | 18 | 8.64 |
| ivhalf__haxs_1 | as ha16_1, from the 12-transistor XNOR of "CMOS XNOR gate: twelve transistors", an output inverter for S and CO = NOR(A', B') | 18 | 9.12 |
| ivhalf__or2_1 | X = A \| B, a nor2 into an inverter | 6 | 3.36 |
| ivhalf__fa28_1 | S = A ^ B ^ CI, CO = AB + CI(A + B): the mirror adder, a 10-transistor carry stage for CO', a 14-transistor sum stage for S' and two output inverters | 28 | 12.00 |
| ivhalf__dfxtp_1 | Q = D at the rising edge of CLK, a master and a slave latch of transmission gates with the clock inverters inside | 24 | 11.04 |
| ivhalf__conb_1 | HI = 1, LO = 0 | 4 | 2.40 |
| ivhalf__tap_1 | n-tap to VPWR, p-tap to VGND; also the endcap | 0 | 0.48 |
| ivhalf__fill_1 | rails, wells and bands only; the filler | 0 | 0.48 |

Ports follow the kit's order: inputs, then VGND VNB VPB VPWR, then outputs. The cells still to come, and every other open item, are listed in signoff/pending.

fa28_1's width is set by its single diffusion break: CO, S, CO' and one inner node each join an odd number of devices, so no gate order shares diffusion along the whole row.

dfxtp_1 keeps its four feedback devices of each latch at W = 0.42 um, at the bottom of the nfet row and the top of the pfet row, and every other device at the unit sizes. Its rows take one diffusion break, between the clock inverters and the slave's inverter, and the nfet and pfet loops of each latch run in opposite directions, so that each transmission gate shares its column with a feedback device of the same clock. Four columns carry different signals in their two rows, with the poly split between the rows and the narrow device's half contacted under the nfets or inside the pfet row. The clocks and the latch nodes run on met1 between 0.81 and 2.89 um, which the LEF gives as an obstruction, while CLK, D and Q lie under the nfets and are reached on the met1 track at 0.555 um. The width is set by the break and the diffusion steps beside the narrow devices. At the library's FO4 point its CLK to Q delay is 624 ps rising and 661 ps falling at tt_025C_3v30, and 859 and 914 ps at ss_100C_3v00, with a setup of at most 157 ps and 232 ps (doc/datasheets/ivhalf__dfxtp_1.rst, in the build of this revision).

## Modules

Larger functions that are placed and timed as their cells, not drawn as cells, stand in modules/.

| module | function | cells | devices |
|---|---|---|---|
| ivhalf_fa38 | S = A ^ B ^ CI, CO = AB + CI(A + B) | two of the half adder that the half-adder study picks (ha16_1), on (A, B) and on (their S, CI), and or2_1 on the two carries | 38 |
| ivhalf_cmp42 | X1 + X2 + X3 + X4 + CI = S + 2 (C + CO), with CO independent of CI | two of the full adder that the full-adder study picks (fa28_1): FA(X1, X2, X3) gives CO and a partial sum, and FA(that sum, X4, CI) gives S and C | 56 |

checks/picks.py, run by tests/test_picks.py, fails when a module's adders are not the pick of their study.

## Views

Liberty for tt_025C_3v30 and ss_100C_3v00 (lib/) comes from the project's characteriser (char/), which simulates with ngspice the netlist that `signoff extract` writes from each layout, with wire resistance and capacitance (tap_1 and fill_1, which have no devices, with capacitance alone). Each arc block of a cell and corner, and the cell's leakage and capacitance runs, is a separate ngspice process, and the processes run longest first up to the core count. They load a model file that each run cuts down from the kit's combined models to the devices of the netlists, and solve with KLU, which signoff's [spice] options also name. ngspice runs in its default compatibility mode, not with the kit's ngbehavior=hsa. The unit nfet's width lies on a bin edge of the kit's model and the two modes take different bins, so a re-simulation in hsa mode differs, most on slow input edges. The build prints the time of each cell and corner. Verilog models (verilog/) carry specify delays taken from the typical Liberty at the library's FO4 point, and doc/datasheets/ has one page a cell. dfxtp_1's model holds the flip-flop as a user-defined primitive with a notifier, with $setuphold and $width from the Liberty's constraint tables at the FO4 slew. Yosys cannot read a primitive, so under the SYNTHESIS macro the model gives it an always block instead. tests/test_datasheet_pages.py renders each page to A4 with rst2pdf and the style report/datasheet.yaml, and fails one that runs onto a second page.

The flip-flop dfxtp_1 is characterised by the same program, from the ff line of its function file. Its CLK to Q arcs cover the delay grid, and Q's internal energy is that of the CLK edge that switches it. Setup and hold of D and the least CLK pulse, high and low, are found at the first, middle and last slew of the grid and at its least load, by bisection in one ngspice control loop to 1 % of the value or 0.5 ps, whichever is larger. A trial works when Q crosses its delay level no more than 10 % later than with D long settled and then stays within 10 % of its new rail, which is the criterion of the kit's Liberty (violation_delay_degrade_pct 10). The value written is that of the last trial that worked, so it lies on the working side of the boundary. The capacitance of CLK and D and the energy of the CLK pin come from edges that leave Q as it is, and the leakage of each of the eight levels of CLK, D and Q from the end of a 100 ms transient, because the nodes between the off devices of a clocked inverter settle over milliseconds.

## Adder studies

doc/comparison.rst, written by report/compare.tcl in the build, compares the three half adders at both corners of the specification, with the kit's sky130_fd_sc_hd__ha_1 at 1.8 V as context. In the build of this revision ivhalf__ha16_1 is the smallest, at 33.21 um² (17 sites) against 35.17 um² for ha18_1 and 37.12 um² for haxs_1. ha18_1 is the fastest from A to CO and draws the least energy per edge, at the cost of a larger input capacitance (12.6 and 13.5 fF against about 8.5 fF). report/second_sources.tcl checks the report's gate widths against a hand calculation and one delay and energy of each kind against hand-built ngspice decks.

The same report compares the two full adders, with the kit's sky130_fd_sc_hd__fa_1 at 1.8 V as context. Their delays and energies come from one ngspice bench (measure/full_adder.tcl) on the extracted netlists at the library's FO4 point, with the module's three cells wired as the module wires them. In the build of this revision ivhalf__fa28_1 is the smaller, at 48.84 um² (25 sites) against 80.10 um² for ivhalf_fa38, and its bench delays lie within 1.2 % of its Liberty. ivhalf_fa38 is faster from CI (496 against 1000 ps to S rising at tt_025C_3v30), since CI enters only its second half adder, while fa28_1 is faster from A to CO and draws less energy per pair of A edges (669 against 976 fJ). The report also gives the 4:2 compressor's area (97.68 um²), its 56 devices and OpenSTA's slowest path to each of S, C and CO at the FO4 point (1961, 1622 and 663 ps at tt_025C_3v30), and report/second_sources.tcl holds the path to CO to a transistor-level deck of the two extracted fa28_1 (639 ps, 3.6 % apart).

## Block

block/ivhalf_block.v holds five parts, with buf_2 on every output:

| part | cells | outputs |
|---|---|---|
| 8-bit incrementer of x | stages alternating ha16_1, ha18_1 and haxs_1, with the carry in from conb_1 | incremented[7:0], overflow |
| 4-bit equality of a and b | four xnor2_1, two nand2_1 and a nor2_1, with inv_1 giving the not-equal output | eq, ne |
| 4-bit ripple-carry adder of a, b and cin | stages alternating fa28_1 and ivhalf_fa38 | sum[3:0], cout |
| sum of four 4-bit numbers term0 to term3 | a column of four ivhalf_cmp42 with its carries chained from bit 0 to bit 3, finished by a ripple of fa28_1 | column_sum[5:0] |
| 8-bit counter with enable and synchronous clear | block/counter.v, synthesized by synth/synth.tcl in the build: eight dfxtp_1, the increment as a chain of inv_1 and seven ha16_1, and abc's logic for enable and clear, on the clock input clk through buf_2 | count[7:0] |

block/flow.tcl places and routes it with OpenROAD on 18 rows of ivhalf_site (80.64 by 81.40 um, 116 logic cells, 138 tap_1 and 1,397 fill_1), and Magic streams it. The flow keeps taps 7 um apart unless the widest row cell would not fit between two of them, and checks/taps.py (tests/test_taps.py) holds every row cell to the flow's tap gap and every device of the routed block to within 15 um of a tap. block/timing.tcl times the routed block with OpenSTA at ss_100C_3v00 and prints the worst path of each part. The incrementer, the equality check and the adder keep a bound of 5.0 ns from input to output (worst x[0] to incremented[7], 4.658 ns in the build of this revision). The column has no bound: its worst path, term2[1] to column_sum[4], takes 6.999 ns, and stands as an open item in signoff/pending. The counter is timed at a 10 ns clock, with enable and clear arriving at the clock edge, and its worst setup path runs from the Q of bit 0 through the half-adder chain to the D of bit 7 in 5.442 ns, a slack of 4.260 ns. tests/test_block.py simulates the routed netlist in Icarus through every increment, every a, b and carry in, 2,000 seeded vectors of the column with all-zero and all-one inputs, and 300 clocks of the counter that include a wrap, 20 clocks with enable low and a clear with enable high.

## Synthesis

synth/synth.tcl maps RTL onto the library with Yosys and the typical Liberty, and is run as `yosys -c synth/synth.tcl -- -rtl FILE -top MODULE`, with its other options after the `--`. Flip-flops are mapped by dfflibmap and the rest of the logic by abc, constants become conb_1, and an output that carries an input or another output is given its own buf_2. abc skips cells with two outputs, so an increment by one is mapped by the script itself (synth/increment.v) onto a chain of the half adder that the half-adder study picks, read from the comparison report through checks/picks.py, with inv_1 as its first stage. `-half-adder` names another half adder, or `none` to leave the increment to abc. tap_1 and fill_1 are passed to dfflibmap and abc as dont_use, and the script stops if either, or any cell that is not a library cell, remains in the netlist. It writes a flat netlist and a `stat -liberty` summary beside it.

block/counter.v is the block's 8-bit counter with enable and synchronous clear (clear wins), and `make counter` synthesizes it into build/synth/counter.v. tests/test_synth.py tries the script on a stand-in library of its own (tests/cases/synth/) and simulates that netlist in Icarus against the RTL through 300 clocks with a wrap, an enable low and a clear, while tests/test_block.py runs the counter of the routed block.

The comparison report's incrementer table sets 8- and 16-bit incrementers (y = x + 1 with an overflow output) mapped as a chain of each half adder against abc's own mapping of the same RTL, with OpenSTA's worst path at both corners. In the build of this revision the ha16_1 chain is the smallest at both widths, 238.34 um² in 8 cells at 8 bits against 285.23 um² in 24 cells from abc, while abc's netlist is about 8 % faster (2365 against 2572 ps at tt_025C_3v30). report/second_sources.tcl holds the 8-bit ha16_1 chain's worst path to a transistor-level deck of its extracted cells.

## Commands

Build the library and the study from source into build/:

    make

Run the project's tests and the sign-off:

    make test

`make views` copies the rebuilt views (mag/, lef/, lib/, verilog/) back into the repository, where `signoff run` compares them with build/, and the comparison report and the datasheets (doc/comparison.rst, doc/datasheets/) with them.

## Sign-off

`signoff` is a required tool: `make test` ends with `signoff run signoff/ivhalf.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints. No release is cut while that list holds a row. signoff/ivhalf.limits.toml is the locked specification (kind, kit and corners) and is never edited here.

## Tools

The build needs PDK_ROOT set to the folder that holds sky130A, and these tools on PATH:

| tool | version used | for |
|---|---|---|
| signoff | 1.6c | sign-off and `signoff extract` |
| Magic | 8.3.629 | layout, GDS, LEF |
| xschem | 3.4.7 | schematics and LVS netlists |
| netgen | 1.5.321 | LVS, through signoff |
| KLayout | 0.30.8, and the klayout Python module in $PYTHON_EXE | geometry checks, DRC through signoff |
| ngspice | 45 | characterisation and benches |
| OpenROAD and OpenSTA | 26Q2, 3.1.0 | the routed block, and the timing of the compressor and the incrementers |
| Yosys | 0.69 | synthesis (synth/synth.tcl) |
| Icarus Verilog | 13.0 | simulation of the routed block and of ivhalf_fa38 |
| Tcl | 8.6 with tcllib and tcltest | layout scripts and tests |
| GNU Make | 4.4 | the build |
| rst2pdf | 0.105, with the versions of report/requirements.txt, as $RST2PDF or on PATH | the datasheets' page length |
| poppler-utils | pdfinfo and pdftoppm | counting those pages |

.ci/run installs the Debian packages that the build uses (make, tcl8.6, tcllib, rsync, git, poppler-utils) and rst2pdf from PyPI into a virtual environment under $TMPDIR, checks that the EDA tools are present, and runs `make test`. `make test` runs the test programs two at a time (TEST_JOBS sets the count). It needs no HOME: xschem runs with a home folder under build/.
