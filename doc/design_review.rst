Design review
=============

The plan of the kit has had eight reviews, each by a reviewer with no part in the work under
review. Each finding below names the test or run that covers it. A test that belongs to a cell not built yet is marked
planned, and stands as a ``planned:`` row in ``signoff/pending`` until it exists.

First review of the architecture
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - A full-adder slice that chains XOR2 into XOR2 on one VS edge latches the second gate while
       the first still reads 0, so every pattern with A ^ B = 1 gives S = 0.
     - One gate level per phase; a full-adder bit spans two rows and operands are skewed by bit.
     - planned: transients of acs_fa_slice_1 and acs_adder4 over every input pattern
   * - R2
     - high
     - NMAJ3 gives the inverted carry to an identical next slice, so 0001 + 0001 returns 1100 with
       COUT = 1.
     - Odd bits take inverted operands (the majority is self-dual) and use XNOR2.
     - planned: the acs_adder4 vector set with carry chains through every bit
   * - R3
     - high
     - A load-line solver that sweeps the load as a two-terminal device with its cathode grounded
       predicts the wrong state for both inputs of the first-look inverter.
     - The load is swept as a family I_L(VS, Y) with its real bias pins, and the solver follows
       the stable branch from Y = 0 as VS rises.
     - ``test_load_line_agrees_with_the_transient`` in ``tests/test_gate_commands.py``:
       ``acslice loadline`` against ``acslice cell`` for both inputs of acs_mobile_inv_1 at
       typ, slow and fast with VS edges of 0.1, 0.3 and 1.0 ns; all 18 cases agree
   * - R4
     - high
     - A switched element draws 18 to 61 uA from its bias line; a row of eight sags a 250 ohm
       source by 122 mV and Ip falls to a third. VGGL of 1.2 V can't come from VDD at 1.08 V.
     - VGG below the slow-corner VDD with headroom, a weak MN1, one bias cell a row with
       decoupling, droop judged by decisions.
     - spec rows ``bias_headroom`` (VDD at least 0.15 V above VGGD), ``ndr_bias_current_high``
       (at most 40 uA per switched element) and ``ndr_peak_current`` of the ``ndr_iv`` bench at
       every corner (see :doc:`operating_point`); planned: row bench of acs_vgg_bias at every
       corner
   * - R5
     - high
     - The ratio r of peak current to input-branch current moves with the corner, so an NMAJ3
       sized at typ misreads a single 1 at slow or loses the carry at the fast bipolar corner.
     - A bias loop holds a replica's peak at a fixed multiple of a replica input branch; a fast
       corner; a margin row for each threshold cell.
     - spec rows ``margin_xor2`` and ``margin_nmaj3`` of the ``xor2_margin`` and
       ``nmaj3_margin`` benches at typ, slow and fast, and signoff logic of both gates at typ,
       slow and fast, in every ``signoff run``. They show the case: the XOR2's least separation
       is 0.389, 0.536 and 0.083 at the three corners (see :doc:`mobile_gates`); planned: the
       bias loop of acs_vgg_bias
   * - R6
     - high
     - There is no static high state: a stored 1 leaks away in microseconds while VS stays high,
       and a Verilog model that holds it forever hides a slow or stopped clock.
     - A stated retention time and minimum clock rate; the Verilog model goes to X past
       retention; clocks stop with VS low.
     - spec row ``retention`` of the ``retention`` bench at slow and fast, with three inverters as
       fanout (17.5 us at slow, over 100 us at fast, against a stated 10 us); the Verilog model
       goes to X past ``RETENTION_NS`` (``tests/test_mobile_model.py``)
   * - R7
     - high
     - A template that ignores npnG2.d puts a neighbour's N+Activ 0.91 um from TRANS (1.21 um
       required) and the npn13G2 pSD 0.01 um from it.
     - Keep-outs in terms of TRANS (1.105 um from every edge), pSD and N+Activ; CMOS NWell inside
       its own cell; a 0.48 um macro halo.
     - signoff drc of acs_ndr_1_array (an npn13G2 against an NMOS in both orders, facing rings,
       flipped rows); planned: routed block DRC
   * - R8
     - medium
     - A full-swing flip-flop output weighs about 2.1 times a MOBILE input, so NMAJ3(1,0,0) = 0
       and XOR2(1,1) = 1; the macro had no VSH pin.
     - acs_mobile_entry_1 on every macro input; a VSH pin; inputs change only while the first
       row's VS is low.
     - planned: signoff logic on acs_adder4 with VDD-level inputs
   * - R9
     - medium
     - With first-look sizing the fast-corner Ip is five times typ, over 1.5 mA per emitter; a
       track sized for 1 mA droops 230 mV; XOR2 with A = B = 1 adds steady current.
     - Ip at the fast corner at most 1.5 mA per emitter; driver, track and vias rated at the
       fast-corner peak plus steady currents.
     - spec row ``ndr_peak_per_emitter`` of the ``ndr_iv`` bench at every corner, at DC: Ip per
       emitter with VGGD at VDD, at most 1.5 mA (1.013 mA at fast); spec rows ``npn_vce`` and
       ``npn_current_per_emitter`` of the ``npn_stress`` bench over the inverter's transients at
       every corner (912 uA at fast with 0.5 ns edges); planned: the acs_vs_driver4 bench at
       every corner
   * - R10
     - medium
     - CI did not fit 60 minutes on two cores: the kit DRC run twice and 512 macro vectors at
       6 ns take about 49 minutes a corner.
     - ``signoff run`` once per CI, a stated macro vector set of at most 32, npn_stress on gate
       cells only, step times printed.
     - ``.ci/run`` prints each step's time against the 60-minute budget and fails past it

