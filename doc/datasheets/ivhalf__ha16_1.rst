.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__ha16_1, and the sign-off configuration

ivhalf__ha16_1
==============

ivhalf__ha16_1 has the functions ``S = A ^ B`` and ``CO = A & B``. S comes from the 12-transistor complementary XOR of "CMOS half adder: 16-transistor circuit", and CO from NOR(A', B') on that XOR's input inverters.

Ports
-----

.. table::
   :widths: 6 11 13 21 21

   ====  =========  ===========  ======================  ======================
   port  direction  function     C at tt_025C_3v30 (fF)  C at ss_100C_3v00 (fF)
   ====  =========  ===========  ======================  ======================
   A     input                   8.417 (8.197-8.642)     8.256 (8.047-8.471)
   B     input                   8.791 (8.064-9.583)     8.650 (7.946-9.417)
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
   8.16        4.07         33.211      16       18.00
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
   A      S       !B    tt_025C_3v30  525.6       452.5       504.1      315.4      44.4         141.6
   A      S       B     tt_025C_3v30  431.5       314.4       492.7      352.7      184.0        62.0
   B      S       !A    tt_025C_3v30  494.6       427.6       501.7      315.2      35.0         134.1
   B      S       A     tt_025C_3v30  395.5       311.1       486.5      355.2      152.9        46.0
   A      CO            tt_025C_3v30  491.8       358.9       432.3      199.9      in S         in S
   B      CO            tt_025C_3v30  445.4       322.4       431.3      184.3      in S         in S
   A      S       !B    ss_100C_3v00  714.8       631.9       671.8      452.9      37.5         115.4
   A      S       B     ss_100C_3v00  580.4       457.4       657.4      514.1      151.0        52.6
   B      S       !A    ss_100C_3v00  672.5       595.5       668.9      452.5      29.9         109.1
   B      S       A     ss_100C_3v00  534.8       451.4       650.5      518.5      125.0        39.4
   A      CO            ss_100C_3v00  670.7       482.7       582.1      273.6      in S         in S
   B      CO            ss_100C_3v00  610.9       435.0       580.7      251.7      in S         in S
   =====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========

Internal energy is the supply's energy less leakage, and less the load's C·VDD² on a rising output. An edge that switches several outputs is written once, in the table of S with the others unloaded.

Leakage
-------

.. table::
   :widths: 14 20 11

   ============  =======================  ======================
   corner        cell_leakage_power (pW)  range over states (pW)
   ============  =======================  ======================
   tt_025C_3v30  28.5                     23.7-33.3
   ss_100C_3v00  382                      317-446
   ============  =======================  ======================

cell_leakage_power is the mean over the 4 input states.
