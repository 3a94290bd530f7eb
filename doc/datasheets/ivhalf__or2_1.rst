.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__or2_1, and the sign-off configuration

ivhalf__or2_1
=============

ivhalf__or2_1 has the function ``X = A | B``. It is the static NOR of ivhalf__nor2_1 into a unit inverter.

Ports
-----

.. table::
   :widths: 6 11 13 21 21

   ====  =========  ===========  ======================  ======================
   port  direction  function     C at tt_025C_3v30 (fF)  C at ss_100C_3v00 (fF)
   ====  =========  ===========  ======================  ======================
   A     input                   3.418 (2.624-4.450)     3.358 (2.582-4.367)
   B     input                   4.044 (3.746-4.365)     3.967 (3.676-4.281)
   VGND  supply     ground rail
   VNB   supply     p-well
   VPB   supply     n-well
   VPWR  supply     power rail
   X     output     ``A | B``
   ====  =========  ===========  ======================  ======================

Pin capacitance is the geometric mean of the smallest and largest side state, with their range in parentheses.

Size
----

.. table::
   :widths: 7 8 8 9 7

   ==========  ===========  ==========  =======  ===============
   width (um)  height (um)  area (um2)  devices  gate width (um)
   ==========  ===========  ==========  =======  ===============
   3.36        4.07         13.675      6        6.75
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
   A      X             tt_025C_3v30  293.9       379.3       220.3      193.0      35.3         82.6
   B      X             tt_025C_3v30  315.8       384.9       221.1      193.1      38.1         97.1
   A      X             ss_100C_3v00  400.7       519.1       291.0      265.7      29.1         67.7
   B      X             ss_100C_3v00  431.2       530.7       292.4      265.9      32.5         79.8
   =====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========

Internal energy is the supply's energy less leakage, and less the load's C·VDD² on a rising output.

Leakage
-------

.. table::
   :widths: 14 20 11

   ============  =======================  ======================
   corner        cell_leakage_power (pW)  range over states (pW)
   ============  =======================  ======================
   tt_025C_3v30  14.8                     11.9-23.7
   ss_100C_3v00  197                      157-313
   ============  =======================  ======================

cell_leakage_power is the mean over the 4 input states.
