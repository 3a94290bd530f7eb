.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__xnor2_1, and the sign-off configuration

ivhalf__xnor2_1
===============

ivhalf__xnor2_1 has the function ``Y = !(A ^ B)``. It is built from two input inverters and the 8-transistor complex gate of "CMOS XNOR gate: twelve transistors".

Ports
-----

====  =========  ============  ======================  ======================
port  direction  function      C at tt_025C_3v30 (fF)  C at ss_100C_3v00 (fF)
====  =========  ============  ======================  ======================
A     input                    8.034 (7.380-8.747)     7.895 (7.263-8.583)
B     input                    8.506 (7.450-9.712)     8.366 (7.336-9.541)
VGND  supply     ground rail
VNB   supply     p-well
VPB   supply     n-well
VPWR  supply     power rail
Y     output     ``!(A ^ B)``
====  =========  ============  ======================  ======================

Pin capacitance is the geometric mean of the smallest and largest side state, with their range in parentheses.

Size
----

==========  ===========  ==========  =======  ===============
width (um)  height (um)  area (um2)  devices  gate width (um)
==========  ===========  ==========  =======  ===============
6.24        4.07         25.397      12       13.50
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
A      Y       !B    tt_025C_3v30  350.8       287.4       442.3      336.7      105.9        1.8
A      Y       B     tt_025C_3v30  431.3       363.6       455.6      282.4      25.1         108.4
B      Y       !A    tt_025C_3v30  351.6       271.1       442.1      284.6      103.2        30.2
B      Y       A     tt_025C_3v30  489.5       424.7       455.7      339.4      73.6         108.5
A      Y       !B    ss_100C_3v00  480.8       418.0       602.4      491.1      85.9         2.5
A      Y       B     ss_100C_3v00  597.7       514.6       620.0      413.0      20.8         88.2
B      Y       !A    ss_100C_3v00  478.3       395.8       602.9      415.2      84.3         24.6
B      Y       A     ss_100C_3v00  679.7       607.1       620.6      496.7      60.3         89.5
=====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========

Internal energy is the supply's energy less leakage, and less the load's C·VDD² on a rising output.

Leakage
-------

============  =======================  ======================
corner        cell_leakage_power (pW)  range over states (pW)
============  =======================  ======================
tt_025C_3v30  22.6                     11.9-45.1
ss_100C_3v00  302                      162-596
============  =======================  ======================

cell_leakage_power is the mean over the 4 input states.
