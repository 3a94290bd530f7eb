.. written by report/compare.tcl from the LEF, extracted netlists and Liberty of each cell, the results of the full-adder bench and OpenSTA's paths of the compressor and the incrementers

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
tt_025C_3v30  ivhalf__inv_1           17.240     202.90
ss_100C_3v00  ivhalf__inv_1           16.882     271.96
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
ivhalf__ha16_1         tt_025C_3v30  8.417   8.197-8.642    8.791   8.064-9.583
ivhalf__ha18_1         tt_025C_3v30  12.624  11.254-14.162  13.529  12.918-14.169
ivhalf__haxs_1         tt_025C_3v30  8.633   7.981-9.338    8.553   7.331-9.978
ivhalf__ha16_1         ss_100C_3v00  8.256   8.047-8.471    8.650   7.946-9.417
ivhalf__ha18_1         ss_100C_3v00  12.422  11.093-13.911  13.294  12.706-13.909
ivhalf__haxs_1         ss_100C_3v00  8.492   7.862-9.172    8.408   7.214-9.799
sky130_fd_sc_hd__ha_1  tt_025C_1v80  3.241   3.092-3.397    3.037   2.986-3.088
sky130_fd_sc_hd__ha_1  ss_100C_1v60  3.147   2.999-3.302    2.968   2.919-3.019
=====================  ============  ======  =============  ======  =============

Delay from A
------------

Delays in ps, from A to each output, named by the output's edge. S is given for each level of B, since A drives it in both senses. CO switches only with B high.

=====================  ============  ===========  ===========  ===========  ===========  =======  =======
cell                   corner        S rise, B=0  S fall, B=0  S rise, B=1  S fall, B=1  CO rise  CO fall
=====================  ============  ===========  ===========  ===========  ===========  =======  =======
ivhalf__ha16_1         tt_025C_3v30  525.6        452.5        431.5        314.4        491.8    358.9
ivhalf__ha18_1         tt_025C_3v30  491.0        396.9        410.1        304.6        367.1    322.8
ivhalf__haxs_1         tt_025C_3v30  425.0        427.4        531.6        547.5        536.8    395.6
ivhalf__ha16_1         ss_100C_3v00  714.8        631.9        580.4        457.4        670.7    482.7
ivhalf__ha18_1         ss_100C_3v00  657.2        552.2        544.2        438.6        505.5    432.9
ivhalf__haxs_1         ss_100C_3v00  585.1        580.6        723.5        751.7        725.3    531.3
sky130_fd_sc_hd__ha_1  tt_025C_1v80  191.4        342.3        362.5        268.2        208.4    248.9
sky130_fd_sc_hd__ha_1  ss_100C_1v60  306.0        574.2        585.6        462.5        337.1    399.1
=====================  ============  ===========  ===========  ===========  ===========  =======  =======

Switching energy
----------------

Energies in fJ, per edge of A, with every output loaded at the operating point. Each is the internal energy of every output that the edge switches, plus the load's CV2 on each output that rises. The characteriser writes an edge that switches both S and CO in the table of one of them, with zero in the other's, so the sum counts it once. The last column is per rise and fall pair of A, the mean over the two levels of B.

=====================  ============  ===========  ===========  ===========  ===========  ==========
cell                   corner        A rise, B=0  A fall, B=0  A rise, B=1  A fall, B=1  pair, mean
=====================  ============  ===========  ===========  ===========  ===========  ==========
ivhalf__ha16_1         tt_025C_3v30  232.2        141.6        249.7        371.8        497.6
ivhalf__ha18_1         tt_025C_3v30  184.2        140.6        223.6        388.3        468.3
ivhalf__haxs_1         tt_025C_3v30  262.8        179.7        309.8        392.3        572.3
ivhalf__ha16_1         ss_100C_3v00  189.4        115.4        204.5        302.9        406.1
ivhalf__ha18_1         ss_100C_3v00  149.9        114.7        182.5        314.7        380.9
ivhalf__haxs_1         ss_100C_3v00  215.1        146.7        252.5        319.8        467.0
sky130_fd_sc_hd__ha_1  tt_025C_1v80  38.6         15.7         47.7         59.4         80.7
sky130_fd_sc_hd__ha_1  ss_100C_1v60  30.0         12.4         37.4         46.4         63.1
=====================  ============  ===========  ===========  ===========  ===========  ==========

