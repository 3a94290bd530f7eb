.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__ha16_1, and the sign-off configuration

ivhalf__ha16_1
==============

ivhalf__ha16_1 has the functions ``S = A ^ B`` and ``CO = A & B``. S comes from the 12-transistor complementary XOR of "CMOS half adder: 16-transistor circuit", and CO from NOR(A', B') on that XOR's input inverters.

Ports
-----

====  =========  ===========  ======================  ======================
port  direction  function     C at tt_025C_3v30 (fF)  C at ss_100C_3v00 (fF)
====  =========  ===========  ======================  ======================
A     input                   8.417 (8.201-8.639)     8.258 (8.054-8.468)
B     input                   8.791 (8.063-9.585)     8.649 (7.943-9.417)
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
8.16        4.07         33.211      16       18.00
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
A      S       !B    tt_025C_3v30  490.7       423.7       459.1      291.2      44.5         141.7
A      S       B     tt_025C_3v30  395.3       298.7       448.4      335.8      183.3        61.6
B      S       !A    tt_025C_3v30  463.5       401.7       458.2      291.4      34.9         133.9
B      S       A     tt_025C_3v30  367.5       301.0       442.9      340.2      153.1        45.7
A      CO            tt_025C_3v30  464.7       334.6       414.1      189.6      in S         in S
B      CO            tt_025C_3v30  429.6       305.5       413.5      171.3      in S         in S
A      S       !B    ss_100C_3v00  678.9       600.5       626.5      426.9      37.4         115.4
A      S       B     ss_100C_3v00  543.3       439.7       612.9      495.6      150.5        52.3
B      S       !A    ss_100C_3v00  640.7       567.8       625.2      426.9      29.7         108.9
B      S       A     ss_100C_3v00  505.8       439.6       606.6      501.2      125.0        39.1
A      CO            ss_100C_3v00  643.0       457.4       563.7      262.0      in S         in S
B      CO            ss_100C_3v00  594.7       417.1       562.8      237.0      in S         in S
=====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========

Internal energy is the supply's energy less leakage, and less the load's C·VDD² on a rising output. An edge that switches several outputs is written once, in the table of S with the others unloaded.

Leakage
-------

============  =======================  ======================
corner        cell_leakage_power (pW)  range over states (pW)
============  =======================  ======================
tt_025C_3v30  28.6                     23.8-33.3
ss_100C_3v00  382                      317-446
============  =======================  ======================

cell_leakage_power is the mean over the 4 input states.
