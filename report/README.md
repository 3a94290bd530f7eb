# Adder comparison

report/compare.tcl writes build/report/comparison.rst, which compares ivhalf__ha16_1, ivhalf__ha18_1 and ivhalf__haxs_1 at each corner of the specification and names the smallest, and then does the same for the full adders ivhalf__fa28_1 and ivhalf_fa38. sky130_fd_sc_hd__ha_1 and sky130_fd_sc_hd__fa_1 are printed beside them at 1.8 V as context. A last part gives the size and the slowest paths of the 4:2 compressor ivhalf_cmp42. Every figure is read from the views that the build already makes, or from the results of the full-adder bench and of OpenSTA, and nothing is simulated or timed by the report itself.

The report has three parts, Half-adder comparison, Full-adder comparison and 4:2 compressor. The first two each have their own Smallest rival section. The operating point of all three is given once, in the first.

| column | source |
|---|---|
| LEF area | SIZE of the macro in lef/CELL.lef |
| devices, total gate width | transistors of build/extracted/CELL.spice, each multiplier counted |
| input capacitance of A and B | `capacitance` in the Liberty |
| capacitance range | smallest and largest side state of the pin, over `rise_capacitance_range` and `fall_capacitance_range` |
| delay from A | `cell_rise` and `cell_fall` of S (for each level of B) and of CO, at the operating point |
| switching energy | per edge of A, for each level of B, and the mean rise and fall pair |

## Operating point

Delays and energies are read at the library's own FO4 point. The load is four times the input capacitance of the library's inverter (ivhalf__inv_1, or sky130_fd_sc_hd__inv_1 for the kit rows), and every output carries it. The input slew is the fixed point of the inverter's mean output slew into that load, as along a chain of such inverters, which is the point at which char/verilog.tcl writes specify delays. Tables are read by bilinear interpolation, and a point outside a table's grid stops the report.

## Switching energy

The energy of an edge of A is the internal energy of every output that the edge switches, plus C·VDD² for each output that rises. The characteriser writes an edge that switches S and CO together in the table of the output that its function file lists first, with zero in the other's, so the sum counts it once. VDD is the corner's, and the Liberty's `nom_voltage` must agree with it.

## Smallest rival

The rival with the least LEF area is named. Equal areas (within 1e-6 um²) are separated by device count, then by total gate width (within 1e-6 um). A tie that remains is printed as a tie, with the names in alphabetical order, because ha18_1 and haxs_1 both have 18 devices and 20.25 um of gate width.

## Full adders

ivhalf__fa28_1 is the 28-transistor mirror adder cell. ivhalf_fa38 is the Verilog module modules/ivhalf_fa38.v, two ivhalf__ha16_1 and an ivhalf__or2_1 on their carries. The report reads the module's instances from its Verilog, so a module of other cells is reported as it stands.

| column | source |
|---|---|
| LEF area, devices, total gate width | as for the half adders; for the module, the sums over its instances |
| capacitance of A, B and CI | `capacitance` in the Liberty; for the module, the sum over the cell pins that the input drives |
| delays from A and from CI to S and CO | the bench, at the side state of the other two inputs with the longest delay for that output edge |
| energy per edge pair of A and of CI | the bench, the mean over the four side states of the other two inputs |

The smaller full adder is picked by the rules of the half adders, so equal areas fall to the device count and then to the gate width.

### Full-adder bench

