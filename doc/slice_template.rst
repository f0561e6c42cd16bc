Slice template
==============

Every slice cell is drawn on one template, so that slices abut in any order and orientation and
rows of slices stack with shared rails. The numbers below are the ones in
``src/template/slice.hpp``. When one of them changes, change the header and this page together
and give the reason here.

Outline and supplies
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Item
     - Value
     - Reason
   * - Manufacturing grid
     - 0.005 um
     - the kit's DRC deck checks every shape against it (its offgrid rules)
   * - Width unit
     - 0.48 um
     - the CoreSite width, so that slices and kit rows share a grid
   * - Height
     - 7.56 um
     - two CoreSite rows; the npn13G2 TRANS (5.31 um for Nx = 1) plus 1.125 um above and below
   * - VSS rail
     - Metal1, 0.44 um, centred on the bottom edge
     - as the kit's cells
   * - VDD rail
     - Metal1, 0.44 um, centred on the top edge
     - as the kit's cells; slices flip in Y by row, so neighbouring rows share a rail
   * - VGGD track
     - Metal3, 0.44 um, centred 1.01 um above the bottom edge, full width
     - bias on its own metal, shared by abutment; it lies over the MN1 contacts, so the bias
       stack is one Via1 and one Via2
   * - VGGL track
     - Metal3, 0.44 um, centred 6.55 um above the bottom edge, full width
     - as VGGD
   * - VS track
     - Metal5, 1.2 um, centred on the slice, full width
     - clock on its own metal, away from the bias tracks, wide for the VS current
   * - Signals
     - Metal1 and Metal2 inside a cell; Metal2 and Metal4 between cells
     - Metal3 and Metal5 keep their tracks
   * - NWell
     - none in a MOBILE slice
     - a CMOS slice keeps its NWell inside its own outline
   * - Substrate tie
     - contacts on the npn13G2 substrate ring, on its bottom, left and top sides, strapped to VSS
     - a tap in every slice that LVS sees; three sides keep every part of the ring within 6 um of
       a contact (LU.d1, which ``acslice`` checks from its rule table)

Keep-outs
---------

A keep-out is the least distance from the cell outline. Two slices that abut then hold every
spacing rule between them, whatever the order and orientation.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Layer
     - From a side edge
     - Reason
   * - TRANS
     - 1.105 um
     - npnG2.d (1.21 um from unrelated N+Activ) less the N+Activ keep-out
   * - npn13G2 ring Activ
     - 0.405 um
     - follows from TRANS, since the PCell draws the ring 0.70 um outside it
   * - npn13G2 pSD
     - 0.205 um
     - follows from TRANS, 0.90 um outside it; two facing rings are 0.41 um apart (pSD.b 0.31 um)
   * - Activ
     - 0.105 um
     - half of Act.b
   * - GatPoly
     - 0.09 um
     - half of Gat.b
   * - Signal metal
     - 0.105 um
     - half of the Metal2 spacing, M2.b

At the top and bottom edges TRANS keeps at least 1.105 um and N+Activ at least 0.105 um, for
npnG2.d against the next row.

A CMOS slice keeps its NWell at least 0.24 um inside every edge of its own outline. Where its NWell
reached the edge, the next element's TRANS would be 1.105 um from it (npnG2.d.NWell needs 1.21 um)
and an N+Activ at its keep-out 0.105 um from it (NW.d needs 0.31 um).

A slice macro keeps a halo toward kit rows of at least 0.48 um at its sides and 0.72 um above and
below. Kit cells draw NWell 0.39 um past their top edge, and a rail of each side reaches 0.22 um
past its edge, so a 0.48 um gap above a macro placed off the kit row grid leaves 0.04 um of Metal1
space (M1.b needs 0.18 um) and 0.195 um from the kit NWell to a slice N+Activ (NW.d needs 0.31 um).

The npn13G2
-----------

The npn13G2 is the kit's own device layout. ``scripts/npn13g2.py`` has KLayout run the kit's PCell
(library SG13_dev) and freezes the result into a device cell named ``npn13G2_nx1``, unchanged, with
a list of the boxes that ``acslice`` places it by. ``acslice`` embeds that cell in its GDS record
for record and places it by reference. Only connecting metal enters its TRANS region.

The MOBILE inverter
-------------------

acs_mobile_inv_1 holds two elements and the input NMOS on one slice, 15.36 um wide (32 width
units). The driver element is placed at the left edge mirrored left to right, so that its MOS
column lies on the left and its npn13G2 on the right. The load element is placed upside down
beside it, with its npn13G2 on the left, so that the two substrate rings overlap on the side where
they face each other. Their Activ and pSD coincide there, one column of ties and one Metal1 strap
serve both rings, and the two TRANS regions are 0.9 um apart. Upside down, the load's bias via
lands on the VGGL track, because the VGGL track is the VGGD track mirrored about the middle of the
slice. The ring ties of an upside-down element are drawn the right way up, so that their strap still
meets the VSS rail. This needs the ring centred in the slice, which ``acslice`` checks.

