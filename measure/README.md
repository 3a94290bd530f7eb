# Measurement checks

The programs in this folder are second sources for Liberty figures that sign-off judges only loosely, and the testbench that stands in for the logic of ivhalf__tap_1. Each one simulates with ngspice 45 on the kit's combined models, one thread a run, and reads the corners from the locked limits file. A check that cannot run (a missing file, an unreadable Liberty, an ngspice error or a failed measure) fails.

| program | judges | run |
|---|---|---|
| pincap.py | pin capacitance of every input of every cell | `$PYTHON_EXE measure/pincap.py --corner tt_025C_3v30` |
| energy.py | one internal-power entry against a hand-built deck | `$PYTHON_EXE measure/energy.py --corner tt_025C_3v30` |
| tap_resistance.py | tie resistance of tap_1, from its layout | `$PYTHON_EXE measure/tap_resistance.py --corner tt_025C_3v30`, and as the `tap` bench of the sign-off configuration |
| fill_leakage.py | leakage between the rails of fill_1 | `$PYTHON_EXE measure/fill_leakage.py --corner tt_025C_3v30`, and as the `fill` bench of the sign-off configuration |

The Liberty read by default is build/lib/ivhalf__CORNER.lib. The tests are in tests/test_measure.py and take about a minute.

## Pin capacitance

The testbench drives one input with a 100 ps ramp from 0 to VDD and back, with every other input held at each of its levels in turn and the outputs unloaded. The charge delivered by the source is integrated over 10 ns from the start of each edge, and C = Q / VDD. Because the window runs until the cell has settled, the result does not depend on the ramp. The extracted netlist from build/extracted is simulated, and the inputs are taken from the PININFO line of the schematic netlist.

Each pin is judged as follows.

| figure | rule |
|---|---|
| largest state over smallest, both edges together | at most 1.35 squared (1.8225) |
| `capacitance` | within 10% of the geometric mean of the smallest and largest state |
| `rise_capacitance`, `fall_capacitance` | within 10% of the same statistic over that edge's states |
| each end of `rise_capacitance_range`, `fall_capacitance_range` | within 10% of the extreme state of that edge; required when the pin has side inputs |
| every state | within a factor of 1.35 of `capacitance`, and of its own edge's value |

The 10% is taken against the testbench's value. At unit sizes the A input of a NAND2 measures 2.54 fF with B low and 3.75 fF with B high, which agrees with finding R7 of the design review.

## Internal energy

The deck drives one input with a straight ramp at one grid point of the output's internal-power table (by default the middle one), with the output loaded by that grid point's capacitance. The ramp lasts the table's slew divided by the share of the swing between the library's slew thresholds, times `slew_derate_from_library`. The input moves away from its start level and back, and each edge is integrated over a window of 20 ns plus three ramps.

The energy of an edge is the charge drawn from VPWR and VPB, times VDD, less the leakage current measured in the nanosecond before the edge over the window, less C·VDD² for every output that rises. VPB is counted because it is the n-well, which tap_1 ties to the same supply. The edge's energy is compared with `rise_power` or `fall_power`, by the direction in which the table's output moved, within 10%. Energy in the Liberty is in units of `capacitive_load_unit` times `voltage_unit` squared, which is pJ for pF and V.

Note that on ivhalf__inv_1 the n-well carries about 1.1 fC each edge, in opposite directions on the two edges. Left out, it moves the falling-output energy at the middle grid point from -7.7 fJ to -11.5 fJ, so the choice of supplies must match the characteriser's.

For a cell with several inputs and outputs the event names its side inputs, the output whose table receives it and the load on the other outputs. With B held high, A rising on a half adder switches both S and CO. The whole event is compared with the table of S (with the `when` that matches B), and the C·VDD² of every output that rises is removed:

    $PYTHON_EXE measure/energy.py --cell ivhalf__ha16_1 --pin A --side B=1 --table S

## Tie resistance of tap_1

The extracted netlist of tap_1 leaves VPB and VNB open, because Magic's extraction does not model the tie through the well. The testbench therefore builds the tie from the layout (build/gds/ivhalf__tap_1.gds). For each rail it takes the met1 under the rail's label, the mcons under that metal, the li1 that they land on, and every licon from that li1 onto a tap of the matching kind (an n-tap inside the n-well for VPWR, a p-tap outside it for VGND). The li1 is cut into pieces of at most 10 nm on a grid through every edge, each cut is one node, and ngspice solves the network.

| element | kit model | typical value at 30 C |
|---|---|---|
| mcon | mrcl1 | 9.3 ohm a cut |
| licon on n+ tap | mrcn | 182 ohm a cut |
| licon on p+ tap | mrcp | 600 ohm a cut |
| li1 | sky130_fd_pr__res_generic_l1 | 12.3 ohm a square |

The models carry temperature coefficients, and the kit has a high-resistance set of them (its `hh` library section, 296 ohm and 789 ohm a licon). The testbench prints each path with the corner's own models and with the high-resistance set at the corner's temperature. The kit gives no process-corner shift of these resistors within the tt and ss sections, so the two sign-off corners differ only by temperature. ngspice ignores the models' `tref = 30` and would take their values at 27 C, so the decks set `tnom = 30`.

The figure runs from the rail's metal to the tap diffusion. It leaves out the met1 rail itself (about 0.1 ohm), the spreading resistance of the well beneath the tap, and the width bias of the li1 model (0.017 um), which would lower the li1 share by up to 10%.

The figures below were printed by `$PYTHON_EXE measure/tap_resistance.py --corner CORNER` on the tap_1 layout of this revision, the same command that signoff's `tap` bench runs.

| figure | tt_025C_3v30 | ss_100C_3v00 | limit |
|---|---|---|---|
| vpwr_vpb_ohm | 127.6 | 131.3 | 1000 |
| vgnd_vnb_ohm | 612.3 | 647.0 | 1000 |
| vpwr_vpb_res_high_ohm | 186.7 | 191.9 | 1000 |
| vgnd_vnb_res_high_ohm | 811.0 | 856.9 | 1000 |

The limit of 1 kohm is a tenth of the resistance of the n-well itself over the tap distance of the template. A single row's n-well is 2.16 um wide, and at the kit's 1700 ohm a square its 15 um to the nearest tap amount to about 11.8 kohm, so a tie within the limit adds less than 10% to the well path that the tap rule relies on. The p-well's sheet resistance is higher, so the same limit is stricter there. A path with no licon or no mcon is reported as open, and the bench exits non-zero.

## Leakage of fill_1

The testbench holds VPWR and VPB at VDD and VGND and VNB at 0, runs an operating point of the extracted netlist, and prints the current drawn from VPWR and VPB in pA. The limit of 0.1 pA is under a tenth of the mean leakage of one inv_1 at tt_025C_3v30 (1.8 pA). gmin is set to 1e-15 S, because the default of 1e-12 S alone carries 3.3 pA across a junction at 3.3 V. Magic does not extract the n-well junction, and the combined models have no n-well diode, so its leakage is outside the figure, as it is for every cell.