Second review of the plan
-------------------------

These cases were found by reading the plan. Each still holds for the plan as it stands, and each
concerns a part that is not built yet, so its rule is written into that part's row of
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - high
     - Device mismatch moves one element's peak current on its own, and a bias loop corrects
       only what a row shares, so margin rows with matched devices pass while some adders fail.
       A schematic Monte Carlo of the element (1000 samples at typ, VG 1.0 V, kit mismatch
       models) gave a mean Ip of 11.28 uA with a sigma of 12.7 %. These figures come from the
       1000-sample run of ``ndr_mismatch.sp`` in ``run_study.sh`` (see First-look studies of the
       second review's cases).
     - Mismatch rows for each threshold cell and the bias replica, with the kit's statistical
       models, fixed seeds and a fixed run count, at a stated sigma for the whole adder.
     - spec rows ``mismatch_xor2``, ``mismatch_xor2_sigma``, ``mismatch_nmaj3`` and
       ``mismatch_nmaj3_sigma`` (30 samples at each of typ, slow and fast, signoff's fixed
       seeds) in every ``signoff run``; planned: the bias replica's row
       (``planned:spec:mismatch_bias_replica``)
   * - 2
     - high
     - A macro output is a bare MOBILE node, so a routed wire of tens of femtofarads loads the
       decision and can latch 0 where 1 is due.
     - acs_out_buf_1 inside acs_adder4 beside the last-row gates, so every output pin is a
       driven CMOS output; the macro simulated with a stated maximum pin load.
     - planned: acs_adder4 output buffers and the output-load spec row; the first-look run below
       did not show the failure below 320 fF
   * - 3
     - medium
     - acs_adder4 has no Liberty, so the paths between kit flip-flops and the macro are
       unconstrained and the routed block reports clean timing whatever they do.
     - A Liberty view of the macro with input setup and hold and output valid and invalid
       times, constrained in the block, failing on any unconstrained path.
     - planned: acs_adder4 Liberty and the routed block

Third review: the template and the second review's fixes
--------------------------------------------------------

A reviewer who had no part in the work was given the first issue and the architecture, and tried
to break the template numbers, the abutment arrays, the planted faults and the fixes adopted for
the second review. It worked with the kit's DRC deck on stand-in layouts of its own, and with
schematic ngspice runs of the element.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - B1
     - high
     - The element's Ip spreads 12.7 % over 1000 samples, and with one device varied at a time
       11.8 % from MN1, 0.8 % from MN2 and 5.0 % from the bipolar term (the 1000-sample run of
       ``ndr_mismatch.sp`` in ``run_study.sh``). The kit models the bipolar term as a 10 % area
       spread for every instance, so no sizing removes it. NMAJ3 has half an input current of
       margin each side, 1.46 sigma at r = 1, while an adder of about 44 gates needs 4.0 sigma
       per gate for 3 sigma. A replica offset moves every gate of its row together.
     - State the per-gate sigma; let the mismatch row set r, the MN1 area and the replica's
       averaging; extrapolate in ln(Ip); simulate a row's replica and gates in one netlist.
     - the same mismatch rows of XOR2 and NMAJ3, which state sigma over mean of the least
       separation against 0.25 (4 sigma per gate) and the mean less three sigma against 0;
       planned: ``planned:spec:mismatch_bias_replica`` and ``planned:spec:mismatch_bias_variants``
   * - B2
     - high
     - A first-look inverter that latched 1 is pulled to 0.024 V when its input rises 1.5 ns
       after VS reached its high level, so a hold referred to the VS rising edge passes STA
       while the data is lost. Outputs return to zero when the last VS falls.
     - Constrain the CMOS phase pins: setup on the rising and hold on the falling edge for
       inputs; valid on a rising-edge and invalid on a falling-edge arc for outputs; the Verilog
       model drives X when an input moves while VS is high.
     - planned: acs_adder4 Liberty, a macro transient with an input toggled while VS is high,
       STA of the routed block
   * - B3
     - high
     - A kit-style CoreSite buffer abutted to the element's TRANS side breaks npnG2.d.NWell
       (0.865 um against 1.21), npnG2.d.N_Activ, pSD.b and NW.f; the slice's VDD rail lies where
       a kit row pair carries VSS.
     - The buffer sits only in the CoreSite half beside the slice row's VSS edge, strapped to
       VDD, 0.48 um clear of slices on both sides.
     - planned: buffer-beside-slice arrays in the DRC list
   * - B4
     - medium
     - In ngspice 45, ``.options seed`` with ``mc_source`` draws the same sample every run
       (sigma 0), and ``set rndseed`` in .spiceinit does not repeat between runs.
     - ``setseed`` with base plus run number before every ``mc_source``, and disjoint seed ranges
       for the workers.
     - planned: every mismatch row fails on a zero or out-of-band sigma, or on a rerun that
       differs
   * - B5
     - medium
     - The template had no NWell keep-out, so a CMOS slice with NWell to its edge breaks
       npnG2.d.NWell (1.105 um against 1.21) and NW.d beside elements.
     - NWell at least 0.24 um inside every edge of a CMOS slice (``kNWellInside`` in the
       template header).
     - planned: CMOS-slice-against-element arrays in both orders and flipped rows
   * - B6
     - medium
     - A slice pitch 5 nm short is not caught: rails and tracks overlap and merge, and the
       element's far N+Activ keeps 0.905 um from its edge. A row pitch shift is not caught in
       either direction.
     - The planted pitch fault widens the pitch, and DRC fails on M1.b.
     - fault ``slice_pitch_shifted`` (caught); faults ``slice_pitch_narrowed``,
       ``row_pitch_widened`` and ``row_pitch_narrowed`` are run as listed misses in
       ``signoff/pending``
   * - B7
     - low
     - A 0.48 um halo above or below a macro placed off the kit row grid leaves 0.04 um of Metal1
       space and 0.195 um from kit NWell to slice N+Activ.
     - A halo of 0.72 um above and below (``kMacroHaloEnd``), 0.48 um at the sides.
     - planned: DRC of the routed block

Cases the third review tried that held: the abutment arrays at exact pitch (N+Activ to TRANS
1.21 um sideways, NFET gate to pSD 0.31 um, facing rings 0.41 um apart), the npn13G2 PCell
geometry and GatPoly at 0.90 um from TRANS, kit rows beside the macro's sides with a 0.48 um halo,
and the base-connection fault, which KLayout's LVS catches because the CDL is written from the
circuit description and not from the layout.

Fourth review: the operating point
----------------------------------

A reviewer who had no part in the work was given the operating-point issue and the architecture,
and tried to break the stated operating point (then with a VS high level of 0.8 V). It ran the
``ndr_iv`` bench and its own ngspice decks on the extracted element, in stacks of two, with
steps on the anode and off the corners. Those decks are not committed. Where a figure below comes
from a committed run, the run is named, and the others are the review's.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - O1
     - high
     - The element's window does not say when a stack latches. At VS 0.8 V the stack with a
       two-emitter load reached 90 % of VS only from about 0.76 V (typ), 0.78 V (slow) and
       0.66 V (fast), which leaves 0.02 to 0.14 V.
     - The VS high level is raised to 1.0 V, which the element window still holds with 0.276 V
       at fast. The window rows stay, stated as necessary only.
     - the stack study ``ndr_stack.sp`` in ``run_sizing.sh`` (both stacks latch from 0.8 V at
       every corner); planned: each gate's latch range from its own transient
   * - O2
     - high
     - DC Ip does not bound the emitter current on a nanosecond VS edge. The stack study gives
       a collector peak of 1.822 mA per emitter at fast with VS 1.0 V and 0.3 ns edges, and
       1.624 mA at VS 0.8 V, against 1.5 mA. The DC row ``ndr_peak_per_emitter`` passes.
     - Stated in :doc:`operating_point` as a DC row only. The transient limit is left to
       ``npn_stress``, and the fast corner fails it at this point.
     - planned: ``npn_stress`` at every corner, with the stack study's figures in its pending row
   * - O3
     - high
     - The 0.85 VDD bias rule holds Ip in its range only at the three corners. Typical devices
       at 1.08 V and 25 C give 2.62 uA.
     - Stated in :doc:`operating_point`; no gate is sized against the rule until acs_vgg_bias
       exists.
     - ``run_sizing.sh`` (point typ_low_vdd); planned: bench of acs_vgg_bias
   * - O4
     - medium
     - With VGGL equal to VGGD and equal elements, the load always folds first, so an
       unbalanced gate is needed for a high output, and a VGGL raised by 0.2 V would pass the
       slow-corner VDD.
     - The load and driver balance is set by each gate's sizing, and checked against the
       bias headroom.
     - planned: acs_mobile_inv_1 and its logic rows
   * - O5
     - medium
     - The ratio r of Ip to an input NMOS of 1.0/0.13 um gated at 0.8 V moves from 0.26 (typ)
       to 0.88 (fast), and an input falls by 47 % at 0.7 V.
     - r is stated for each gate at each corner, with the input at the level a gate delivers.
     - planned: margin rows of the threshold cells
   * - O6
     - low
     - Vv lies on a picoampere leakage floor and moves with gmin, from 0.690 to 0.722 V at typ
       when gmin falls from 1e-12 to 1e-14 S.
     - The decks state gmin = 1e-12 S, which gives the lower Vv.
     - ``ndr_iv`` rerun with its gmin line at 1e-14 S (0.722, 0.976 and 0.662 V at typ, slow
       and fast)
   * - O7
     - low
     - The load's inner base node reaches 1.28 V at fast and 1.37 V with the bias at VDD, and
       the gate-voltage rows only check the levels that the bench applies.
     - Those rows are described as checks of the operating point itself. Inner nodes go to
       ``npn_stress``.
     - planned: ``npn_stress``
   * - O8
     - low
     - The sentence on the per-emitter row called fast the worst case at DC, but fast devices at
       1.32 V give 1.185 mA at 25 C and 1.210 mA at 125 C against 1.013 mA at -40 C (all under
       1.5 mA).
     - The sentence now names the fast corner and says the row is DC only.
     - row ``ndr_peak_per_emitter``

Cases the fourth review tried that held: every figure of the ``ndr_iv`` bench, the window
arithmetic, the bias headroom of 0.162 V at slow, stacks latching correctly from 1.0 to 1.38 V at
every corner with the driver's VCE at most 1.36 V, VCE within VS in DC and in every transient it
ran, the switched bias-line current under 40 uA, and DC per-emitter current under 1.5 mA in twelve
points off the corners.

Fifth review: the MOBILE inverter
---------------------------------

A reviewer who had no part in the work was given the inverter issue, the architecture and the
proposed design point (VGGD at 0.80 VDD, a 1.0 um input, VS edges from 0.3 ns), and tried to
break it by schematic simulation, about 5,200 ngspice runs with fixed seeds. Those decks are not
committed, and the figures below are the review's. The present point (VGGD at 0.70 VDD, a 3.0 um
input, VS edges from 0.5 ns) is the review's own proposal for I2 and I4.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - I1
     - high
     - Back-to-back evaluations fail when VS is low for only 3 to 10 ns, because the base nodes
       recover through the weak MN1 only.
     - A stated least VS low time; clocked sequences with both histories.
     - spec rows ``recovery_y_high`` and ``recovery_y_low`` of the ``recovery`` bench at every
       corner, with VS low for the stated 10 ns
   * - I2
     - high
     - Under the kit's mismatch models 20 to 35 of 100 samples latch wrong.
     - VGGD at 0.70 VDD and a 3.0 um input, which gave 0 of 60 in the review's own runs.
     - the present point; spec rows ``inv_y_high_mismatch`` and ``inv_y_low_mismatch`` over 30
       samples at typ, slow and fast, of which the first stands open at slow (one sample holds Y
       at 0.793 V with qco 0); planned: ``planned:spec:mismatch_inv`` for a margin in sigma
   * - I3
     - high
     - The shipped npn13G2 model does not converge as the step shrinks, and at fast the decision
       for A = 0 turns over at 1 to 2 ps.
     - State the step and its effect; a qco = 0 model converges but is not the kit's.
     - superseded by H2 of the sixth review: the benches set qco 0 and pass the halving test;
       ``planned:study:npn13g2_time_step`` stays open for the coarse part of the retention bench
   * - I4
     - high
     - At fast the collector current per emitter passes 1.5 mA with 0.3 ns VS edges.
     - VS edges of at least 0.5 ns.
     - spec row ``npn_current_per_emitter`` of the ``npn_stress`` bench, run at 0.5, 0.7 and
       1.0 ns; planned: ``planned:spec:vs_edge_range`` for acs_vs_driver4
   * - I5
     - high
     - At the first point the decision was dynamic: a DC sweep of VS folds the load first for
       A = 0, and VS edges of 100 ns latch 0, so a DC load line can't predict it.
     - A design point that the DC load line predicts; a stated VS edge of at most 1.0 ns.
     - the slow-edge study in :doc:`mobile_inv`, where the present point latches 1 with edges up
       to 100 ns; ``test_load_line_agrees_with_the_transient``, where the load line, with the
       load's base current counted, agrees with the transient in all 18 cases
   * - I6
     - medium
     - An input at 0.8 V is not read as 1 at fast.
     - A wider input.
     - ``inv_sizing.sp`` in ``benches/study/run_inv.sh`` (A at 0.8 V)
   * - I7
     - medium
     - The bias window is about +-25 mV, and a gate's bias-line current depends on its data.
     - Give the bias cell's budget in millivolts from this window.
     - planned: ``planned:spec:bias_levels``
   * - I8
     - medium
     - The point fails at ff hot and ss cold.
     - Check off the corners with the bias the loop makes.
     - planned: ``planned:spec:off_corner``
   * - I9
     - medium
     - In four-phase clocking an input falls while the gate holds, so a model that goes to X on
       any input move makes the adder all X.
     - X only on a rising input; a falling one keeps the stored level.
     - ``tests/test_mobile_model.py`` (A falling while VS is high keeps 0)
   * - I10
     - medium
     - The input width at which A = 1 turns the output over spreads more than four times over
       the corners, which NMAJ3 can't absorb.
     - Check the spread before the threshold cells are sized.
     - planned: ``planned:spec:margin_nmaj3``
   * - I11
     - low
     - The stated swing was read from a settled start with 2 fF.
     - State the levels with real fanout.
     - spec rows ``inv_y_high`` and ``inv_y_low`` of the ``mobile_inv`` bench, with three
       inverters as fanout
   * - I12
     - low
     - Retention is tens of microseconds, so recovery (I1), not retention, limits the clock.
     - Keep the retention bench and add a recovery bench.
     - spec rows ``retention`` and ``recovery_y_high``
   * - I13
     - low
     - The load's base reaches 1.4 to 1.7 V while VS is 1.0 V, and no row judges MOS terminal
       voltages or the VS vias.
     - A terminal-voltage row, and VS via counts.
     - planned: ``planned:spec:inner_node_voltage`` and ``planned:spec:vs_current``

