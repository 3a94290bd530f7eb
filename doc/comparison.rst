.. written by report/compare.tcl from the LEF, extracted netlists and Liberty of each cell

Half-adder comparison
=====================

The three half adders of the library are compared at each corner of the specification, with the same unit devices, so that the figures follow from the topology alone. Rows of sky130_fd_sc_hd__ha_1 at tt_025C_1v80 and ss_100C_1v60 are given as context only. That cell is characterised by the same program from its extracted netlist, at its own library's operating point, and its outputs SUM and COUT are listed as S and CO.

Smallest rival
--------------

ivhalf__ha16_1 is the smallest rival, with 33.211 um2 of LEF area against 35.165 um2 for ivhalf__ha18_1 and 37.118 um2 for ivhalf__haxs_1.

The pick is by LEF area. Equal areas are separated by device count, then by total gate width.

Operating point
---------------

Every delay and energy is read at the library's own FO4 point. The load is four times the input capacitance of the library's inverter, on each output. The input slew is the output slew of that inverter into the same load, taken as the fixed point at which the mean of its rise_transition and fall_transition equals the slew that drives it, as along a chain of such inverters. Each table is read by bilinear interpolation between its grid points, and a point outside a table's grid stops the report. Slews run from 20 % to 80 % of the supply, and delays are taken at 50 %.

============  ======================  =========  ===============
corner        inverter                load (fF)  input slew (ps)
============  ======================  =========  ===============
tt_025C_3v30  ivhalf__inv_1           17.246     192.01
ss_100C_3v00  ivhalf__inv_1           16.890     259.11
tt_025C_1v80  sky130_fd_sc_hd__inv_1  9.715      85.38
ss_100C_1v60  sky130_fd_sc_hd__inv_1  9.474      117.72
============  ======================  =========  ===============

Size
----

The area is the SIZE of the cell's LEF macro. Devices and total gate width are counted in the extracted netlist, a multiplier counting as that many devices.

=====================  ============  ==============  =======  ===============
cell                   corner        LEF area (um2)  devices  gate width (um)
=====================  ============  ==============  =======  ===============
ivhalf__ha16_1         tt_025C_3v30  33.211          16       18.00
ivhalf__ha18_1         tt_025C_3v30  35.165          18       20.25
ivhalf__haxs_1         tt_025C_3v30  37.118          18       20.25
ivhalf__ha16_1         ss_100C_3v00  33.211          16       18.00
ivhalf__ha18_1         ss_100C_3v00  35.165          18       20.25
ivhalf__haxs_1         ss_100C_3v00  37.118          18       20.25
sky130_fd_sc_hd__ha_1  tt_025C_1v80  12.512          14       7.50
sky130_fd_sc_hd__ha_1  ss_100C_1v60  12.512          14       7.50
=====================  ============  ==============  =======  ===============

Input capacitance
-----------------

Each pin's capacitance is the Liberty value, the geometric mean of its smallest and largest side state. The range runs from the smallest to the largest side state on either edge, from rise_capacitance_range and fall_capacitance_range.

=====================  ============  ======  =============  ======  =============
cell                   corner        A (fF)  A range (fF)   B (fF)  B range (fF)
=====================  ============  ======  =============  ======  =============
ivhalf__ha16_1         tt_025C_3v30  8.417   8.201-8.639    8.791   8.063-9.585
ivhalf__ha18_1         tt_025C_3v30  12.622  11.249-14.162  13.528  12.923-14.162
ivhalf__haxs_1         tt_025C_3v30  8.631   7.978-9.338    8.550   7.328-9.977
ivhalf__ha16_1         ss_100C_3v00  8.258   8.054-8.468    8.649   7.943-9.417
ivhalf__ha18_1         ss_100C_3v00  12.419  11.087-13.912  13.295  12.715-13.900
ivhalf__haxs_1         ss_100C_3v00  8.490   7.859-9.171    8.408   7.215-9.798
sky130_fd_sc_hd__ha_1  tt_025C_1v80  3.241   3.092-3.397    3.037   2.986-3.088
sky130_fd_sc_hd__ha_1  ss_100C_1v60  3.147   2.999-3.302    2.968   2.919-3.019
=====================  ============  ======  =============  ======  =============

Delay from A
------------

Delays in ps, from A to each output, named by the output's edge. S is given for each level of B, since A drives it in both senses. CO switches only with B high.

=====================  ============  ===========  ===========  ===========  ===========  =======  =======
cell                   corner        S rise, B=0  S fall, B=0  S rise, B=1  S fall, B=1  CO rise  CO fall
=====================  ============  ===========  ===========  ===========  ===========  =======  =======
ivhalf__ha16_1         tt_025C_3v30  490.7        423.7        395.3        298.7        464.7    334.6
ivhalf__ha18_1         tt_025C_3v30  429.8        371.7        355.1        289.4        336.7    298.0
ivhalf__haxs_1         tt_025C_3v30  375.5        382.6        489.6        502.1        487.9    365.8
ivhalf__ha16_1         ss_100C_3v00  678.9        600.5        543.3        439.7        643.0    457.4
ivhalf__ha18_1         ss_100C_3v00  594.8        525.9        487.6        421.6        473.7    407.0
ivhalf__haxs_1         ss_100C_3v00  532.6        532.3        678.7        702.4        674.7    499.5
sky130_fd_sc_hd__ha_1  tt_025C_1v80  191.4        342.3        362.5        268.2        208.4    248.9
sky130_fd_sc_hd__ha_1  ss_100C_1v60  306.0        574.2        585.6        462.5        337.1    399.1
=====================  ============  ===========  ===========  ===========  ===========  =======  =======

Switching energy
----------------

Energies in fJ, per edge of A, with every output loaded at the operating point. Each is the internal energy of every output that the edge switches, plus the load's CV2 on each output that rises. The characteriser writes an edge that switches both S and CO in the table of one of them, with zero in the other's, so the sum counts it once. The last column is per rise and fall pair of A, the mean over the two levels of B.

=====================  ============  ===========  ===========  ===========  ===========  ==========
cell                   corner        A rise, B=0  A fall, B=0  A rise, B=1  A fall, B=1  pair, mean
=====================  ============  ===========  ===========  ===========  ===========  ==========
ivhalf__ha16_1         tt_025C_3v30  232.3        141.7        249.4        371.1        497.2
ivhalf__ha18_1         tt_025C_3v30  184.4        142.1        223.2        387.5        468.6
ivhalf__haxs_1         tt_025C_3v30  262.5        178.4        311.9        392.9        572.8
ivhalf__ha16_1         ss_100C_3v00  189.4        115.4        204.3        302.5        405.8
ivhalf__ha18_1         ss_100C_3v00  149.8        115.5        182.1        314.2        380.8
ivhalf__haxs_1         ss_100C_3v00  214.8        145.7        253.9        320.2        467.3
sky130_fd_sc_hd__ha_1  tt_025C_1v80  38.6         15.7         47.7         59.4         80.7
sky130_fd_sc_hd__ha_1  ss_100C_1v60  30.0         12.4         37.4         46.4         63.1
=====================  ============  ===========  ===========  ===========  ===========  ==========
