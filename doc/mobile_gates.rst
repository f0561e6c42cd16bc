MOBILE XOR2 and inverted majority gates
=======================================

acs_mobile_xor2_1 and acs_mobile_nmaj3_1 are built like the inverter (:doc:`mobile_inv`). Two
NDR elements are stacked on the clocked supply VS, the load from VS to Y on the VGGL track and the
driver from Y to VSS on the VGGD track, and input NMOS beside them decide which element folds as
VS rises. Y is sampled as VS rises, held while VS is high and returned to 0 while VS is low.

In the XOR2, two followers from VS to Y add to the load side when A or B is 1, and a series pair
from Y to VSS adds to the driver side only when both are 1. In the inverted majority gate, three
equal inputs from Y to VSS add to the driver side, so that two or more inputs at 1 make the load
fold and keep Y low.

Devices
-------

.. list-table:: Devices of acs_mobile_xor2_1
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Size (default)
   * - load (XMN1L, XMN2L, XQ1L)
     - VS (anode)
     - VGGL (bias)
     - Y (cathode)
     - the acs_ndr_1 element, npn13G2 with Nx = 1, base node BL
   * - driver (XMN1D, XMN2D, XQ1D)
     - Y (anode)
     - VGGD (bias)
     - VSS (cathode)
     - the acs_ndr_1 element, npn13G2 with Nx = 1, base node BD
   * - XMLA, XMLB
     - VS
     - A, B
     - Y
     - sg13_lv_nmos, W 6 um, L 0.13 um
   * - XMSA
     - Y
     - A
     - M
     - sg13_lv_nmos, W 24 um, L 0.13 um
   * - XMSB
     - M
     - B
     - VSS
     - sg13_lv_nmos, W 24 um, L 0.13 um

.. list-table:: Devices of acs_mobile_nmaj3_1
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Size (default)
   * - load (XMN1L, XMN2L, XQ1L)
     - VS (anode)
     - VGGL (bias)
     - Y (cathode)
     - the inverter's load, npn13G2 with Nx = 2
   * - driver (XMN1D, XMN2D, XQ1D)
     - Y (anode)
     - VGGD (bias)
     - VSS (cathode)
     - the inverter's driver, npn13G2 with Nx = 1
   * - XMA, XMB, XMC
     - Y
     - A, B, C
     - VSS
     - sg13_lv_nmos, W 1.0 um, L 0.13 um

Every input NMOS has its bulk on VSS. The device names follow the inverter's, so the npn13G2
instances are ``xq1l`` and ``xq1d`` in an extracted netlist. The input sizes are set in
``MobileXor2Sizes`` and ``MobileNmaj3Sizes`` in ``src/cells/mobile.hpp``, and the commands take
them as options for trials:

.. list-table:: Input size options
   :header-rows: 1

   * - Command
     - Options
   * - ``acslice mobile_xor2``
     - ``--follower-w``, ``--follower-l`` (XMLA, XMLB), ``--series-w``, ``--series-l`` (XMSA, XMSB)
   * - ``acslice mobile_nmaj3``
     - ``--input-w``, ``--input-l`` (XMA, XMB, XMC)

Ports
-----

.. list-table:: Ports of the two gates
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - A, B (and C in acs_mobile_nmaj3_1)
     - Metal2
     - inputs, at MOBILE levels
   * - Y
     - Metal2
     - output, return to zero
   * - VGGD, VGGL
     - Metal3 tracks
     - bias of the driver and of the load
   * - VS
     - Metal5 track
     - the row's clocked supply
   * - VDD, VSS
     - Metal1 rails
     - supplies; VSS also ties the substrate

The Verilog views are clock-phase models like the inverter's. Y takes A ^ B in the XOR2 and
!((A & B) | (B & C) | (C & A)) in the inverted majority gate as VS rises, is 0 while VS is low,
and goes to X when an input rises while VS is high or when VS stays high past ``RETENTION_NS``.

Layout
------

Both gates place their two elements as the inverter does: the driver mirrored at the left edge
and the load upside down beside it, sharing one side of their substrate rings. The inputs are
drawn as vertical gates between contact columns on one Activ per finger width. Each column is
covered by a Metal1 strip. VSS columns run down into the rail, and every other net takes a via
onto a Metal2 bar at its own height.

.. list-table:: Metal2 bars of the input block
   :header-rows: 1

   * - Net
     - Centre above the bottom edge
     - Wiring
   * - Y
     - 0.545 um
     - carried left under the load to a Metal2 line that rises to the load's cathode line
   * - VS
     - 3.78 um
     - Via2 to Via4 onto the Metal5 track, with the Metal3 pad clear of both bias tracks
   * - M
     - 4.28 um
     - joins the middle columns of the series pair