Cases the fifth review tried that held: single evaluations at the three corners with edges from
0.1 to 3 ns, Y at most 0.024 V for A = 1, VCE at most 0.99 V, the fault ``vggl_vggd_swapped``,
the DC window, an exponential VS edge, Y loads from 5 to 20 fF and VS high levels of 1.1 and
1.2 V.

Sixth review: transients and bistability of the first inverter
---------------------------------------------------------------

After acs_mobile_inv_1 landed, plain decks of the extracted gate, run as a new user would, found
three faults. The first two (H1 and H2) were faults in the plan, which was revised in the third
round of the design review of the architecture. The rows that begin with H, D and M are that
round's, with its figures. The third fault (L1) was in the load-line solver.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - H1
     - high
     - The gate is monostable at VS high. The load's switched current into Y (17 uA at typ) is
       about 30 times the driver's peak (0.6 uA), so with the input at 0 the only stable point
       lies between the 0 and 1 levels, and a held 0 is lost once its input returns to zero.
     - A gate must be bistable at VS high with every input at 0, and the operating point is
       chosen by the hold condition first.
     - spec rows ``inv_stable_points``, ``inv_stable_0``, ``inv_stable_1`` and
       ``inv_hold_ratio`` of the ``inv_bistable`` bench, and the rows of the ``inv_hold`` bench,
       at every corner; the landed inverter fails them, and each stands open in
       ``signoff/pending`` with its figures; planned: ``planned:spec:inv_chain``
   * - H2
     - high
     - Transient levels follow the time step with the kit's npn13G2 model, because a saturated
       npn13G2 does not settle to its own DC answer (qco of 1e-18), and a smaller step is worse.
     - The rule for a transient setting, and qco 0 on every npn13G2 of the project's transient
       benches, stated as a deviation with its study.
     - ``benches/study/run_transient_model.sh`` (:doc:`transient_model`); the qco check after
       every run of every transient bench; ``tests/test_bench_steps.py`` and
       ``test_cell_step_halved`` in ``tests/test_gate_commands.py``, which halve the step at one
       point
   * - H3
     - low
     - Between cells the template routed signals on Metal2 and Metal4 only, both vertical, and
       OpenROAD used Metal3 between the bias tracks.
     - Metal3 outside the bias tracks is the horizontal signal layer between cells.
     - planned: ``planned:block:routed``
   * - D1
     - high
     - Where the hold rows pass, a retention bench waiting for a stored 1 to fall never gets a
       value.
     - No retention limit where the hold rows pass; the retention bench and the Verilog model's X
       apply only at a corner where they fail.
     - the hold rows above, which fail at every corner at the landed point, so the ``retention``
       row stays judged at slow and fast (17522 ns at slow; at fast Y holds past 100 us)
   * - D2
     - high
     - In a row of eight gates at fast with seven holding 1, VGGD droops 90 mV on a 250 ohm bias
       source and the gate holding 0 loses it. An all-0 against all-1 row can't see this.
     - Hold rows at the bias the worst mixed row leaves; a droop row with one gate against all
       the others; a greatest output resistance for the bias cell.
     - planned: ``planned:spec:bias_droop`` and ``planned:spec:hold_droop``
   * - D3
     - high
     - A 2 us hold bench at a 0.1 ps step is about 6 hours for one inverter at three corners.
     - The DC rows carry the indefinite hold; with qco 0 a 10 ps step passes the halving test;
       each transient bench states its point count.
     - the ``inv_hold`` bench, 1 us at 10 ps, with its point count beside it in
       ``signoff/acslice.toml``; ``.ci/run`` prints each step's time
   * - D4
     - high
     - signoff logic takes its own maximum step, far coarser than any step examined, with the
       shipped model.
     - Compare each gate's logic verdict and levels with the project's converged bench on the
       same vectors, with a 'tool:' row where they differ.
     - the ``inv_logic`` bench and ``scripts/logic_against_bench.py``, which ``make test`` runs
       after ``signoff run``
   * - D5
     - medium
     - A thick-oxide MN1 near a side edge puts ThickGateOx over a neighbour's thin Activ.
     - ThickGateOx at least 0.43 um from every edge.
     - the drc check of acs_ndr_1_array and acs_mobile_inv_1_array, whose thick-oxide slices
       abut in both orders and across both rails (the slice template, Keep-outs and How the
       numbers were confirmed)
   * - M1
     - high
     - DC allows only one state, yet a floating base node leaves the gate undecided for about
       10 ns.
     - DC establishes which stable points exist; the step-checked qco 0 transient decides the
       state and its time.
     - ``acslice cell`` and every gate bench at qco 0 with their halving tests;
       ``test_load_line_agrees_with_the_transient``, where the nine A = 0 cases are listed
       misses (the load line gives X at 0.72 to 0.79 V, the transient 0.94 to 0.97 V)
   * - M2
     - high
     - The qco setting can be lost silently: a wrong altermod path prints an error and ngspice
       exits 0, a second card is ignored, and a reset restores the kit's value.
     - Every transient bench prints qco of each npn13G2, and its run fails on a non-zero value,
       a count other than the netlist's, or an error line.
     - ``benches/npn_qco.py`` after every run; ``tests/test_npn_qco.py``, which plants a wrong
       instance path and a missing instance in a copy of each transient bench; the same check
       after every run of ``acslice cell`` (``test_cell_fails_on_a_bad_qco_table``)
   * - M3
     - high
     - A short hold bench can't see a held 1 settle at fast: the load's base moves for about
       400 ns while Y is already within 1 mV.
     - The hold bench judges every base node against its DC value and runs as long as the
       settling needs.
     - the ``inv_hold`` bench, which holds each state for 1 us and judges both base nodes
       against their DC values at every corner
   * - M4
     - medium
     - The shipped model at 10 ps understates currents, so a table of differing decisions alone
       hides a fast-corner load peak of 1.86 against 2.88 mA.
     - A differing decision is a listed miss; every other figure that differs by more than the
       halving tolerance is tabled beside the deviation; no budget comes from a shipped-model run.
     - ``test_shipped_model`` in ``tests/test_bench_steps.py`` and
       ``test_cell_with_the_shipped_model``; the table of shipped-model reads in
       :doc:`transient_model`
   * - M5
     - medium
     - With qco 0 a rebuild of the first thick-oxide candidate drew 2.1 to 3.5 mA per emitter at
       fast.
     - State the edge and load with every collector-current figure.
     - spec row ``npn_current_per_emitter`` of the ``npn_stress`` bench at qco 0 (1052 uA at
       fast, 0.5 ns edges); planned: ``planned:spec:vs_edge_range``
   * - L1
     - medium
     - The load line judged the state by VS/2, so it called a final Y of 0.62 V a 1, and its
       final Y lay 0.13 to 0.17 V under a plain DC check of the gate. The driver side was swept
       with VS at 0, where the load's npn13G2 leaks 5.8 nA into the substrate, and that current
       was counted as the driver's.
     - The load line states X between the 0 and 1 levels, and sweeps the driver side with VS at
       its high level.
     - ``state_either_side_of_the_0_level``, ``state_either_side_of_the_1_level`` and the two
       stable-point tests in ``tests/unit/test_loadline.cpp``;
       ``test_final_y_against_a_dc_sweep_of_the_gate`` (within 0.5 mV at every corner)

