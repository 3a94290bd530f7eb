.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__nand2_1, and the sign-off configuration

ivhalf__nand2_1
===============

ivhalf__nand2_1 has the function ``Y = !(A & B)``. It is a static NAND of two nfets in series and two pfets in parallel.

Ports
-----

.. table::
   :widths: 6 11 14 21 21

   ====  =========  ============  ======================  ======================
   port  direction  function      C at tt_025C_3v30 (fF)  C at ss_100C_3v00 (fF)
   ====  =========  ============  ======================  ======================
   A     input                    4.038 (3.726-4.375)     3.966 (3.663-4.294)
   B     input                    3.706 (3.090-4.445)     3.648 (3.047-4.367)
   VGND  supply     ground rail
   VNB   supply     p-well
   VPB   supply     n-well
   VPWR  supply     power rail
   Y     output     ``!(A & B)``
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
   A      Y             tt_025C_3v30  253.2       277.9       244.4      294.9      59.3         -6.7
   B      Y             tt_025C_3v30  243.1       283.7       231.9      294.8      48.5         -6.3
   A      Y             ss_100C_3v00  336.7       403.5       323.6      426.9      48.7         -4.8
   B      Y             ss_100C_3v00  322.6       407.4       307.0      427.9      39.7         -4.6
   =====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========

Internal energy is the supply's energy less leakage, and less the load's C·VDD² on a rising output.

Leakage
-------

.. table::
   :widths: 14 20 13

   ============  =======================  ======================
   corner        cell_leakage_power (pW)  range over states (pW)
   ============  =======================  ======================
   tt_025C_3v30  5.78                     0.0573-11.8
   ss_100C_3v00  80.5                     4.22-156
   ============  =======================  ======================

cell_leakage_power is the mean over the 4 input states.
