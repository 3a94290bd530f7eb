.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__nor2_1, and the sign-off configuration

ivhalf__nor2_1
==============

ivhalf__nor2_1 has the function ``Y = !(A | B)``. It is a static NOR of two nfets in parallel and two pfets in series.

Ports
-----

.. table::
   :widths: 6 11 14 21 21

   ====  =========  ============  ======================  ======================
   port  direction  function      C at tt_025C_3v30 (fF)  C at ss_100C_3v00 (fF)
   ====  =========  ============  ======================  ======================
   A     input                    3.966 (3.679-4.276)     3.892 (3.609-4.197)
   B     input                    3.402 (2.610-4.433)     3.337 (2.568-4.335)
   VGND  supply     ground rail
   VNB   supply     p-well
   VPB   supply     n-well
   VPWR  supply     power rail
   Y     output     ``!(A | B)``
   ====  =========  ============  ======================  ======================

Pin capacitance is the geometric mean of the smallest and largest side state, with their range in parentheses.

Size
----

.. table::
   :widths: 7 8 7 9 7

   ==========  ===========  ==========  =======  ===============
   width (um)  height (um)  area (um2)  devices  gate width (um)
   ==========  ===========  ==========  =======  ===============
   2.40        4.07         9.768       4        4.50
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
   A      Y             tt_025C_3v30  387.9       222.3       435.1      201.4      60.2         -0.4
   B      Y             tt_025C_3v30  379.7       207.2       434.8      184.2      44.7         -3.2
   A      Y             ss_100C_3v00  526.0       305.5       588.5      275.7      49.5         0.7
   B      Y             ss_100C_3v00  512.7       283.6       588.3      251.9      36.9         -2.3
   =====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========

Internal energy is the supply's energy less leakage, and less the load's C·VDD² on a rising output.

Leakage
-------

.. table::
   :widths: 14 20 13

   ============  =======================  ======================
   corner        cell_leakage_power (pW)  range over states (pW)
   ============  =======================  ======================
   tt_025C_3v30  5.94                     0.0138-23.7
   ss_100C_3v00  78.9                     0.647-311
   ============  =======================  ======================

cell_leakage_power is the mean over the 4 input states.
