.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__xnor2_1, and the sign-off configuration

ivhalf__xnor2_1
===============

ivhalf__xnor2_1 has the function ``Y = !(A ^ B)``. It is built from two input inverters and the 8-transistor complex gate of "CMOS XNOR gate: twelve transistors".

Ports
-----

.. table::
   :widths: 6 11 14 21 21

   ====  =========  ============  ======================  ======================
   port  direction  function      C at tt_025C_3v30 (fF)  C at ss_100C_3v00 (fF)
   ====  =========  ============  ======================  ======================
   A     input                    8.035 (7.381-8.746)     7.898 (7.268-8.582)
   B     input                    8.506 (7.447-9.715)     8.368 (7.336-9.544)
   VGND  supply     ground rail
   VNB   supply     p-well
   VPB   supply     n-well
   VPWR  supply     power rail
   Y     output     ``!(A ^ B)``
   ====  =========  ============  ======================  ======================

Pin capacitance is the geometric mean of the smallest and largest side state, with their range in parentheses.

Size
----

.. table::
   :widths: 7 8 8 9 7

   ==========  ===========  ==========  =======  ===============
   width (um)  height (um)  area (um2)  devices  gate width (um)
   ==========  ===========  ==========  =======  ===============
   6.24        4.07         25.397      12       13.50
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
   A      Y       !B    tt_025C_3v30  402.4       310.3       519.9      370.3      106.0        2.5
   A      Y       B     tt_025C_3v30  466.4       387.5       504.8      298.0      25.5         107.9
   B      Y       !A    tt_025C_3v30  393.9       288.0       517.2      300.1      103.4        30.6
   B      Y       A     tt_025C_3v30  530.1       461.6       505.0      374.9      73.7         109.0
   A      Y       !B    ss_100C_3v00  533.9       443.6       682.3      528.0      86.1         3.1
   A      Y       B     ss_100C_3v00  633.5       539.5       669.4      429.6      21.1         87.9
   B      Y       !A    ss_100C_3v00  522.2       414.7       680.2      432.6      84.5         24.9
   B      Y       A     ss_100C_3v00  721.4       647.1       670.1      534.1      60.5         89.9
   =====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========

Internal energy is the supply's energy less leakage, and less the load's C·VDD² on a rising output.

Leakage
-------

.. table::
   :widths: 14 20 11

   ============  =======================  ======================
   corner        cell_leakage_power (pW)  range over states (pW)
   ============  =======================  ======================
   tt_025C_3v30  22.6                     11.9-45.1
   ss_100C_3v00  302                      162-596
   ============  =======================  ======================

cell_leakage_power is the mean over the 4 input states.