Full-adder comparison
=====================

The two full adders of the library are compared at the same corners and operating point (section Operating point above), with the same unit devices. Rows of sky130_fd_sc_hd__fa_1 at tt_025C_1v80 and ss_100C_1v60 are given as context only. That cell is characterised by the same program on a grid of two slews by two loads, because only its pin capacitance is read from its Liberty, and its pins CIN, SUM and COUT are listed as CI, S and CO.

Smallest rival
--------------

ivhalf__fa28_1 is the smallest rival, with 48.840 um2 of LEF area against 80.098 um2 for ivhalf_fa38.

The pick is by LEF area, and equal areas are separated as for the half adders. ivhalf_fa38 is a Verilog module of the instances u_ab (ivhalf__ha16_1), u_ci (ivhalf__ha16_1) and u_carry (ivhalf__or2_1), and its LEF area, devices and gate width are the sums of theirs.

Full-adder size
---------------

=====================  ============  ==============  =======  ===============
cell                   corner        LEF area (um2)  devices  gate width (um)
=====================  ============  ==============  =======  ===============
ivhalf__fa28_1         tt_025C_3v30  48.840          28       31.50
ivhalf_fa38            tt_025C_3v30  80.098          38       42.75
ivhalf__fa28_1         ss_100C_3v00  48.840          28       31.50
ivhalf_fa38            ss_100C_3v00  80.098          38       42.75
sky130_fd_sc_hd__fa_1  tt_025C_1v80  20.019          28       13.38
sky130_fd_sc_hd__fa_1  ss_100C_1v60  20.019          28       13.38
=====================  ============  ==============  =======  ===============

Full-adder input capacitance
----------------------------

Each pin's capacitance is the Liberty value. An input of ivhalf_fa38 takes the sum over the cell pins that it drives, which are u_ab/A for A, u_ab/B for B and u_ci/B for CI.

=====================  ============  ======  ======  =======
cell                   corner        A (fF)  B (fF)  CI (fF)
=====================  ============  ======  ======  =======
ivhalf__fa28_1         tt_025C_3v30  14.758  13.653  11.029
ivhalf_fa38            tt_025C_3v30  8.417   8.791   8.791
ivhalf__fa28_1         ss_100C_3v00  14.536  13.433  10.840
ivhalf_fa38            ss_100C_3v00  8.256   8.650   8.650
sky130_fd_sc_hd__fa_1  tt_025C_1v80  7.364   6.349   4.889
sky130_fd_sc_hd__fa_1  ss_100C_1v60  7.181   6.210   4.795
=====================  ============  ======  ======  =======

Full-adder delay
----------------

Delays in ps, from A and from CI to each output, named by the output's edge. They come from one ngspice run of measure/full_adder.tcl on the extracted netlists at each corner, which drives the inputs at the operating point's slew and loads S and CO with its load. The instances of a module are wired as its Verilog wires them. Each figure is that of the slowest state of the other two inputs.