Seventh review: the thick-oxide operating point
-----------------------------------------------

A reviewer who had no part in the work was given the operating-point issue of the bistable
inverter and the architecture, and tried to break the point that a schematic search had chosen:
VS 1.0 V, VGGL 1.7 V, VGGD 1.6 V, a thick-oxide MN1 of 0.3/2.0 um in both elements, a load of two
npn13G2 emitters and a 3 um input. The reviewer ran the schematic netlist, and the extracted
netlist of the thin-oxide layout with its MN1 lines replaced, at qco = 0 with the step halved on
every reported figure. The point then moved before it was drawn, partly on these findings: VGGL is
1.6 V and the input 6 um wide, and the 1 level is 0.8 V, set from the fan-out's turnover. The
figures below are the reviewer's, at the reviewed point. The last column names what now covers
each finding at the drawn point, and ``signoff/pending`` holds every case that is not covered.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - B1
     - high
     - At fast the held 0 in a four-phase chain sits at the 0.2 V limit (0.189 to 0.192 V read,
       0.218 V after the input returns), and a fan-out of four, VS 50 mV low, VGGL 50 mV high or
       both bias lines 50 mV low each push it over.
     - The drawn point has a weaker load (VGGL 1.6 V) and a stronger input. The chain is a bench
       of its own at every corner, and every stage is read at the next phase.
     - spec row ``chain_period`` of the ``inv_chain`` bench at every corner; the fan-out, VS and
       bias offsets are not run at the drawn point (``planned:spec:chain_margins``)
   * - B2
     - high
     - The held 0 barely tolerates VGGD droop at fast: in transient the 0 level fails at 10 mV
       of droop, and in DC the 0 is lost between 1.52 and 1.55 V. A gate holding 1 draws
       11.4 uA from VGGD at fast, so a row of 16 needs a bias source below about 58 ohm.
     - The droop at which a held 0 is lost is a row at every corner, and gives acs_vgg_bias its
       greatest output resistance. The transient droop of a row is part of the row bench.
     - spec row ``inv_hold_droop`` of the ``inv_bistable`` bench (DC, 10 mV steps);
       ``planned:spec:bias_droop`` for the row bench
   * - B3
     - high
     - With mismatch at fast, a held 0 flips to 1 once its input returns in 4 of 30 schematic and
       7 of 30 extracted samples, though every schematic sample is bistable in DC.
     - The decision margin under mismatch is a row at every corner, from the turnover bench.
       The hold bench under mismatch is not written.
     - spec rows ``inv_noise_margin_low_mismatch`` and ``inv_noise_margin_high_mismatch``
       (30 samples a corner); ``planned:spec:hold_mismatch``
   * - B4
     - high
     - A fixed bias leaves no valid 0 on a cold die outside ff: at tt and ss at -40 C the 0 point
       moves to 0.205 and 0.326 V, above the 0.2 V level.
     - Bias lines that track temperature, which acs_vgg_bias is to make.
     - ``planned:spec:off_corner``
   * - B5
     - high
     - At fast the A = 1 decision is a slow contest: Y sits at 0.6 to 0.7 V for about 3.5 ns
       before the input wins, so the shortest passing period at fast is 20 ns.
     - The shortest passing period is a row at every corner.
     - spec row ``chain_period`` of the ``inv_chain`` bench
   * - B6
     - high
     - A 1 level of about 0.6 V lies below the fan-out's turnover at typ and fast, and the DC
       held 1 (0.769 V at typ, 0.790 V at fast, 0.72 to 0.75 V under mismatch) lies below it too.
     - The 1 level is set from the turnover at each corner, 0.8 V at the drawn point, and the
       noise margins are rows. The DC held 1 of the drawn point (0.74 V) is below that level,
       which stands open.
     - spec rows ``inv_turnovers``, ``inv_noise_margin_low`` and ``inv_noise_margin_high`` of
       the ``inv_turnover`` bench; ``inv_stable_1`` stands open in ``signoff/pending``
   * - B7
     - high
     - The one-dimensional load line names the wrong state for A = 0 at every corner. The
       transient's 1 comes from charge on the load's base, precharged while VS is low.
     - None at this point. The disagreement stands as listed misses of the load-line test.
     - ``test:loadline:mobile_inv/*/in0/*`` rows of ``signoff/pending``, from
       ``tests/test_gate_commands.py``
   * - B8
     - medium
     - The held 1 is a charge state: after 500 ns the load's base is 1.37 to 1.69 V against its
       DC value of about 1.0 V, and Y stays near VS.
     - The library states a retention time at every corner, since the hold rows fail there, and
       the held 1's base offset stands open.
     - spec rows ``inv_held_1_base`` and ``retention`` (every corner)
   * - B9
     - medium
     - The load's base node reaches 1.56 to 1.86 V. The oxide across MN2L stays at or below
       0.85 V, so this is a question of MN2L's drain junction rating, which is not stated.
     - The gate oxide of every device is a row; the junction rating is not looked up yet.
     - spec rows ``thin_gate_voltage`` and ``thick_gate_voltage`` of the ``npn_stress`` bench;
       ``planned:spec:inner_node_voltage`` for the junction
   * - B10
     - medium
     - With VS at 1.05 V and VGGD at 1.65 V, the driver's collector current at fast reaches
       1.643 mA per emitter, over the 1.5 mA budget.
     - None yet. The stress bench runs at the stated levels only.
     - ``planned:spec:stress_high_supplies``
   * - B11
     - medium
     - The shipped model and the schematic both flatter fast: a held 0 of 0.152 V against
       0.192 V with qco 0, and the schematic and extracted held 0 differ by 25 to 30 mV.
     - Every figure is taken on the extracted netlist of the thick-oxide layout, and each
       transient bench is read once with the kit's qco.
     - ``tests/test_bench_steps.py`` (halving and shipped reads)
   * - B12
     - low
     - Energy per bit is about four times the landed point's (554 to 596 fJ from VS at typ).
     - The energy per bit and stage is stated from each source.
     - rows ``chain_energy_vs``, ``chain_energy_vggl`` and ``chain_energy_vggd``

Cases the seventh review tried that held: halving the step on the fast chain, hold and stress
runs; the held 0 settling on its DC point at fast within about 50 ns, base nodes included; typ
and slow with a fan-out of four, VS 0.95 V and bias offsets of 50 mV; ff at 125 C; VS edges of
1.0 to 3 ns at every corner. The review did not run a resistive bias line, mismatch in the chain
or in transient at typ and slow, the project's own load-line command, or any layout check.

Eighth review: XOR2 and NMAJ3
-----------------------------

A reviewer who had no part in the work was given the XOR2 and NMAJ3 issue and the architecture,
and tried to break the two gates, their margin and mismatch rows and their tests, with signoff
sim and ngspice runs of the extracted gates. Its worktree predated the arrays' sign-off entries,
the fault and the pending rows, so X3, X4, X6 and X7 were already in hand when it reported. The
lead knew that both gates fail logic before the review began. The reviewer's own transients set
qco 0 on every npn13G2 but were not rerun at a halved step, so its current figures (X5, X9, X10)
count as findings to be measured, not as characterised figures.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - X1
     - high
     - The margin took the load side's current at VS high as its peak where a load-side input
       never folds, so the XOR2 with A and B unequal read 0.93 while the gate reads X (Y 0.45,
       0.51 and 0.37 V).
     - Each pattern is also judged by whether its state stands at VS high (at 0.8 V for a 1,
       0.2 V for a 0). The XOR2's A = 0, B = 1 now sets the least separation at slow (0.210).
       The DC row still passes at typ, where a DC 1 near 0.82 V exists but is reached too slowly.
     - rows ``margin_xor2`` and ``margin_nmaj3``; ``xor2_y_high`` and signoff logic judge the
       XOR2's slow 1; ``tests/test_gate_margin.py`` (a state that does not stand)
   * - X2
     - high
     - A = B = 1 was judged only at the driver element's peak voltage, so its separation followed
       that voltage (from -0.094 to 0.175 over the fast samples), while the gate's 0 is set by
       the load-side inputs against the series pair.
     - The 0 must also stand at 0.2 V with VS high, where the series pair meets the load-side
       inputs.
     - rows ``margin_xor2``, ``mismatch_xor2`` and ``mismatch_xor2_sigma`` at every corner
   * - X3
     - high
     - ``margin_xor2`` and the XOR2 mismatch rows miss at fast with no pending row.
     - Every miss stands in ``signoff/pending`` with its figures.
     - ``signoff run`` in CI ends in SIGNOFF OPEN
   * - X4
     - high
     - The load-line agreement test failed on cases it did not list (9 at typ).
     - All 27 disagreements at typ, slow and fast are listed misses.
     - ``tests/test_gate_agreement.py``
   * - X5
     - high
     - With A = B = 1 the XOR2 draws 2.11 mA steadily from VS at fast (2.75 mA peak) through
       single-via stacks, at least 1.05 mA a via against 0.4 mA.
     - Not drawn yet. The VS stacks must carry the steady XOR2 current and the loads' peaks.
     - planned: ``planned:spec:vs_current``
   * - X6
     - medium
     - The XOR2 fault can't be caught by logic, which already fails, and halving the series pair
       moves the 0 level (0.218 V at fast) instead of a decision.
     - The fault is listed for logic and caught by ``xor2_y_low``.
     - faults ``xor2_driver_input_halved`` (listed miss) and ``xor2_driver_input_halved_swing``
   * - X7
     - medium
     - The gates' arrays were built but not signed off.
     - Both arrays are in the library with joined supplies and stand-in benches.
     - drc and lvs of ``acs_mobile_xor2_1_array`` and ``acs_mobile_nmaj3_1_array``; rows
       ``xor2_array_*`` and ``nmaj3_array_*``
   * - X8
     - medium
     - The sigma-over-mean rows passed with a negative mean, since signoff divides by the
       mean's size.
     - The rows state the mean (at least 0.2) and the sigma (at most 0.05) apart.
     - rows ``mismatch_xor2``, ``mismatch_xor2_sigma``, ``mismatch_nmaj3`` and
       ``mismatch_nmaj3_sigma``
   * - X9
     - medium
     - With both bias lines at the 3.3 V bias supply the XOR2's collector current is 5.1 to
       6.3 mA per emitter at fast.
     - A power-up order or clamp is to be stated with the bias cell.
     - planned: ``planned:spec:bias_fault_level``
   * - X10
     - low
     - The XOR2's load reaches 1351 and 1806 uA per emitter at fast with 0.3 and 0.1 ns edges,
       and 1418 uA with the supplies 50 mV high, at A = B = 1.
     - The edge and supply rows take the XOR2's A = B = 1 as well as the inverter.
     - planned: ``planned:spec:vs_edge_range`` and ``planned:spec:stress_high_supplies``
   * - X11
     - low
     - The driver-side sweeps took the load's bias current off where it must be added back
       (0.02 % at typ), in ``mobile_inv`` too.
     - The sign is corrected in ``mobile_inv``, ``xor2_margin`` and ``nmaj3_margin``. The
       operating-point study's deck keeps the earlier sign, since its tables were made with it.
     - the same benches at every corner
   * - X12
     - low
     - The load side left out the load's bias current into Y (4.7 uA at typ).
     - Both load sides count what VS and VGGL give Y.
     - rows ``margin_xor2`` and ``margin_nmaj3``
   * - X13
     - low
     - The margin had no check against a hand calculation.
     - Committed sweeps of the extracted XOR2 at typ are worked by hand.
     - ``tests/test_gate_margin.py::test_a_real_sweep_against_a_hand_calculation``
   * - X14
     - low
     - The gates' Verilog models carry the inverter's retention time, measured on neither gate.
     - Retention of both gates is to be measured.
     - planned: ``planned:spec:gate_retention``

Cases the eighth review tried that held: drc and lvs of both gates and both arrays; the gate-oxide
and VCE rows at every corner (node m of the series pair included); the collector current at the
stated edges; the XOR2's 0 level; the margin script's handling of its files and its picks; that
mismatch samples differ; and the Verilog models' sampling, holding and X on a rising input.

Findings of the project's own benches
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - high
     - At fast, 8 of 10 mismatch samples lost a 1 after a held 0 in the chain at 20 ns.
     - MN1 0.6 um long in both elements, driver MN2 0.6 um wide, input 7.5 um.
     - rows ``chain_mismatch`` and ``recovery_y_high_mismatch``
   * - C2
     - high
     - At fast a 50 mV bias error breaks the operating point's limits; the fixed bias fails
       cold on tt and ss and hot on ff and tt.
     - none; cells specified at typ, slow and fast only
     - no sign-off row yet

First-look studies of the second review's cases
-----------------------------------------------

Two schematic studies were run for the second review's first two cases, with the decks in
``benches/study`` (``benches/study/run_study.sh`` runs them and prints every figure). They use the
architecture's first-look sizes and bias, not a characterised operating point, and nothing in the
sign-off depends on them.

Case 1, element peak current under mismatch (``ndr_mismatch.sp``, typ, 27 C, 50 samples with
seeds 1001 to 1050, each set by ``setseed`` before ``mc_source``):

.. list-table::
   :header-rows: 1

   * - Figure
     - VG 1.0 V
     - VG 1.1 V
   * - Ip without mismatch
     - 11.24 uA
     - 56.53 uA
   * - Sigma / mean, all devices
     - 14.6 %
     - 12.6 %
   * - Sigma / mean, MN1 alone, MN2 alone, Q1 alone
     - 10.4 %, 1.1 %, 4.9 %
     - 8.9 %, 0.5 %, 4.6 %
   * - Ip with MN1 shifted by +10 mV and -10 mV
     - -15.5 %, +18.1 %
     - -13.4 %, +15.2 %

The kit's threshold mismatch for MN1 (W 0.3 um, L 1.0 um) is 7.1 mV for one sigma, so a 10 mV
offset is 1.4 sigma and moves Ip by 15 to 18 %. The case holds.

``run_study.sh`` also runs ``ndr_mismatch.sp`` with 1000 samples at VG 1.0 V and seeds 2001 to
3000, and prints those figures with an ``mc1000`` tag. It runs one ngspice at a time with one
thread. The 1000-sample run takes about 5 minutes and the whole script about 6 minutes.

.. list-table::
   :header-rows: 1

   * - Figure at VG 1.0 V
     - 50 samples, seeds 1001 to 1050
     - 1000 samples, seeds 2001 to 3000
   * - Mean Ip, all devices
     - 11.25 uA
     - 11.28 uA
   * - Sigma / mean, all devices
     - 14.6 %
     - 12.7 %
   * - Sigma / mean, MN1 alone, MN2 alone, Q1 alone
     - 10.4 %, 1.1 %, 4.9 %
     - 11.8 %, 0.8 %, 5.0 %
   * - Standard error of a sigma, relative to its value
     - 10.1 %
     - 2.2 %

The sigma of n samples has a relative standard error of about 1/sqrt(2(n - 1)), so the 50-sample
figure is 14.6 % with a standard error of 1.5 %, and the 1000-sample figure is 12.7 % with a
standard error of 0.3 %. The two runs draw disjoint seeds. Their figures lie 1.8 percentage
points apart, which is about 1.2 standard errors of the difference, so sampling error alone can
account for it.

Case 2, wire load on the first-look inverter (``inv_wire_load.sp``, typ, VS 0 to 0.9 V in 0.3 ns,
VGGL 1.2 V, VGGD 1.0 V, input 0, Y read at the end of the VS high phase): Y was 0.895 V at 2 fF,
0.894 V at 20 fF, 0.887 V at 40 fF and 0.663 V at 320 fF, and latched 0 (0.371 V) at 400 fF.
With input 1 Y was 0.024 V at 2 fF and 20 fF. The case does not hold at this point, where the
load element's Ip is about 200 uA. The design point has an Ip of tens of microamperes, so the
rule for acs_adder4 stays and the study is to be run again at the operating point.

These runs found a hazard in the kit's bipolar model. With the model as shipped (qco = 1e-18),
npn13G2 transients in ngspice 45 change with the time step: the 2 fF case ends at 0.79 V with a
1 ps step limit and at 0.22 V with 0.1 ps, and no tolerance or integration setting removed the
difference. With qco set to 0 in the deck, results agree within 0.1 % between 1 ps and 0.1 ps,
and those are the figures given above. A gate bench therefore has to show a result that does not
move with the step before it states a figure; ``signoff/pending`` holds that as a planned row. The
same runs gave Y = 0.59 V for an input at 0.9 V (a MOBILE level) instead of 1.2 V, so the
first-look point reads an input at its MOBILE level as 0; this is left for the inverter's own
sizing.
