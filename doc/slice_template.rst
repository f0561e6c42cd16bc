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
   * - ThickGateOx, where a cell has thick-oxide devices
     - 0.43 um
     - half of TGO.e (0.86 um), so two slices' ThickGateOx keep TGO.e in any order or flip; the
       Activ under it then sits at least 0.70 um in (TGO.a, 0.27 um)

At the top and bottom edges TRANS keeps at least 1.105 um, N+Activ at least 0.105 um and
ThickGateOx at least 0.43 um, for npnG2.d and TGO.e against the next row.

The ThickGateOx keep-out also serves a neighbour's thin devices. A neighbour's thin Activ, such as
an npn13G2 ring, an MN2 or an input NMOS, keeps at least 0.105 um from the shared edge, and its
gates lie on that Activ, so both are at least 0.535 um from the ThickGateOx, past TGO.b (0.27 um)
and TGO.d (0.34 um). Two neighbours' thick gates, each TGO.c inside its oxide, lie at least
1.54 um apart, past Gat.b1 (0.25 um). ``acslice`` checks these sums and TGO.e against its rule
table before it draws a thick-oxide element, and stops naming the rule that one of them misses.

A CMOS slice keeps its NWell at least 0.24 um inside every edge of its own outline. Where its NWell
reached the edge, the next element's TRANS would be 1.105 um from it (npnG2.d.NWell needs 1.21 um)
and an N+Activ at its keep-out 0.105 um from it (NW.d needs 0.31 um).

A slice macro keeps a halo toward kit rows of at least 0.48 um at its sides and 0.72 um above and
below. Kit cells draw NWell 0.39 um past their top edge, and a rail of each side reaches 0.22 um
past its edge, so a 0.48 um gap above a macro placed off the kit row grid leaves 0.04 um of Metal1
space (M1.b needs 0.18 um) and 0.195 um from the kit NWell to a slice N+Activ (NW.d needs 0.31 um).

The element's MOS column
------------------------

MN1 and MN2 of acs_ndr_1 stand in one column right of the npn13G2, on one Activ: MN1's bias
contact row at the bottom, MN1's gate, the shared contact row that is the base node B, MN2's gate
and MN2's source row at the top. The shared row lies level with the npn13G2 base where MN1 fits
below it, and a Metal1 strap runs straight to the base. A longer MN1 pushes the shared row up,
and the strap then rises over MN1's gate to reach it.

MN1 is a thick-oxide sg13_hv_nmos, and one ThickGateOx box covers its Activ (TGO.a, 0.27 um), its
gate (TGO.c, 0.34 um) and its gate pad. The oxide's top edge crosses the shared Activ between the
two gates, 0.34 um past MN1's gate (TGO.c) and 0.34 um short of MN2's (TGO.d), so the gates are
0.68 um apart, with the shared contact row inside the oxide. The kit's DRC accepts an Activ that
crosses the oxide edge, since its TGO.b applies only to Activ that does not touch ThickGateOx, and
LVS extracts the thick-oxide gate as sg13_hv_nmos and its diffusion as one net with MN2's. MN1
therefore needs no Activ of its own.

.. list-table:: Placement of the thick-oxide MN1
   :header-rows: 1
   :widths: 35 15 50

   * - Distance
     - Value
     - Set by
   * - column Activ from the left edge
     - 7.315 um
     - ThickGateOx TGO.b (0.27 um) outside the npn13G2 ring and TGO.c over the gate; pSD.j1
       (0.40 um) from the npn13G2 pSD gives 7.305 um and npnG2.d 7.215 um
   * - MN1 Activ from the bottom edge
     - 0.70 um
     - the ThickGateOx keep-out and TGO.a
   * - ThickGateOx from the right edge
     - 0.655 um
     - the keep-out of 0.43 um, with the width rounded up to 18 units (8.64 um)

MN1 is 0.3 um by 2.0 um in acs_ndr_1, and the template holds a thick-oxide MN1 from 0.45 um
(Gat.a3) to 2.215 um long beside an MN2 of 0.13 um. The longest is set by MN2's source row above
it, whose Metal1 must keep M1.b (0.18 um) from the npn13G2 collector strap. MN1 and MN2 share
that height, so beside a 2.0 um MN1 an MN2 may be at most 0.345 um long. MN2's source row then lies
above the Metal2 line that carries the cathode to the emitter, and a Metal2 riser drops from its
via to the line. The line keeps its height, so that in an upside-down load it still passes M2.b
above the driver's emitter.

``acslice ndr --mn1-oxide thin`` draws MN1 as a thin-oxide sg13_lv_nmos in the same column,
without ThickGateOx, npnG2.d right of TRANS and with the gates 0.41 um apart. The tests use it,
and no committed cell does.

The npn13G2
-----------

The npn13G2 is the kit's own device layout. ``scripts/npn13g2.py`` has KLayout run the kit's PCell
(library SG13_dev) and freezes the result into a device cell named ``npn13G2_nx1``, unchanged, with
a list of the boxes that ``acslice`` places it by. ``acslice`` embeds that cell in its GDS record
for record and places it by reference. Only connecting metal enters its TRANS region.

The MOBILE inverter
-------------------

acs_mobile_inv_1 holds two elements and the input NMOS on one slice, 19.20 um wide (40 width
units). The driver element is placed at the left edge mirrored left to right, so that its MOS
column lies on the left and its npn13G2 on the right. The load element is placed upside down
beside it, with its npn13G2 on the left, so that the two substrate rings overlap on the side where
they face each other. Their Activ and pSD coincide there, one column of ties and one Metal1 strap
serve both rings, and the two TRANS regions are 0.9 um apart. Upside down, the load's bias via
lands on the VGGL track, because the VGGL track is the VGGD track mirrored about the middle of the
slice. The ring ties of an upside-down element are drawn the right way up, so that their strap still
meets the VSS rail. This needs the ring centred in the slice, which ``acslice`` checks.