=====================  ============  ===========  ===========  ============  ============  ============  ============  =============  =============
cell                   corner        A to S rise  A to S fall  A to CO rise  A to CO fall  CI to S rise  CI to S fall  CI to CO rise  CI to CO fall
=====================  ============  ===========  ===========  ============  ============  ============  ============  =============  =============
ivhalf__fa28_1         tt_025C_3v30  998.9        946.6        606.9         653.0         1000.0        904.9         563.3          664.9
ivhalf_fa38            tt_025C_3v30  934.0        793.8        1013.7        964.6         495.9         428.0         571.3          596.1
ivhalf__fa28_1         ss_100C_3v00  1382.7       1322.4       844.6         887.0         1384.3        1276.2        794.8          903.1
ivhalf_fa38            ss_100C_3v00  1283.5       1117.9       1401.6        1340.7        675.7         597.5         790.7          820.5
sky130_fd_sc_hd__fa_1  tt_025C_1v80  647.2        558.1        241.3         512.1         587.0         529.4         230.1          452.8
sky130_fd_sc_hd__fa_1  ss_100C_1v60  1112.6       964.2        396.7         874.2         1005.2        917.6         373.0          768.8
=====================  ============  ===========  ===========  ============  ============  ============  ============  =============  =============

Full-adder switching energy
---------------------------

Energies in fJ per rise and fall pair of one input, drawn from VPWR in the same run less the leakage before each edge, so that the charge of the loads is included. Each is the mean over the four states of the other two inputs.

=====================  ============  ============  =============
cell                   corner        A pair, mean  CI pair, mean
=====================  ============  ============  =============
ivhalf__fa28_1         tt_025C_3v30  668.5         672.6
ivhalf_fa38            tt_025C_3v30  976.4         558.4
ivhalf__fa28_1         ss_100C_3v00  544.9         548.6
ivhalf_fa38            ss_100C_3v00  798.3         456.1
sky130_fd_sc_hd__fa_1  tt_025C_1v80  89.1          87.9
sky130_fd_sc_hd__fa_1  ss_100C_1v60  69.7          68.7
=====================  ============  ============  =============

4:2 compressor
==============

ivhalf_cmp42 is a Verilog module of the instances u_first (ivhalf__fa28_1) and u_second (ivhalf__fa28_1), and its LEF area and devices are the sums of theirs. Each delay is that of the slowest path from any input to the output, as OpenSTA finds it on the module with the corner's Liberty, with the operating point's slew on every input and its load on every output (section Operating point above). CO does not depend on CI, and a path from CI to CO stops the report.

Compressor size and delay
-------------------------

Delays in ps.

============  ============  ==============  =======  ======  ======  =======
cell          corner        LEF area (um2)  devices  S (ps)  C (ps)  CO (ps)
============  ============  ==============  =======  ======  ======  =======
ivhalf_cmp42  tt_025C_3v30  97.680          56       1960.9  1621.5  662.6
ivhalf_cmp42  ss_100C_3v00  97.680          56       2739.4  2254.7  901.0
============  ============  ==============  =======  ======  ======  =======

Compressor paths
----------------

The slowest path to each output, from its input through the output pin of each cell, with each edge.

============  ============  ======  ==========  =================================================
cell          corner        output  delay (ps)  path
============  ============  ======  ==========  =================================================
ivhalf_cmp42  tt_025C_3v30  S       1960.9      X3 fall, u_first/S rise, u_second/S fall, S fall
ivhalf_cmp42  tt_025C_3v30  C       1621.5      X1 rise, u_first/S fall, u_second/CO fall, C fall
ivhalf_cmp42  tt_025C_3v30  CO      662.6       X3 fall, u_first/CO fall, CO fall
ivhalf_cmp42  ss_100C_3v00  S       2739.4      X3 fall, u_first/S rise, u_second/S fall, S fall
ivhalf_cmp42  ss_100C_3v00  C       2254.7      X3 fall, u_first/S rise, u_second/CO rise, C rise
ivhalf_cmp42  ss_100C_3v00  CO      901.0       X3 fall, u_first/CO fall, CO fall
============  ============  ======  ==========  =================================================

Incrementers
============

An incrementer gives y = x + 1 and an overflow output. synth/synth.tcl maps it onto a chain of one half adder, with ivhalf__inv_1 as its first stage, since bit 0 of an increment by one is !x[0] and its carry is x[0] itself. Each of the three half adders is tried in turn. The abc rows come from the same script with the chain mapping off, so that abc maps the plain RTL onto the library alone. The area is the sum of the cells' LEF areas. Each delay is that of the slowest path from any input to any output, as OpenSTA finds it on the netlist with the corner's Liberty, at the operating point (section Operating point above).

