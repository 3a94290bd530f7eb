.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__haxs_1, and the sign-off configuration

ivhalf__haxs_1
==============

ivhalf__haxs_1 has the functions ``S = A ^ B`` and ``CO = A & B``. S comes from the 12-transistor static XNOR of "CMOS XNOR gate: twelve transistors" and an output inverter, and CO from NOR(A', B').

Ports
-----

.. table::
   :widths: 6 11 13 21 21

   ====  =========  ===========  ======================  ======================
   port  direction  function     C at tt_025C_3v30 (fF)  C at ss_100C_3v00 (fF)
   ====  =========  ===========  ======================  ======================
   A     input                   8.633 (7.981-9.338)     8.492 (7.862-9.172)
   B     input                   8.553 (7.331-9.978)     8.408 (7.214-9.799)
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
   9.12        4.07         37.118      18       20.25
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
   A      S       !B    tt_025C_3v30  425.0       427.4       261.5      207.6      75.0         179.7
   A      S       B     tt_025C_3v30  531.6       547.5       256.7      214.3      204.6        122.0
   B      S       !A    tt_025C_3v30  368.8       407.8       255.5      209.1      81.8         175.5
   B      S       A     tt_025C_3v30  619.4       611.0       262.0      212.8      212.3        153.0
   A      CO            tt_025C_3v30  536.8       395.6       456.6      213.8      in S         in S
   B      CO            tt_025C_3v30  519.4       382.6       457.7      193.8      in S         in S
   A      S       !B    ss_100C_3v00  585.1       580.6       341.3      283.7      63.2         146.7
   A      S       B     ss_100C_3v00  723.5       751.7       333.7      291.7      167.9        100.6
   B      S       !A    ss_100C_3v00  510.3       550.0       332.6      285.3      67.4         143.5
   B      S       A     ss_100C_3v00  852.3       839.3       341.6      289.8      174.5        125.6
   A      CO            ss_100C_3v00  725.3       531.3       609.3      291.1      in S         in S
   B      CO            ss_100C_3v00  702.9       514.4       611.0      264.3      in S         in S
   =====  ======  ====  ============  ==========  ==========  =========  =========  ===========  ===========

Internal energy is the supply's energy less leakage, and less the load's C·VDD² on a rising output. An edge that switches several outputs is written once, in the table of S with the others unloaded.

Leakage
-------

.. table::
   :widths: 14 20 11

   ============  =======================  ======================
   corner        cell_leakage_power (pW)  range over states (pW)
   ============  =======================  ======================
   tt_025C_3v30  34.5                     23.8-45.2
   ss_100C_3v00  460                      320-600
   ============  =======================  ======================

cell_leakage_power is the mean over the 4 input states.
