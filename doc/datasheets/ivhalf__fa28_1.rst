.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__fa28_1, and the sign-off configuration

ivhalf__fa28_1
==============

ivhalf__fa28_1 has the functions ``S = A ^ B ^ CI`` and ``CO = (A & B) | (CI & (A | B))``. It is the mirror adder: a 10-transistor mirror carry stage gives CO', a 14-transistor mirror sum stage gives S' from CO', A, B and CI, and an inverter drives each output.

Ports
-----

.. table::
   :widths: 6 11 30 24 24

   ====  =========  ============================  ======================  ======================
   port  direction  function                      C at tt_025C_3v30 (fF)  C at ss_100C_3v00 (fF)
   ====  =========  ============================  ======================  ======================
   A     input                                    14.758 (13.311-16.362)  14.536 (13.107-16.121)
   B     input                                    13.653 (11.896-15.670)  13.433 (11.715-15.403)
   CI    input                                    11.029 (9.557-12.727)   10.840 (9.404-12.494)
   VGND  supply     ground rail
   VNB   supply     p-well
   VPB   supply     n-well
   VPWR  supply     power rail
   S     output     ``A ^ B ^ CI``
   CO    output     ``(A & B) | (CI & (A | B))``
   ====  =========  ============================  ======================  ======================

Pin capacitance is the geometric mean of the smallest and largest side state, with their range in parentheses.

Size
----

.. table::
   :widths: 7 8 8 9 7

   ==========  ===========  ==========  =======  ===============
   width (um)  height (um)  area (um2)  devices  gate width (um)
   ==========  ===========  ==========  =======  ===============
   12.00       4.07         48.840      28       31.50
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

Delays at 50 % and slews from 20 % to 80 % of the supply in ps, and internal energies in fJ, each given as the output's rise and fall. Each edge is read at the side state with its longest delay.

.. table::
   :widths: 7 8 16 15 15 17 15 15

   =====  ======  ==========================  =========================  ===========================  ==========================  =========================  ===========================
   input  output  delay at tt_025C_3v30 (ps)  slew at tt_025C_3v30 (ps)  energy at tt_025C_3v30 (fJ)  delay at ss_100C_3v00 (ps)  slew at ss_100C_3v00 (ps)  energy at ss_100C_3v00 (fJ)
   =====  ======  ==========================  =========================  ===========================  ==========================  =========================  ===========================
   A      S       999.5 / 948.9               274.9 / 244.4              348.3 / 223.8                1385.6 / 1331.6             364.4 / 335.3              284.0 / 184.2
   B      S       985.7 / 911.7               267.4 / 235.1              341.8 / 215.1                1362.4 / 1283.9             354.9 / 311.0              278.0 / 177.5
   CI     S       1003.0 / 912.2              267.1 / 246.3              342.3 / 217.5                1390.1 / 1292.1             354.6 / 337.8              278.3 / 179.4
   A      CO      607.6 / 652.5               272.6 / 251.1              in S                         845.9 / 887.1               364.4 / 340.8              in S
   B      CO      582.8 / 657.1               278.0 / 271.6              in S                         813.1 / 891.2               371.5 / 366.9              in S
   CI     CO      565.4 / 662.6               272.7 / 272.5              in S                         798.0 / 901.0               364.5 / 368.3              in S
   =====  ======  ==========================  =========================  ===========================  ==========================  =========================  ===========================

Internal energy is the supply's energy less leakage, and less the load's C·VDD² on a rising output. An edge that switches several outputs is written once, in the table of S with the others unloaded.

Leakage
-------

.. table::
   :widths: 14 20 11

   ============  =======================  ======================
   corner        cell_leakage_power (pW)  range over states (pW)
   ============  =======================  ======================
   tt_025C_3v30  32.7                     23.8-39.8
   ss_100C_3v00  443                      320-555
   ============  =======================  ======================

cell_leakage_power is the mean over the 8 input states.