Incrementer size and delay
--------------------------

Delays in ps.

====  ====================  =====  ==============  =================  =================
bits  mapping               cells  LEF area (um2)  tt_025C_3v30 (ps)  ss_100C_3v00 (ps)
====  ====================  =====  ==============  =================  =================
8     ivhalf__ha16_1 chain  8      238.339         2571.5             3567.4
8     ivhalf__ha18_1 chain  8      252.014         2558.7             3541.4
8     ivhalf__haxs_1 chain  8      265.690         3148.1             4329.3
8     abc                   24     285.226         2365.1             3318.7
16    ivhalf__ha16_1 chain  16     504.029         5277.9             7345.4
16    ivhalf__ha18_1 chain  16     533.333         5305.6             7374.7
16    ivhalf__haxs_1 chain  16     562.637         6507.7             8952.3
16    abc                   50     601.709         4854.6             6820.2
====  ====================  =====  ==============  =================  =================

Incrementer paths
-----------------

====  ====================  ============  ====  =====
bits  mapping               corner        from  to
====  ====================  ============  ====  =====
8     ivhalf__ha16_1 chain  tt_025C_3v30  x[1]  y[7]
8     ivhalf__ha16_1 chain  ss_100C_3v00  x[1]  y[7]
8     ivhalf__ha18_1 chain  tt_025C_3v30  x[0]  y[7]
8     ivhalf__ha18_1 chain  ss_100C_3v00  x[0]  y[7]
8     ivhalf__haxs_1 chain  tt_025C_3v30  x[1]  y[7]
8     ivhalf__haxs_1 chain  ss_100C_3v00  x[1]  y[7]
8     abc                   tt_025C_3v30  x[1]  y[7]
8     abc                   ss_100C_3v00  x[1]  y[7]
16    ivhalf__ha16_1 chain  tt_025C_3v30  x[1]  y[15]
16    ivhalf__ha16_1 chain  ss_100C_3v00  x[1]  y[15]
16    ivhalf__ha18_1 chain  tt_025C_3v30  x[0]  y[15]
16    ivhalf__ha18_1 chain  ss_100C_3v00  x[0]  y[15]
16    ivhalf__haxs_1 chain  tt_025C_3v30  x[1]  y[15]
16    ivhalf__haxs_1 chain  ss_100C_3v00  x[1]  y[15]
16    abc                   tt_025C_3v30  x[1]  y[15]
16    abc                   ss_100C_3v00  x[1]  y[15]
====  ====================  ============  ====  =====

Smallest and fastest incrementer
--------------------------------

At 8 bits the ivhalf__ha16_1 chain is the smallest, at 238.339 um2. At tt_025C_3v30 abc's netlist is the fastest, at 2365.1 ps. At ss_100C_3v00 abc's netlist is the fastest, at 3318.7 ps. The smallest chain, of ivhalf__ha16_1, takes 16.4 % less area than abc's netlist, and its worst path is 8.7 % longer at tt_025C_3v30 and 7.5 % longer at ss_100C_3v00. Against what synthesis makes on its own, the chain wins on area and loses on delay at every corner.

At 16 bits the ivhalf__ha16_1 chain is the smallest, at 504.029 um2. At tt_025C_3v30 abc's netlist is the fastest, at 4854.6 ps. At ss_100C_3v00 abc's netlist is the fastest, at 6820.2 ps. The smallest chain, of ivhalf__ha16_1, takes 16.2 % less area than abc's netlist, and its worst path is 8.7 % longer at tt_025C_3v30 and 7.7 % longer at ss_100C_3v00. Against what synthesis makes on its own, the chain wins on area and loses on delay at every corner.