The input NMOS (MA) stands under the load's MOS column, in the half of the slice that the
upside-down load leaves free. It is drawn as three fingers of 2.5 um, stacked upwards from the VSS
rail with source and drain rows in turn, so that the lowest source row overlaps the rail. A Metal1
strap left of the drain rows joins the upper source row to it. A poly spine on the left joins the
gates, and the gate contact sits above the top row. Its N+Activ is 1.21 um from the load's TRANS
(npnG2.d) and its poly 0.9 um (npnG2.d1). The CDL keeps MA as one 7.5 um device, since the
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

The width is set as follows. The shared ring side puts the load's TRANS 8.41 to 15.16 um from the
left edge, so that the load's own ThickGateOx keep-out ends at 17.57 um and the Metal3 and Metal4
pads of the VS via stack, with their keep-out, at 17.445 um. The MA Activ starts npnG2.d (1.21 um)
right of the load's TRANS, at 16.37 um, and the MA gates end Gat.c (0.18 um) past the 2.5 um
fingers, which puts the right edge at 19.14 um with the GatPoly keep-out, and that rounds up to
40 units. One 7.5 um finger would need 51 units and two fingers 43. Four fingers would need 39
units but do not fit, because the gate contact's Metal1 would then end 2.865 um above the bottom
edge and the load's collector strap begins at 2.545 um (M1.b needs 0.18 um). Two separate
elements of these sizes take 40 units before any input (``acslice ndr`` draws the driver 18 units
wide and the two-emitter load 22).

The input NMOS is thin-oxide and stands below the load's collector strap, while the load's
ThickGateOx lies above it, so MA keeps well clear of TGO.b and TGO.d. ``acslice`` checks that
distance and stops if an input would come closer.

The inverter meets two keep-outs exactly and the others with margin:

.. list-table::
   :header-rows: 1

   * - Keep-out
     - As drawn in acs_mobile_inv_1
   * - N+Activ from the bottom edge
     - 0.105 um (MA), at the limit
   * - N+Activ from the right edge
     - 0.33 um (MA)
   * - ThickGateOx from the left edge
     - 0.43 um (the driver's), at the limit
   * - ThickGateOx from the bottom and top edges
     - 0.985 um (the driver's at the bottom, the load's at the top)
   * - ThickGateOx from the right edge
     - 2.06 um
   * - Signal metal from the left edge
     - 0.335 um (the driver's anode pin)
   * - GatPoly from the left edge
     - 0.33 um
   * - GatPoly from the right edge
     - 0.15 um (the MA gate ends)
   * - TRANS from the sides
     - 2.61 um (left) and 4.04 um (right)

How the numbers were confirmed
------------------------------

The kit's DRC decks (the main deck and the maximal deck, run by ``signoff run
signoff/acslice.toml``, drc check) found no violation in acs_ndr_1 or in acs_ndr_1_array. The array
holds three rows of five slices, rows alternately flipped. The first row is as drawn, as drawn,
mirrored, mirrored, as drawn, the middle row the reverse, and the last row mirrored, as drawn,
mirrored, mirrored, as drawn. An npn13G2 then faces an NMOS in both orders, two npn13G2 rings face
each other, two MOS columns face each other, rows share both rails, and in the first slot the
ThickGateOx of the middle row lies across the VSS rail from that of the last row.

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
     - 1.025 um, so the 0.105 um limit is not exercised
   * - GatPoly from the right edge
     - 0.495 um
   * - TRANS from the top and bottom edges
     - 1.125 um
   * - ThickGateOx from the bottom edge
     - 0.43 um, at the limit
   * - ThickGateOx from the right edge
     - 0.655 um

The two arrays put ThickGateOx against each kind of neighbour as the next table lists. Each
distance is the sum of two keep-outs as drawn: 0.43 um for an element's bottom edge and for the
inverter's left edge, 0.985 um for the inverter's bottom and top edges, 0.655 um for an element's
right edge. The closest pairs sit at TGO.e, and every Activ of a neighbour (an npn13G2 ring, an
MN2, an input NMOS) lies at least 0.76 um from a ThickGateOx (the input NMOS's 0.33 um and the
inverter's 0.43 um), against 0.27 um for TGO.b.

.. list-table:: Nearest ThickGateOx of two neighbouring slices
   :header-rows: 1

   * - Neighbours
     - Where
     - ThickGateOx apart
   * - element beside element, MOS columns facing
     - every row of acs_ndr_1_array
     - 1.31 um
   * - element beside element, column facing a ring
     - every row of acs_ndr_1_array
     - ring Activ 1.06 um from the ThickGateOx
   * - element across the VSS rail from element
     - acs_ndr_1_array, first slot of the middle and last rows
     - 0.86 um, at TGO.e
   * - inverter beside element, either order
     - acs_mobile_inv_1_array
     - 1.085 um
   * - inverter across the VSS rail from element, either above
     - acs_mobile_inv_1_array
     - 1.415 um
   * - inverter beside inverter, drivers facing
     - acs_mobile_inv_1_array, middle row
     - 0.86 um, at TGO.e
   * - inverter across either rail from inverter
     - acs_mobile_inv_1_array
     - 1.97 um

The planted fault ``slice_pitch_shifted`` moves the slices of the array one grid step apart, and
the drc check then fails on M1.b between the rails, which shows that the array is judged as abutted.
