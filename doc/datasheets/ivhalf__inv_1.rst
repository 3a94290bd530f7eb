.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__inv_1, and the sign-off configuration

ivhalf__inv_1
=============

ivhalf__inv_1 has the function ``Y = !A``. It is a unit inverter.

Ports
-----

.. table::
   :widths: 6 11 13 21 21

   ====  =========  ===========  ======================  ======================
   port  direction  function     C at tt_025C_3v30 (fF)  C at ss_100C_3v00 (fF)
   ====  =========  ===========  ======================  ======================
   A     input                   4.310 (4.310-4.310)     4.221 (4.216-4.225)
   VGND  supply     ground rail
   VNB   supply     p-well
   VPB   supply     n-well
   VPWR  supply     power rail
   Y     output     ``!A``
   ====  =========  ===========  ======================  ======================

Pin capacitance is the geometric mean of the smallest and largest side state, with their range in parentheses.

Size
----

.. table::
   :widths: 7 8 7 9 7

   ==========  ===========  ==========  =======  ===============
   width (um)  height (um)  area (um2)  devices  gate width (um)
   ==========  ===========  ==========  =======  ===============
   1.44        4.07         5.861       2        2.25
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
   A      Y             tt_025C_3v30  235.0       199.5       225.0      180.8      40.8         -7.8
   A      Y             ss_100C_3v00  311.5       272.8       297.3      246.6      33.3         -6.1
   =====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========

Internal energy is the supply's energy less leakage, and less the load's C·VDD² on a rising output.

Leakage
-------

.. table::
   :widths: 14 20 13

   ============  =======================  ======================
   corner        cell_leakage_power (pW)  range over states (pW)
   ============  =======================  ======================
   tt_025C_3v30  5.93                     0.0313-11.8
   ss_100C_3v00  79.2                     2.16-156
   ============  =======================  ======================

cell_leakage_power is the mean over the 2 input states.