measure/full_adder.tcl writes one ngspice deck for a full adder at one corner, runs it, and writes build/report/full_adder/ADDER__CORNER.txt. A cell is instantiated from its extracted netlist with its ports mapped by name (CIN, SUM and COUT of the kit's cell as CI, S and CO). A module is read from its Verilog, and each instance becomes a subcircuit of that cell's extracted netlist on the module's nets, with a supply pin left open tied to its rail.

The inputs are driven with straight ramps whose 20 to 80 % slew is the library's FO4 slew, and S and CO each carry the FO4 load, both taken from the corner's Liberty of the inverter as the report takes them. One transient runs every edge. For each input and each of the four states of the other two inputs, the side inputs settle, and then the input rises and falls. Every event is followed by 6 ns, over which the VPWR charge of an edge is integrated. The energy of an edge is that charge times VDD, less the leakage current of the nanosecond before the edge over the same 6 ns. It includes the charge of the loads. The step is at most 10 ps, and the simulator options are the characteriser's.

The bench fails when S or CO is not within 2 % of the supply from the rail that the full adder's function gives, before and after any edge, when a measure fails or is missing, or when a delay is not positive. The report fails when a result file is missing or garbled, lacks a delay or energy of any state, holds one that no edge of a full adder gives, or was run at another adder, corner, supply, load or slew than its own (to within 1e-5).

The build of this revision ran each bench in this time, two at a time.

| run | ngspice time |
|---|---|
| ivhalf__fa28_1, tt_025C_3v30 and ss_100C_3v00 | 43 s and 44 s |
| ivhalf_fa38, tt_025C_3v30 and ss_100C_3v00 | 58 s and 53 s |
| sky130_fd_sc_hd__fa_1, tt_025C_1v80 and ss_100C_1v60 | 16 s and 16 s |

## 4:2 compressor

ivhalf_cmp42 is the Verilog module modules/ivhalf_cmp42.v, two instances of the full adder that the full-adder study picks (ivhalf__fa28_1). u_first adds X1, X2 and X3 and gives CO and a partial sum, and u_second adds that sum, X4 and CI and gives S and C, so that X1 + X2 + X3 + X4 + CI = S + 2 (C + CO) and CO never waits for CI. checks/picks.py holds the instances to the study's pick (tests/test_picks.py).

| column | source |
|---|---|
| LEF area, devices | the sums over the module's instances, as for ivhalf_fa38 |
| S, C and CO delay | the slowest path from any input to the output, by OpenSTA |
| path | the slowest path's input, the output pin of each cell on it, and the output, each with its edge |

report/compressor_timing.tcl runs OpenSTA (`sta`) on the module with the corner's Liberty, with the operating point's slew (`set_input_transition`) on every input and its load (`set_load`) on every output, both from the same code that the report uses. It runs one `report_checks -from INPUT -to OUTPUT` for every pair and writes build/report/compressor/MODULE__CORNER.txt, a header of module, corner, load and slew followed by OpenSTA's text as printed. The report reads every path and keeps the slowest to each output. It fails when the file is missing, when a line cannot be read, when a path lacks its arrival time or does not run from an input port to an output port, when an output has no path, when a path leads from CI to CO, or when OpenSTA ran at another module, corner, load or slew (to within 1e-5). The run itself fails on any error or warning from OpenSTA.

In the build of this revision the compressor is 97.680 um² with 56 devices. Its slowest paths at tt_025C_3v30 are 1960.9 ps to S (X3 through both sums), 1621.5 ps to C and 662.6 ps to CO, and at ss_100C_3v00 2739.4, 2254.7 and 901.0 ps.

## Kit rows

sky130_fd_sc_hd__ha_1, sky130_fd_sc_hd__fa_1 and sky130_fd_sc_hd__inv_1 are extracted by `signoff extract` from the kit's layout and characterised by char/char.tcl at the corners of report/kit_corners.toml (tt_025C_1v80 and ss_100C_1v60). These corners are context and not part of the specification. The function files in report/kit/ list SUM before COUT, so the characteriser writes a two-output edge in the table of SUM, and the report prints SUM, COUT and CIN as S, CO and CI. The bench runs fa_1 at the same corners.

| figure at the FO4 point | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| load (fF) | 9.715 | 9.474 |
| input slew (ps) | 85.38 | 117.72 |
| LEF area (um²), devices, gate width (um) | 12.512, 14, 7.50 | 12.512, 14, 7.50 |
| A, B capacitance (fF) | 3.237, 3.030 | 3.146, 2.967 |
| A to S rise, fall with B=0 (ps) | 190.4, 342.3 | 305.4, 574.2 |
| A to S rise, fall with B=1 (ps) | 362.5, 267.9 | 585.6, 462.3 |
| A to CO rise, fall (ps) | 208.1, 248.9 | 336.8, 399.1 |
| energy of A rising, falling with B=0 (fJ) | 38.6, 15.7 | 30.0, 12.4 |
| energy of A rising, falling with B=1 (fJ) | 47.7, 59.4 | 37.4, 46.4 |

At tt_025C_1v80 the A to SUM delays lie within 9% of the kit's own Liberty at the same point (178.9, 343.4, 332.2 and 264.1 ps).

## Second sources

report/second_sources.tcl compares the figures of the report that signoff does not simulate with a source of their own. It reads the figures from the written report and exits non-zero if any disagrees or cannot be found.

| check | second source | agreement |
|---|---|---|
| width | hand calculation of 8 or 9 nfets of 0.75 um and as many pfets of 1.5 um, which gives 18.00, 20.25 and 20.25 um, and of 14 and 19 of each for the full adders, which gives 31.50 and 42.75 um | to the 0.01 um that the report prints |
| ha16_energy | report/decks/half_adder_edge.sp on ivhalf__ha16_1 at tt_025C_3v30, A rising with B high, which switches S and CO | 10% |
| kit_ha_1 | the same deck on sky130_fd_sc_hd__ha_1 at tt_025C_1v80, for the delay to SUM and the energy of A rising with B low | 10% each |
| fa28_delay | the Liberty of ivhalf__fa28_1, read at the report's operating point, for each of the report's eight bench delays at both corners | 5% each |
| fa28_energy | report/decks/full_adder_edge.sp on ivhalf__fa28_1 at tt_025C_3v30, A rising and falling with B high and CI low, each of which switches S and CO, for the Liberty's energy of the event | 10% each |
| cmp42_delay | report/decks/compressor_path.sp on the extracted netlists of ivhalf_cmp42's two fa28_1 at tt_025C_3v30, wired as the module wires them, for the report's slowest path to CO | 10% |

The deck drives A with a straight ramp that lasts the report's slew divided by 0.6, because the slew runs from 20% to 80% of the swing. It holds B, loads S and CO with the report's load, and ties VPB to VPWR and VNB to VGND, as the characteriser does. The energy of an edge is the VPWR charge over 12 ns times VDD, less the leakage of the nanosecond before the edge. The check fails when an output has not reached the rail that the function gives. Its point.sp is written for each run, with the models, the netlist, the operating point and a subcircuit that maps the cell's ports.

A gate-width check must be exact, because one nfet of twice the width moves 18.00 to 18.75 um, within 10%.

The full-adder bench and the characteriser simulate the same extracted netlist at the same point, so fa28_delay holds them to 5%. The Liberty's figure is that of the slowest side state, as the report's is. The difference left is that the characteriser loads only the output that it measures and reads its table between grid points. In the build of this revision the bench lies within 1.2% of the Liberty for each of fa28_1's sixteen figures, and within 2.7% for the kit's fa_1 at tt_025C_1v80 on every input, output and edge. fa28_energy takes the Liberty's energy of the event as the internal energy of S's table from A in that side state, plus the zero of CO's, plus C·VDD² for the output that rises, which is how the characteriser writes an edge that switches both outputs. signoff's arcs check charges such an event to CO's table as well, so the deck is the second source of the figure that it judges there.

cmp42_delay takes the path to CO because its rise and fall differ by more than the tolerance (in the build of this revision 662.6 ps by OpenSTA for X3 falling, and 551.1 ps in the deck for X3 rising), so that a path compared on the wrong edge fails. The check reads the path from OpenSTA's file and requires the report to name the same one. For each cell on the path it takes the side state whose Liberty delay OpenSTA used, the slowest state that gives the path's edges at the stage's own slew and load, and requires that delay to lie within 1% of OpenSTA's stage delay. The deck holds the module's other inputs at those levels (0 where no stage needs one), ramps the path's input up and down at the report's slew, and loads S, C and CO with the report's load. An output that does not start, turn and end at the levels that the module's logic gives fails the check. In the build of this revision the deck gives 639.3 ps for X3 falling with X1 low and X2 high, against the report's 662.6 ps (3.6%), and its run takes about 80 s.

A run prints one line a figure, and closes with the count of figures that agree, as in "second sources: 9 of 10 agree". It exits non-zero when any disagrees.

## Datasheets

report/datasheet.tcl writes build/datasheets/CELL.rst for every cell of the library, from the same views as the comparison, and `make views` copies them to doc/datasheets/. Each page must fit one A4 page as rst2pdf renders it with report/datasheet.yaml (9 pt text, 8 pt tables, margins of 1.5 cm). Every table stands in a table directive whose widths follow the text of each column, so that rst2pdf, which sizes columns by those widths, wraps headers and prose at spaces.

A cell of three or more inputs gets a condensed timing table in place of the row for each side state and corner: one row for each input and output, and for each corner its delay, slew and internal energy, each as the output's rise and fall. Each edge is read at the side state with the longest delay for that edge, and its slew and energy at the same state.

checks/datasheet_pages.py renders the pages into PDF and counts them with pdfinfo. A page fails when rst2pdf or docutils reports anything, when no PDF is written, when the page count cannot be read, or when it is more than one. tests/test_datasheet_pages.py runs it on every built page and on two fixed pages of 40 and 41 paragraphs, which fill one page and spill onto a second, and counts those two a second time with pdftoppm. The check measures length only, so a value that rst2pdf splits inside a narrow column, or a literal block that it shrinks to the page width, still passes.

## Commands

    tclsh measure/full_adder.tcl -corner tt_025C_3v30 ivhalf__fa28_1
    tclsh measure/full_adder.tcl -corner tt_025C_3v30 -module modules/ivhalf_fa38.v ivhalf_fa38
    tclsh report/compare.tcl
    tclsh report/compressor_timing.tcl -corner tt_025C_3v30 ivhalf_cmp42
    tclsh report/second_sources.tcl [width ha16_energy kit_ha_1 fa28_delay fa28_energy cmp42_delay]
    tclsh tests/report.test -verbose pe
    tclsh report/datasheet.tcl -out build/datasheets
    checks/datasheet_pages.py report/datasheet.yaml build/datasheets/pdf build/datasheets/*.rst

report/report.mk adds both outputs to the make targets, with the kit cells' extraction and characterisation under build/report/kit, the bench's runs under build/report/full_adder and the compressor's OpenSTA runs under build/report/compressor. The report fails with a list of every missing or unreadable input, and leaves no report behind.
