.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__ha18_1, and the sign-off configuration

ivhalf__ha18_1
==============

ivhalf__ha18_1 has the functions ``S = A ^ B`` and ``CO = A & B``. S comes from the same XOR as in ivhalf__ha16_1, and CO from NAND(A, B) and an inverter.

Ports
-----

.. table::
   :widths: 6 11 13 24 24

   ====  =========  ===========  ======================  ======================
   port  direction  function     C at tt_025C_3v30 (fF)  C at ss_100C_3v00 (fF)
   ====  =========  ===========  ======================  ======================
   A     input                   12.624 (11.254-14.162)  12.422 (11.093-13.911)
   B     input                   13.529 (12.918-14.169)  13.294 (12.706-13.909)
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

.. table::
   :widths: 7 8 8 9 7

   ==========  ===========  ==========  =======  ===============
   width (um)  height (um)  area (um2)  devices  gate width (um)
   ==========  ===========  ==========  =======  ===============
   8.64        4.07         35.165      18       20.25
   ==========  ===========  ==========  =======  ===============

Width and height are the LEF SIZE, and devices are counted in the extracted netlist.

Operating point
---------------

Timing and energy are read at the library's FO4 point, a load of four inputs of ivhalf__inv_1 and that inverter's own output slew into it, by bilinear interpolation (Half-adder comparison, section Operating point).

.. table::
   :widths: 14 6 8 8

   ============  =======  =========  ===============
   corner        VDD (V)  load (fF)  input slew (ps)
   ============  =======  =========  ===============
   tt_025C_3v30  3.30     17.240     202.90
   ss_100C_3v00  3.00     16.882     271.96
   ============  =======  =========  ===============

Timing
------

Delays at 50 % and slews from 20 % to 80 % of the supply in ps, and internal energies in fJ, named by the output's edge.

.. table::
   :widths: 7 8 6 14 7 7 7 7 8 8

   =====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========
   input  output  when  corner        rise delay  fall delay  rise slew  fall slew  rise energy  fall energy
   =====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========
   A      S       !B    tt_025C_3v30  491.0       396.9       533.5      302.1      -3.6         140.6
   A      S       B     tt_025C_3v30  410.1       304.6       528.8      350.6      200.5        35.9
   B      S       !A    tt_025C_3v30  498.3       403.4       534.6      301.7      -11.6        143.4
   B      S       A     tt_025C_3v30  455.9       298.0       533.0      347.9      234.9        34.1
   A      CO            tt_025C_3v30  367.1       322.8       247.0      181.4      in S         in S
   B      CO            tt_025C_3v30  369.0       339.2       247.6      184.0      in S         in S
   A      S       !B    ss_100C_3v00  657.2       552.2       695.8      434.6      -2.1         114.7
   A      S       B     ss_100C_3v00  544.2       438.6       692.2      507.8      162.8        30.6
   B      S       !A    ss_100C_3v00  666.5       560.8       697.3      434.0      -8.8         116.8
   B      S       A     ss_100C_3v00  604.8       435.3       696.7      505.8      190.9        29.5
   A      CO            ss_100C_3v00  505.5       432.9       324.8      248.5      in S         in S
   B      CO            ss_100C_3v00  512.8       456.2       325.6      251.3      in S         in S
   =====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========

Internal energy is the supply's energy less leakage, and less the load's C·VDD² on a rising output. An edge that switches several outputs is written once, in the table of S with the others unloaded.

Leakage
-------

.. table::
   :widths: 14 20 11

   ============  =======================  ======================
   corner        cell_leakage_power (pW)  range over states (pW)
   ============  =======================  ======================
   tt_025C_3v30  31.4                     12.1-45.2
   ss_100C_3v00  423                      168-601
   ============  =======================  ======================

cell_leakage_power is the mean over the 4 input states.
