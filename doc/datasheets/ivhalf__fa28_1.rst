.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__fa28_1, and the sign-off configuration

ivhalf__fa28_1
==============

ivhalf__fa28_1 has the functions ``S = A ^ B ^ CI`` and ``CO = (A & B) | (CI & (A | B))``.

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

Delays at 50 % and slews from 20 % to 80 % of the supply in ps, and internal energies in fJ, named by the output's edge.

.. table::
   :widths: 7 8 8 14 8 8 7 7 8 8

   =====  ======  ======  ============  ==========  ==========  =========  =========  ===========  ===========
   input  output  when    corner        rise delay  fall delay  rise slew  fall slew  rise energy  fall energy
   =====  ======  ======  ============  ==========  ==========  =========  =========  ===========  ===========
   A      S       !B&!CI  tt_025C_3v30  582.0       716.5       262.7      301.2      29.4         234.7
   A      S       !B&CI   tt_025C_3v30  999.5       948.9       274.9      244.4      348.3        223.8
   A      S       B&!CI   tt_025C_3v30  975.9       899.8       271.8      235.0      344.6        185.6
   A      S       B&CI    tt_025C_3v30  601.9       573.2       294.8      224.6      7.2          205.8
   B      S       !A&!CI  tt_025C_3v30  574.4       689.7       268.4      300.9      21.5         230.3
   B      S       !A&CI   tt_025C_3v30  971.3       910.6       275.4      226.5      350.7        215.8
   B      S       A&!CI   tt_025C_3v30  985.7       911.7       267.4      235.1      341.8        215.1
   B      S       A&CI    tt_025C_3v30  604.8       581.0       292.4      242.0      27.0         190.1
   CI     S       !A&!B   tt_025C_3v30  623.0       716.5       270.0      300.8      52.1         224.8
   CI     S       !A&B    tt_025C_3v30  962.0       879.0       271.8      226.5      328.4        206.7
   CI     S       A&!B    tt_025C_3v30  1003.0      912.2       267.1      246.3      342.3        217.5
   CI     S       A&B     tt_025C_3v30  578.0       617.9       292.4      234.2      5.3          220.3
   A      CO              tt_025C_3v30  607.6       652.5       272.6      251.1      in S         in S
   B      CO              tt_025C_3v30  582.8       657.1       278.0      271.6      in S         in S
   CI     CO              tt_025C_3v30  565.4       662.6       272.7      272.5      in S         in S
   A      S       !B&!CI  ss_100C_3v00  817.2       1002.2      348.7      418.5      27.3         190.8
   A      S       !B&CI   ss_100C_3v00  1385.6      1331.6      364.4      335.3      284.0        184.2
   A      S       B&!CI   ss_100C_3v00  1347.6      1254.5      361.1      320.4      280.7        152.1
   A      S       B&CI    ss_100C_3v00  849.9       792.0       399.6      308.3      6.2          168.8
   B      S       !A&!CI  ss_100C_3v00  799.5       968.6       356.5      418.2      20.4         187.1
   B      S       !A&CI   ss_100C_3v00  1353.6      1283.9      365.1      311.0      285.7        177.5
   B      S       A&!CI   ss_100C_3v00  1362.4      1277.0      354.9      320.5      278.0        175.7
   B      S       A&CI    ss_100C_3v00  857.1       796.1       396.8      331.8      22.9         155.5
   CI     S       !A&!B   ss_100C_3v00  872.7       1006.3      358.2      418.0      45.6         182.5
   CI     S       !A&B    ss_100C_3v00  1336.9      1244.9      361.1      311.1      267.5        170.4
   CI     S       A&!B    ss_100C_3v00  1390.1      1292.1      354.6      337.8      278.3        179.4
   CI     S       A&B     ss_100C_3v00  826.7       846.5       396.9      318.8      5.9          179.9
   A      CO              ss_100C_3v00  845.9       887.1       364.4      340.8      in S         in S
   B      CO              ss_100C_3v00  813.1       891.2       371.5      366.9      in S         in S
   CI     CO              ss_100C_3v00  798.0       901.0       364.5      368.3      in S         in S
   =====  ======  ======  ============  ==========  ==========  =========  =========  ===========  ===========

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