The input NMOS (MA) stands under the load's MOS column, in the half of the slice that the
upside-down load leaves free. It is drawn as three fingers of 1.0 um, stacked upwards from the VSS
rail with source and drain rows in turn, so that the lowest source row overlaps the rail. A Metal1
strap left of the drain rows joins the upper source row to it. A poly spine on the left joins the
gates, and the gate contact sits above the top row. Its N+Activ is 1.21 um from the load's TRANS
(npnG2.d) and its poly 0.9 um (npnG2.d1). The CDL keeps MA as one 3.0 um device, since the
sign-off's LVS merges parallel fingers before it compares sizes.

.. list-table:: Wiring of acs_mobile_inv_1
   :header-rows: 1
   :widths: 12 88

   * - Net
     - Wiring
   * - Y
     - the load's cathode line on Metal2, carried on from the load's emitter to a via on the
       driver's collector, with a Metal2 line from vias on the two MA drain rows joining it from
       below; the Y pin is this line
   * - VS
     - the load's anode via, stacked through Via2, Via3 and Via4 onto the Metal5 track
   * - VSS
     - the driver's cathode line, carried on Metal2 to a via on the shared ring strap; the MA
       source rows, the lowest of which overlaps the rail
   * - A
     - a Metal2 pin over a via on the MA gate contact's Metal1, left of the Y line from the drains
   * - VGGD, VGGL
     - each element's own Via1 and Via2 onto its track

The width is set as follows. The mirrored driver needs 8.145 um to its anode pin's keep-out. The
shared ring side puts the load's footprint 6.835 um from the left edge, and the Metal3 and Metal4
pads of the VS via stack end 8.19 um past that, with their keep-out, at 15.025 um. The MA gates
end Gat.c (0.18 um) past the 1.0 um fingers, which puts the right edge at 15.32 um with the
GatPoly keep-out, and that rounds up to 32 units. One 3.0 um finger would need 37 units and two
fingers 33. A fourth finger does not fit, because the gate contact's Metal1 would then end 2.865 um
above the bottom edge and the load's collector strap begins at 2.755 um (M1.b needs 0.18 um).
Two separate elements would take 34 units (17 each).

The inverter meets these keep-outs exactly:

.. list-table::
   :header-rows: 1

   * - Keep-out
     - As drawn in acs_mobile_inv_1
   * - N+Activ from the bottom edge
     - 0.105 um (MA), at the limit
   * - Signal metal from the left edge
     - 0.105 um (the driver's anode pin), at the limit; two inverters mirrored toward each other
       put two such pins 0.21 um apart (M2.b)
   * - GatPoly from the left edge
     - 0.10 um
   * - TRANS from the sides
     - 2.14 um (left) and 2.52 um (right)

How the numbers were confirmed
------------------------------

The kit's DRC decks (the main deck and the maximal deck, run by ``signoff run
signoff/acslice.toml``, drc check) found no violation in acs_ndr_1 or in acs_ndr_1_array. The array
holds three rows of five slices, rows alternately flipped, in the orders as drawn, as drawn,
mirrored, mirrored, as drawn, and the reverse in the middle row, so that an npn13G2 faces an NMOS
in both orders, two npn13G2 rings face each other, and rows share both rails.

acs_mobile_inv_1_array holds three rows of five slices in which the inverter abuts acs_ndr_1 in
both orders, with either cell as drawn or mirrored, and abuts itself as drawn beside as drawn,
as drawn beside mirrored and mirrored beside as drawn. Its middle row is flipped, so that an
inverter lies across the VDD rail from an acs_ndr_1 and from another inverter, and across the VSS
rail likewise. The kit's decks found no violation in it either.

.. list-table:: Rows of acs_mobile_inv_1_array (``inv`` the inverter, ``ndr`` acs_ndr_1, ``:MX`` mirrored)
   :header-rows: 1

   * - Row
     - Slices
   * - 0
     - inv, ndr, inv, inv:MX, ndr
   * - 1, flipped
     - ndr, inv:MX, inv, ndr:MX, inv:MX
   * - 2
     - inv:MX, ndr:MX, inv, inv, ndr

The drawn cells meet some keep-outs exactly and others with margin, so the DRC runs confirm the
template at those limits only:

.. list-table::
   :header-rows: 1

   * - Keep-out
     - As drawn in acs_ndr_1
   * - TRANS from the left edge
     - 1.105 um, at the limit
   * - npn13G2 pSD from the left edge
     - 0.205 um, at the limit; two rings face each other in the array
   * - N+Activ from the right edge
     - 0.645 um, so the 0.105 um limit is not exercised
   * - GatPoly from the right edge
     - 0.115 um, 0.025 um above the 0.09 um limit
   * - TRANS from the top and bottom edges
     - 1.125 um

The planted fault ``slice_pitch_shifted`` moves the slices of the array one grid step apart, and
the drc check then fails on M1.b between the rails, which shows that the array is judged as abutted.
