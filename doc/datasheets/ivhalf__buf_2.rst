.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__buf_2, and the sign-off configuration

ivhalf__buf_2
=============

ivhalf__buf_2 has the function ``X = A``. It is a unit inverter driving an output inverter of two unit devices in parallel on each side.

Ports
-----

.. table::
   :widths: 6 11 13 21 21

   ====  =========  ===========  ======================  ======================
   port  direction  function     C at tt_025C_3v30 (fF)  C at ss_100C_3v00 (fF)
   ====  =========  ===========  ======================  ======================
   A     input                   4.614 (4.613-4.615)     4.529 (4.527-4.531)
   VGND  supply     ground rail
   VNB   supply     p-well
   VPB   supply     n-well
   VPWR  supply     power rail
   X     output     ``A``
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
   A      X             tt_025C_3v30  256.3       279.9       126.7      108.2      62.4         111.7
   A      X             ss_100C_3v00  351.2       378.1       168.6      148.0      51.0         90.8
   =====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========

Internal energy is the supply's energy less leakage, and less the load's C·VDD² on a rising output.

Leakage
-------

.. table::
   :widths: 14 20 11

   ============  =======================  ======================
   corner        cell_leakage_power (pW)  range over states (pW)
   ============  =======================  ======================
   tt_025C_3v30  17.8                     11.9-23.7
   ss_100C_3v00  236                      160-313
   ============  =======================  ======================

cell_leakage_power is the mean over the 2 input states.