In the XOR2 the followers stand as Y, VS, Y columns with A and B gates in turn, and the series
pair as Y, M, VSS, M, Y. Both groups begin and end on a Y column, so they share one where their
fingers are equally wide, as at the default sizes. A poly bar along the bottom joins the A gates
and one along the top joins the B gates, and each bar has its contact, via and Metal2 pin right
of the Activ. A finger can be up to 6.4 um wide, and a device is split into the fewest equal
fingers on the grid that fit.

In the inverted majority gate the three inputs are single fingers on columns Y, VSS, Y, VSS, each
gate with its own contact and Metal2 pin above the Activ, so a finger can be up to 6.22 um wide.

``acslice`` places the input block as far left as the elements allow. It begins where the block's
N+Activ is npnG2.d (1.21 um) right of the load's TRANS and steps right on the grid until every
block shape keeps its spacing to the elements' shapes (Activ, GatPoly, Cont, Metal1 to Metal3,
TRANS and ThickGateOx). The pins must also keep M2.b from the Y line. A short block fits under the
load's collector strap, as at the inverted majority gate's defaults, and a tall one stands right
of the load.

.. list-table:: Width of the gates
   :header-rows: 1

   * - Cell and input sizes
     - Width units
     - Width
   * - acs_mobile_xor2_1, defaults (6 um followers, 24 um series pair)
     - 45
     - 21.60 um, 163.3 um²
   * - XOR2, 2 um followers, 8 um series pair
     - 41
     - 19.68 um
   * - XOR2, 12 um followers, 40 um series pair
     - 57
     - 27.36 um
   * - XOR2, 2 um followers, 40 um series pair
     - 54
     - 25.92 um
   * - XOR2, 2 um by 1 um followers, 8 um by 1 um series pair
     - 51
     - 24.48 um
   * - acs_mobile_nmaj3_1, defaults (1 um inputs)
     - 39
     - 18.72 um, 141.5 um²
   * - inverted majority gate, 0.5 um inputs
     - 39
     - 18.72 um
   * - inverted majority gate, 3 um inputs
     - 40
     - 19.2 um
   * - inverted majority gate, 0.3 um by 1 um inputs
     - 44
     - 21.12 um

``make gate-sizes`` draws every row of this table and runs the sign-off's drc and lvs checks on
each, and all of them passed. Run it when you change the input sizes or the drawing.

Abutment arrays
---------------

acs_mobile_xor2_1_array and acs_mobile_nmaj3_1_array hold three rows of five slices, the middle
row flipped. Each puts its gate left and right of acs_ndr_1 and of acs_mobile_inv_1, as drawn and
mirrored, and beside itself. In the array's netlist the gates are named ``G``, the inverters
``I`` and the elements ``E``, followed by the row and column.

.. list-table:: Rows of the gate arrays (``N`` the gate, ``MX`` the gate mirrored)
   :header-rows: 1

   * - Row
     - Slices
   * - 0
     - N, ndr, N, MX, inv
   * - 1, flipped
     - inv:MX, N, ndr:MX, MX, N
   * - 2
     - MX, inv, N, ndr, MX

The testbenches ``benches/xor2_array.sp`` and ``benches/nmaj3_array.sp`` stand in for the arrays'
logic. Each latches every gate of its array for two input patterns, reads Y 1.8 ns after VS
reaches its high level, and sweeps every element's anode for its peak current. The inverters'
inputs are tied to 0.

.. list-table:: Array testbench figures with signoff sim
   :header-rows: 1

   * - Figure
     - Inputs
     - typ
     - slow
     - fast
   * - xor2_array.y_low_greatest
     - A = B = 0
     - 0.025 V
     - 0.015 V
     - 0.035 V
   * - xor2_array.y_high_least
     - A = 1.0 V, B = 0
     - 0.43 V
     - 0.50 V
     - 0.36 V
   * - nmaj3_array.y_high_least
     - every input at 0
     - 0.988 V
     - 0.991 V
     - 0.977 V
   * - nmaj3_array.y_low_greatest
     - every input at 1.0 V
     - 0.003 V
     - 0.003 V
     - 0.004 V
   * - ip_spread of both arrays
     -
     - 1.00
     - 1.00
     - 1.00

The XOR2 does not reach a 1 at its default sizes. With A at 1.0 V and B at 0, Y of every XOR2 in
the array stays between 0.36 and 0.50 V at the three corners, so the rows ``xor2_array_y_high``
fail until the gate is sized again.

``acslice cell mobile_xor2 --corner typ`` and ``acslice cell mobile_nmaj3 --corner typ`` give the
single gates' truth tables, read 2 ns after VS reaches its high level. At the default sizes the
XOR2 reads Y = 0.023 V for A = B = 0 and 0.140 V for A = B = 1, but 0.484 V (A = 0, B = 1) and
0.462 V (A = 1, B = 0), between the levels. The inverted majority gate reads 0.990 V with every
input at 0 and at most 0.004 V with two or three inputs at 1, but 0.523 V with one input at 1.
Both gates need their inputs sized again before the rows that judge them can be met.
