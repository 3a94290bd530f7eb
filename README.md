# ivhalf

ivhalf is a standard-cell library of thick-oxide cells for SKY130 at 3.3 V, and a study of three half-adder topologies drawn in it (ha16_1, ha18_1 and haxs_1), so that the smallest can be chosen for counter and incrementer logic. Every device is a sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 with L of at least 0.5 um. The cells sit on their own 4.07 um template (doc/template.rst) and do not abut sky130_fd_sc_hd, so the library carries its own tap cell.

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
| ivhalf__conb_1 | HI = 1, LO = 0 | 4 | 2.40 |
| ivhalf__tap_1 | n-tap to VPWR, p-tap to VGND; also the endcap | 0 | 0.48 |
| ivhalf__fill_1 | rails, wells and bands only; the filler | 0 | 0.48 |

Ports follow the kit's order: inputs, then VGND VNB VPB VPWR, then outputs. The cells still to come, and every other open item, are listed in signoff/pending.

## Views

Liberty for tt_025C_3v30 and ss_100C_3v00 (lib/) comes from the project's characteriser (char/), which simulates with ngspice the netlist that `signoff extract` writes from each layout, with wire resistance and capacitance (tap_1 and fill_1, which have no devices, with capacitance alone). Verilog models (verilog/) carry specify delays taken from the typical Liberty at the library's FO4 point, and doc/datasheets/ has one page a cell. tests/test_datasheet_pages.py renders each page to A4 with rst2pdf and the style report/datasheet.yaml, and fails one that runs onto a second page.

## Half-adder study

doc/comparison.rst, written by report/compare.tcl in the build, compares the three half adders at both corners of the specification, with the kit's sky130_fd_sc_hd__ha_1 at 1.8 V as context. In the build of this revision ivhalf__ha16_1 is the smallest, at 33.21 um² (17 sites) against 35.17 um² for ha18_1 and 37.12 um² for haxs_1. ha18_1 is the fastest from A to CO and draws the least energy per edge, at the cost of a larger input capacitance (12.6 and 13.5 fF against about 8.5 fF). report/second_sources.tcl checks the report's gate widths against a hand calculation and one delay and energy of each kind against hand-built ngspice decks.

## Block

block/ivhalf_block.v is an 8-bit incrementer whose stages alternate ha16_1, ha18_1 and haxs_1, with its carry in from conb_1, beside a 4-bit equality check of four xnor2_1, two nand2_1 and a nor2_1, with buf_2 on the outputs and inv_1 giving the not-equal output. block/flow.tcl places and routes it with OpenROAD on eight rows of ivhalf_site (42.24 by 40.70 um, 30 logic cells, 41 tap_1 and 311 fill_1), and Magic streams it. `make` prints its worst input-to-output path at the slow corner, and tests/test_block.py simulates the routed netlist through every increment and every equality input.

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
| OpenROAD and OpenSTA | 26Q2, 3.1.0 | the routed block |
| Tcl | 8.6 with tcllib and tcltest | layout scripts and tests |
| GNU Make | 4.4 | the build |
| rst2pdf | 0.105, with the versions of report/requirements.txt, as $RST2PDF or on PATH | the datasheets' page length |
| poppler-utils | pdfinfo and pdftoppm | counting those pages |

.ci/run installs the Debian packages that the build uses (make, tcl8.6, tcllib, rsync, git, poppler-utils) and rst2pdf from PyPI into a virtual environment under $TMPDIR, checks that the EDA tools are present, and runs `make test`. It needs no HOME: xschem runs with a home folder under build/.
