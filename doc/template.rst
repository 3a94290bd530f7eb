Cell template
=============

Every ivhalf cell is drawn on one 4.07 um template of thick-oxide devices (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5, L = 0.5 um). The template is set in tech/template.tcl, whose procedures every cell script calls, so a number below changes in one place. Rule names are those of the kit's Magic technology file (sky130A.tech) and KLayout deck (sky130A_mr.drc). All coordinates are in um, with the origin at the cell's lower left corner.

Site and tracks
---------------

.. list-table::
   :header-rows: 1

   * - item
     - value
     - reason
   * - cell height
     - 4.07
     - 11 met1 tracks of 0.37 um
   * - site
     - ivhalf_site, 0.48 by 4.07, symmetry Y
     - lef/ivhalf_site.lef; the kit's technology LEF has no such site
   * - cell width
     - a multiple of 0.48
     - inv_1 is 1.44 (three sites), tap_1 is 0.48
   * - met1 tracks
     - horizontal, pitch 0.37, offset 0.185
     - the tracks at 0.185 and 3.885 lie wholly under the rails, and the next ones keep met1.2 (0.14) from them
   * - li1 pin tracks
     - vertical, pitch 0.48, on the site centres (0.24 + 0.48 k)
     - every signal pin is an li1 shape on such a track, reached from met1 by mcon
   * - rails
     - met1 over li1, 0.51 wide, centred on y = 0 (VGND) and y = 4.07 (VPWR), with an mcon on every site centre
     - 0.51 covers a 0.14 um wire on the 0.185 track (0.115 to 0.255) and leaves 0.23 to a wire on the 0.555 track

The rails are the only shapes that cross the top and bottom edges. FIXED_BBOX gives the cell box, which Magic writes as the boundary shape (235/4) and as the LEF SIZE. Magic reads FIXED_BBOX and mask-hint strings in lambda (0.01 um) when they are set in a session, while ``box values`` returns internal units (0.005 um), so the template builds every such string from um through one conversion procedure.

Vertical budget
---------------

The devices and taps are stacked so that a row and its flipped neighbours above and below meet every spacing with no help from the neighbour.

.. list-table::
   :header-rows: 1

   * - from
     - to
     - what
     - rule that sets it
   * - 0
     - 0.135
     - clear strip above VGND
     - diff/tap.3: tap_1's p-tap keeps 0.27 from the p-tap of the flipped row below
   * - 0.135
     - 0.425
     - tap_1's p-tap (0.29 tall, whole site wide)
     - licon.7: 0.12 enclosure of the contact across the site, 0.06 along it
   * - 0.425
     - 0.82
     - gap, 0.395
     - diff/tap.15b: 0.37 from MV n-diffusion to a p-tap; the HVNTM band takes 0.185 of it (hvntm.3) and keeps 0.21 from the p-tap
   * - 0.82
     - 1.57
     - nfet diffusion, W = 0.75
     - unit nfet
   * - 1.57
     - 1.91
     - gap to the n-well, 0.34
     - diff/tap.9: MV n-diffusion to n-well 0.34; the poly contact of each gate sits here
   * - 1.91
     - 2.24
     - n-well overlap, 0.33
     - diff/tap.17: n-well overlap of MV p-diffusion 0.33
   * - 2.24
     - 3.74
     - pfet diffusion, W = 1.5, and tap_1's n-tap (to 3.565)
     - unit pfet; diff/tap.19: n-well overlap of an MV n-tap 0.33
   * - 3.74
     - 4.07
     - n-well overlap at the top, 0.33
     - diff/tap.17, so that a single row is clean without the flipped row above

The poly contact between the rows is 0.25 from both diffusions (licon.14). The n-well is 2.16 tall (nwell.1, 0.84), and the n-wells of two rows flipped about VGND are 3.82 apart (nwell.8, 2.0 for HV n-wells).

Device columns
--------------

A gate is a vertical poly stripe 0.5 wide (poly.13) that overhangs both diffusions by 0.13 (poly.8). Diffusion contacts are 0.17 squares at 0.34 pitch, 0.055 from the gate (licon.11) and 0.04 inside the diffusion (licon.5a), so a diffusion reaches 0.265 past its outer gates (poly.7 asks 0.25). Two contacts fit in the nfet and four in the pfet. The top pfet contact stays low enough that its li1 keeps li.3 (0.17) from the VPWR rail. MV diffusion keeps at least 0.185 from each side edge, because Magic grows HVI and HVNTM 0.185 around it when it writes GDS and the grown marker must stay inside the box. inv_1's diffusion keeps 0.205.

Wells, implants and markers
---------------------------

Magic derives HVI, HVNTM and the implants from the MV diffusion when it writes GDS. Left alone, two abutted cells leave marker gaps under the 0.7 spacing of hvi.2a and hvntm.2, so every cell draws these layers as full-width mask-hint bands. Magic 8.3.629 saves a MASKHINTS property that was set in a session without its value, so the template writes the hint lines, in internal units, into the saved .mag text. A later Magic session that loads the .mag streams the hints. On loading such a .mag, Magic 8.3.629 prints 'Mask-hint property number of values is not divisible by four' once for each hint rectangle, although every value is kept, as the marker test of tests/test_cell_geometry.py shows.

.. list-table::
   :header-rows: 1

   * - layer
     - band
     - note
   * - n-well
     - 1.91 to 4.07, drawn
     - identical in every cell, so wells merge when cells abut or flip
   * - PSDM
     - 0 to 0.57
     - encloses tap_1's p-tap by 0.145 (psd.5a asks 0.125)
   * - NSDM
     - 0.57 to 1.91
     - over the nfets
   * - PSDM
     - 1.91 to 4.07
     - over the pfets; in tap_1, NSDM from 1.91 to 3.69 over its n-tap and PSDM from 3.69 to 4.07
   * - HVNTM
     - 0.635 to 1.755
     - 1.12 tall (hvntm.1, 0.7), covers the nfet diffusion by 0.185 (hvntm.3)
   * - HVI
     - 0 to 4.07
     - the whole cell

Body ports follow the kit. VPB is labelled on the n-well and VNB on a p-well marker below the n-well line. Logic cells carry no taps.

Tap cell and tap rule
---------------------

ivhalf__tap_1 is one site wide, so that it can fill a gap of one site. Its p-tap spans the site under VGND, so that abutted taps merge, and is tied to VGND through li1. Its n-tap (0.21 by 1.325, 0.135 from each side, from 2.24 to 3.565) sits beside the neighbours' pfets, where it keeps 0.34 from their diffusion (diff/tap.3 asks 0.27), and is tied to VPWR through three contacts. The n-tap stops 0.505 below the top edge, so that its NSDM ends at 3.69 and every cell has PSDM along the VPWR edge. Were tap_1's NSDM to reach that edge, two taps in rows flipped about VPWR and one site apart would meet only at a corner, which breaks nsdm.1 and psdm.1. tap_1 is also the endcap at each row end, where its n-tap needs 0.33 of n-well to its outer side (diff/tap.19), so its n-well overhangs both sides by 0.215. Its grown HVI and the PSDM of its p-tap also pass its sides, and the hint carries that PSDM down to the edge, so that it meets the flipped row's at a row end (psdm.1). These are the only shapes besides the rails that leave any cell's box, and they merge with the neighbours' bands (design-review R14).

Every transistor lies within 15 um of a tap_1 along both wells (LU.2, LU.3). The block flow places tap_1 columns closer than that and fills every row gap with fill_1 (rails, wells and bands only, one site wide), because a gap of one to four sites breaks nwell.2a or nwell.8 and leaves well islands without a tap.
