.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__tap_1, and the sign-off configuration

ivhalf__tap_1
=============

ivhalf__tap_1 is the tap cell of the library and has no logic. It is one site wide, with a p-tap under VGND and an n-tap in the n-well tied to VPWR, and also serves as the endcap of a row.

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

ivhalf__tap_1 has no timing arcs. In place of the logic and arcs checks the sign-off runs the bench tap at every corner, and each row below must hold there. The configuration gives the reason as "it has no logic; its bench bounds the tie from each rail to its well".

.. table::
   :widths: 23 27 18 42

   =====================  =========================  ================  =================================================================================================
   row                    figure                     bound             about
   =====================  =========================  ================  =================================================================================================
   tap_vpwr_vpb           tap.vpwr_vpb_ohm           at most 1000 ohm  VPWR to the n-tap, from the layout; a tenth of the n-well's 11.8 kohm over the 15 um tap distance
   tap_vgnd_vnb           tap.vgnd_vnb_ohm           at most 1000 ohm  VGND to the p-tap, from the layout
   tap_vpwr_vpb_res_high  tap.vpwr_vpb_res_high_ohm  at most 1000 ohm  as tap_vpwr_vpb with the kit's high-resistance set
   tap_vgnd_vnb_res_high  tap.vgnd_vnb_res_high_ohm  at most 1000 ohm  as tap_vgnd_vnb with the kit's high-resistance set
   =====================  =========================  ================  =================================================================================================

The bench runs ``${PYTHON_EXE:-python3} measure/tap_resistance.py``, whose method is described in Measurement checks, section Tie resistance of tap_1.
