.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__conb_1, and the sign-off configuration

ivhalf__conb_1
==============

ivhalf__conb_1 has the functions ``HI = 1`` and ``LO = 0``. HI is driven by a pfet and LO by an nfet, and the gate of each is held by a diode-connected transistor of the other kind.

Ports
-----

.. table::
   :widths: 6 11 13

   ====  =========  ===========
   port  direction  function
   ====  =========  ===========
   VGND  supply     ground rail
   VNB   supply     p-well
   VPB   supply     n-well
   VPWR  supply     power rail
   HI    output     ``1``
   LO    output     ``0``
   ====  =========  ===========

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

Levels
------

ivhalf__conb_1 has no input, so it has no timing arcs and no switching energy. The logic check of the sign-off judges each output's settled level against the bound below at each corner.

.. table::
   :widths: 8 7 23 14 14

   ======  =====  =====================  ================  ================
   output  level  bound                  tt_025C_3v30 (V)  ss_100C_3v00 (V)
   ======  =====  =====================  ================  ================
   HI      1      at least VDD - 0.03 V  3.270             2.970
   LO      0      at most 0.03 V         0.030             0.030
   ======  =====  =====================  ================  ================

The check starts the cell with nx and LO at VDD and px and HI at 0 V, so each output must reach its level from there.

Leakage
-------

.. table::
   :widths: 14 20

   ============  =======================
   corner        cell_leakage_power (pW)
   ============  =======================
   tt_025C_3v30  0.000504
   ss_100C_3v00  0
   ============  =======================

The cell has no input, so this is its only state.
