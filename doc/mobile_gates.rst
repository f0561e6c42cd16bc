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
     - MN1 0.3 by 2.0 um and MN2 0.3 by 0.13 um as in acs_ndr_1, npn13G2 with Nx = 2
   * - driver (XMN1D, XMN2D, XQ1D)
     - Y (anode)
     - VGGD (bias)
     - VSS (cathode)
     - as acs_ndr_1, npn13G2 with Nx = 1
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

Figures at the three corners
----------------------------

The figures below come from ``signoff sim signoff/acslice.toml BENCH --corner CORNER`` on the
extracted gates, with the margin benches' 30 mismatch samples at each corner. ``xor2_gate`` and
``nmaj3_gate`` latch the gate at every input pattern with VS edges of 0.5 and 1.0 ns and a fan-out
of three inverters, and read Y 2 ns after VS reaches its high level.

.. list-table:: acs_mobile_xor2_1
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
   * - ``xor2_y_high``, least Y with A and B unequal
     - at least 0.8 V
     - 0.454 V
     - 0.505 V
     - 0.372 V
   * - ``xor2_y_low``, greatest Y with A equal to B
     - at most 0.2 V
     - 0.140 V
     - 0.141 V
     - 0.146 V
   * - ``xor2_npn_vce``
     - at most 1.4 V
     - 0.976 V
     - 0.986 V
     - 0.968 V
   * - ``xor2_npn_current_per_emitter``
     - at most 1500 uA
     - 850 uA
     - 552 uA
     - 1170 uA
   * - ``margin_xor2``, least separation
     - at least 0.2
     - 0.387
     - 0.210
     - 0.079
   * - ``mismatch_xor2``, mean over 30 samples
     - at least 0.2
     - 0.372
     - 0.142
     - 0.069
   * - ``mismatch_xor2_sigma``
     - at most 0.05
     - 0.065
     - 0.088
     - 0.118

.. list-table:: acs_mobile_nmaj3_1
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
   * - ``nmaj3_y_high``, least Y with at most one input at 1
     - at least 0.8 V
     - 0.039 V
     - 0.007 V
     - 0.620 V
   * - ``nmaj3_y_low``, greatest Y with two or three inputs at 1
     - at most 0.2 V
     - 0.006 V
     - 0.006 V
     - 0.007 V
   * - ``nmaj3_npn_vce``
     - at most 1.4 V
     - 1.047 V
     - 1.031 V
     - 1.052 V
   * - ``nmaj3_npn_current_per_emitter``
     - at most 1500 uA
     - 814 uA
     - 513 uA
     - 1228 uA
   * - ``margin_nmaj3``, least separation
     - at least 0.2
     - -1.0
     - -1.0
     - -1.0

The gate-oxide rows hold at every corner: at most 1.05 V on a thin gate against 1.32 V, and
1.66 V on a thick gate against 3.3 V. Halving the step to 5 ps moves no level by more than 0.1 mV
and no current by more than 0.2 % (``tests/test_bench_steps.py`` at one corner each).

Peak-current margin
-------------------

The margin benches (``xor2_margin`` and ``nmaj3_margin``, with ``benches/gate_margin.py``) take
DC sweeps of the extracted gate at every input pattern. The decision compares the load side's
greatest current, with Y held at the driver element's peak voltage and VS swept up to its high
level, against the driver side's current at that voltage. The side that must fold first for the
pattern's own outcome must carry the smaller current. The state must then stand at VS high: at
0.8 V the load side must give Y more than the driver side takes where Y is to be 1, and at 0.2 V
the driver side must take more where Y is to be 0. Each comparison is the difference as a share
of the larger current, signed so that the right outcome is positive, and a pattern's separation
is the smaller of the two. The row takes the least over every pattern.

The margin is a DC figure. It passes the XOR2 at typ and slow, where the gate fails to latch its 1
in time, because a DC 1 exists near 0.82 V with A and B unequal and the row does not see how
slowly Y reaches it. For the inverted majority gate it gives the load-line answer (0 with no input
at 1), not the transient's, for the reason given in :doc:`mobile_inv`.

Area
----

.. include:: area_table.rst

The table is written by ``scripts/area_table.py`` from the LEF boxes, 7.56 um high. The area
figures that ``signoff run`` prints (``acs_mobile_xor2_1.area_um2`` of 172.8 um2 and
``acs_mobile_nmaj3_1.area_um2`` of 149.76 um2) take the layout's 8.0 um height, with the half of
each rail that lies past the cell's edge. A MOBILE gate is seven to eleven times the area
of the kit's CMOS gates of the same function. Most of it is the two npn13G2 with their substrate
rings, the thick-oxide keep-outs of the template and, in the XOR2, the 60 um of input width.

What the gates do not do yet
----------------------------

Neither gate meets its logic check at this operating point, and every missed row stands in
``signoff/pending`` with its figures.

* The XOR2 does not latch a 1 when A and B differ. The load element folds before Y follows VS,
  and the load-side input then lifts Y only to about A less its threshold (0.45 V at typ 2 ns
  after VS is high, 0.70 V after 54 ns in signoff logic). The outcome turns on the load's base
  node. With the extracted capacitances removed from the netlist Y reaches 0.84 V at typ (A = 1,
  B = 0, 0.5 ns edges), and with the input widths raised in the same netlist to 12 um followers
  and a 40 um series pair (their added wiring not drawn) Y reaches only 0.63 V at 2 ns.
* The inverted majority gate does not hold a 1 while one input conducts. The load's MN1 is cut off
  once its base, at Y plus a base-emitter voltage, comes within a threshold of VGGL, so the load
  gives Y only the charge on its base. The same cause leaves the inverter's stable 1 at 0.73 V.
  Two or three inputs at 1 give 0 and no input gives 1 at every corner.

Both causes lie in the operating point that all gates share, with the load's bias referred to
VSS. A higher VGGL alone did not help in a schematic trial (6 fF on Y, no fan-out): with VGGL at
2.4 V a single input of 0.3 by 0.5 um still pulled the majority gate's 1 to 0.69 to 0.79 V within
60 ns at the three corners. These trials are ``python3 benches/study/gate_trials.py``, which runs
in under a minute after ``acslice cell`` has extracted the gates and is not part of ``make
test``. The study of the
next operating point has to start from these two cases.
