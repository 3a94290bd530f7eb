.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__fill_1, and the sign-off configuration

ivhalf__fill_1
==============

ivhalf__fill_1 is the filler cell of the library and has no logic. It is one site wide and holds only the rails, the wells and the implant and marker bands.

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
   ====  =========  ===========

Size
----

.. table::
   :widths: 7 8 7 9 7

   ==========  ===========  ==========  =======  ===============
   width (um)  height (um)  area (um2)  devices  gate width (um)
   ==========  ===========  ==========  =======  ===============
   0.48        4.07         1.954       0        0.00
   ==========  ===========  ==========  =======  ===============

Width and height are the LEF SIZE, and devices are counted in the extracted netlist.

Bench
-----

ivhalf__fill_1 has no timing arcs. In place of the logic and arcs checks the sign-off runs the bench fill at every corner, and each row below must hold there. The configuration gives the reason as "it has no logic; its bench bounds the leakage between the rails".

.. table::
   :widths: 14 17 16 42

   ============  ===============  ==============  =======================================================================================================================================================
   row           figure           bound           about
   ============  ===============  ==============  =======================================================================================================================================================
   fill_leakage  fill.leakage_pa  at most 0.1 pA  from VPWR and VPB to VGND and VNB, on the extracted netlist; under a tenth of the mean leakage of one inv_1 at tt_025C_3v30 (1.8 pA at a gmin of 1e-15)
   ============  ===============  ==============  =======================================================================================================================================================

The bench runs ``${PYTHON_EXE:-python3} measure/fill_leakage.py``, whose method is described in Measurement checks, section Leakage of fill_1.
