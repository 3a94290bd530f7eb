.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__haxs_1, and the sign-off configuration

ivhalf__haxs_1
==============

ivhalf__haxs_1 has the functions ``S = A ^ B`` and ``CO = A & B``. S comes from the 12-transistor static XNOR of "CMOS XNOR gate: twelve transistors" and an output inverter, and CO from NOR(A', B').

Ports
-----

====  =========  ===========  ======================  ======================
port  direction  function     C at tt_025C_3v30 (fF)  C at ss_100C_3v00 (fF)
====  =========  ===========  ======================  ======================
A     input                   8.631 (7.978-9.338)     8.490 (7.859-9.171)
B     input                   8.550 (7.328-9.977)     8.408 (7.215-9.798)
VGND  supply     ground rail
VNB   supply     p-well
VPB   supply     n-well
VPWR  supply     power rail
S     output     ``A ^ B``
CO    output     ``A & B``
====  =========  ===========  ======================  ======================

Pin capacitance is the geometric mean of the smallest and largest side state, with their range in parentheses.

Size
----

==========  ===========  ==========  =======  ===============
width (um)  height (um)  area (um2)  devices  gate width (um)
==========  ===========  ==========  =======  ===============
9.12        4.07         37.118      18       20.25
==========  ===========  ==========  =======  ===============

Width and height are the LEF SIZE, and devices are counted in the extracted netlist.

Operating point
---------------

Timing and energy are read at the library's FO4 point, a load of four inputs of ivhalf__inv_1 and that inverter's own output slew into it, by bilinear interpolation (Half-adder comparison, section Operating point).

============  =======  =========  ===============
corner        VDD (V)  load (fF)  input slew (ps)
============  =======  =========  ===============
tt_025C_3v30  3.30     17.246     192.01
ss_100C_3v00  3.00     16.890     259.11
============  =======  =========  ===============

Timing
------

Delays at 50 % and slews from 20 % to 80 % of the supply in ps, and internal energies in fJ, named by the output's edge.

=====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========
input  output  when  corner        rise delay  fall delay  rise slew  fall slew  rise energy  fall energy
=====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========
A      S       !B    tt_025C_3v30  375.5       382.6       222.1      188.4      74.7         178.4
A      S       B     tt_025C_3v30  489.6       502.1       217.9      193.6      205.1        124.1
B      S       !A    tt_025C_3v30  334.7       366.5       217.3      189.4      81.3         175.3
B      S       A     tt_025C_3v30  567.2       556.5       222.4      193.2      211.8        155.1
A      CO            tt_025C_3v30  487.9       365.8       418.6      197.5      in S         in S
B      CO            tt_025C_3v30  475.3       355.2       419.6      179.1      in S         in S
A      S       !B    ss_100C_3v00  532.6       532.3       301.4      262.5      62.8         145.7
A      S       B     ss_100C_3v00  678.7       702.4       294.4      269.2      168.2        101.8
B      S       !A    ss_100C_3v00  474.1       505.6       293.7      263.5      66.9         143.1
B      S       A     ss_100C_3v00  796.6       780.3       301.6      268.6      174.2        126.9
A      CO            ss_100C_3v00  674.7       499.5       570.7      273.4      in S         in S
B      CO            ss_100C_3v00  657.0       484.7       572.3      247.9      in S         in S
=====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========

Internal energy is the supply's energy less leakage, and less the load's C·VDD² on a rising output. An edge that switches several outputs is written once, in the table of S with the others unloaded.

Leakage
-------

============  =======================  ======================
corner        cell_leakage_power (pW)  range over states (pW)
============  =======================  ======================
tt_025C_3v30  34.5                     23.8-45.2
ss_100C_3v00  460                      320-601
============  =======================  ======================

cell_leakage_power is the mean over the 4 input states.
