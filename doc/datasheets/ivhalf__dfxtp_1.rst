.. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of ivhalf__dfxtp_1, and the sign-off configuration

ivhalf__dfxtp_1
===============

ivhalf__dfxtp_1 is a positive-edge D flip-flop with the function ``Q = D`` at the rising edge of CLK. Its stored state is IQ in the Liberty. It is a master and a slave latch of transmission gates, with two clock inverters inside, and an inverter drives Q.

Ports
-----

.. table::
   :widths: 6 11 20 21 21

   ====  =========  ==================  ======================  ======================
   port  direction  function            C at tt_025C_3v30 (fF)  C at ss_100C_3v00 (fF)
   ====  =========  ==================  ======================  ======================
   CLK   input      clock, rising edge  4.421 (4.420-4.423)     4.336 (4.334-4.338)
   D     input      data                5.027 (4.958-5.096)     4.934 (4.873-4.996)
   VGND  supply     ground rail
   VNB   supply     p-well
   VPB   supply     n-well
   VPWR  supply     power rail
   Q     output     ``IQ``
   ====  =========  ==================  ======================  ======================

Pin capacitance is the Liberty's, with the range over edges and states in parentheses.

Size
----

.. table::
   :widths: 7 8 8 9 7

   ==========  ===========  ==========  =======  ===============
   width (um)  height (um)  area (um2)  devices  gate width (um)
   ==========  ===========  ==========  =======  ===============
   11.04       4.07         44.933      24       21.36
   ==========  ===========  ==========  =======  ===============

Operating point
---------------

Every figure below is read at the library's FO4 point, a load of four inputs of ivhalf__inv_1 and that inverter's own output slew into it, by interpolation in the Liberty's tables. Setup, hold and pulse width take that slew on both CLK and D.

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

Delays from CLK rising at 50 % and slews from 20 % to 80 % of the supply are in ps, and the internal energy of the output's edge in fJ.

.. table::
   :widths: 8 14 7 7 7 7 8 8

   ======  ============  ==========  ==========  =========  =========  ===========  ===========
   output  corner        rise delay  fall delay  rise slew  fall slew  rise energy  fall energy
   ======  ============  ==========  ==========  =========  =========  ===========  ===========
   Q       tt_025C_3v30  623.6       660.5       228.8      187.0      220.2        223.7
   Q       ss_100C_3v00  859.4       913.7       302.2      255.6      181.0        184.8
   ======  ============  ==========  ==========  =========  =========  ===========  ===========

Constraints
-----------

Setup and hold of D rising and falling against CLK rising, and the least width of CLK high and low, in ps.

.. table::
   :widths: 14 7 7 7 6 7 7

   ============  ==========  ==========  =========  =========  ==========  =========
   corner        setup rise  setup fall  hold rise  hold fall  high width  low width
   ============  ==========  ==========  =========  =========  ==========  =========
   tt_025C_3v30  156.7       106.4       -60.7      5.9        280.5       345.3
   ss_100C_3v00  232.2       144.5       -79.7      11.9       378.4       451.7
   ============  ==========  ==========  =========  =========  ==========  =========

Clock energy
------------

The internal energy of one rise and one fall of CLK that leave Q unchanged, in fJ, with D and the stored level both low or both high.

.. table::
   :widths: 14 7 7

   ============  ========  =========
   corner        both low  both high
   ============  ========  =========
   tt_025C_3v30  262.2     262.2
   ss_100C_3v00  214.6     214.6
   ============  ========  =========

Leakage
-------

.. table::
   :widths: 14 20 11

   ============  =======================  ======================
   corner        cell_leakage_power (pW)  range over states (pW)
   ============  =======================  ======================
   tt_025C_3v30  47.3                     37.2-60.8
   ss_100C_3v00  616                      499-809
   ============  =======================  ======================

The range covers the eight states of CLK, D and the stored level.
