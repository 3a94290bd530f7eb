.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__ha18_1, and the sign-off configuration

ivhalf__ha18_1
==============

ivhalf__ha18_1 has the functions ``S = A ^ B`` and ``CO = A & B``. S comes from the same XOR as in ivhalf__ha16_1, and CO from NAND(A, B) and an inverter.

Ports
-----

====  =========  ===========  ======================  ======================
port  direction  function     C at tt_025C_3v30 (fF)  C at ss_100C_3v00 (fF)
====  =========  ===========  ======================  ======================
A     input                   12.622 (11.249-14.162)  12.419 (11.087-13.912)
B     input                   13.528 (12.923-14.162)  13.295 (12.715-13.900)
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
8.64        4.07         35.165      18       20.25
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
A      S       !B    tt_025C_3v30  429.8       371.7       448.4      283.4      -3.4         142.1
A      S       B     tt_025C_3v30  355.1       289.4       444.2      336.8      199.7        35.4
B      S       !A    tt_025C_3v30  433.2       369.8       448.9      283.1      -11.7        144.0
B      S       A     tt_025C_3v30  394.4       288.3       448.1      335.6      234.1        34.2
A      CO            tt_025C_3v30  336.7       298.0       217.5      170.1      in S         in S
B      CO            tt_025C_3v30  337.0       316.6       217.4      170.8      in S         in S
A      S       !B    ss_100C_3v00  594.8       525.9       610.1      414.7      -2.2         115.5
A      S       B     ss_100C_3v00  487.6       421.6       605.9      491.6      162.2        30.1
B      S       !A    ss_100C_3v00  600.2       525.6       611.1      414.2      -9.0         117.1
B      S       A     ss_100C_3v00  541.5       423.8       611.2      491.6      190.2        29.4
A      CO            ss_100C_3v00  473.7       407.0       294.3      235.6      in S         in S
B      CO            ss_100C_3v00  477.9       432.2       294.3      236.6      in S         in S
=====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========

Internal energy is the supply's energy less leakage, and less the load's C·VDD² on a rising output. An edge that switches several outputs is written once, in the table of S with the others unloaded.

Leakage
-------

============  =======================  ======================
corner        cell_leakage_power (pW)  range over states (pW)
============  =======================  ======================
tt_025C_3v30  31.4                     12.0-45.2
ss_100C_3v00  423                      168-601
============  =======================  ======================

cell_leakage_power is the mean over the 4 input states.
