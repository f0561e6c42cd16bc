Operating point
===============

Every MOBILE gate of the kit is sized against one operating point: the VS high level, the two
bias levels VGGL and VGGD, and the element devices they act on. This page states the point once,
with the limits it must keep, the signal levels that follow from it, and the figures that the
benches measure on the netlist that ``signoff extract`` writes.

The element acs_ndr_1 draws MN1 as the kit's thick-oxide sg13_hv_nmos of W 0.3 um, L 2.0 um,
and MN2 as a thin-oxide sg13_lv_nmos of W 0.3 um, L 0.13 um, with one npn13G2 emitter. The
inverter's load has two emitters, and its input is 6 um wide (see :doc:`mobile_inv`). MN1 is
thick because the hold condition puts the bias lines above the 1.32 V limit of a thin gate.

.. list-table:: The operating point
   :header-rows: 1
   :widths: 24 26 50

   * - Quantity
     - Value
     - Reason
   * - VS high level
     - 1.0 V, from the VSH supply
     - inside 2 Vp < VS < 2 Vv at every corner, and the highest level that the fast corner's
       window allows (2 Vv is 1.088 V there)
   * - VGGL, VGGD
     - 1.6 V each, at every corner
     - a driver peak at least four times the load's current into Y at the 0 level, and a load
       strong enough that A = 0 decides 1 at fast with a fan-out of three
   * - Bias supply
     - 3.3 V, the kit's thick-oxide supply, 10 % low at worst
     - acs_vgg_bias makes both lines from it; its headroom over VGGD is 1.37 V
   * - 0 level
     - at most 0.2 V
     - 0.39 V or more below the input level at which a fan-out turns over
   * - 1 level
     - at least 0.8 V
     - 0.05 V or more above the highest turnover, 0.716 V at fast, rounded up to 50 mV
   * - npn13G2 collector-emitter voltage
     - at most 1.4 V
     - the BVCEO minimum of the SG13G2 Process Specification, section 3.1

The VS high level and the bias levels are levels of their own and do not follow VDD. Until
acs_vgg_bias exists, every bench takes VGGL and VGGD as fixed sources of 1.6 V.

Limits
------

The operating point must keep these limits in every state and at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Limit
     - Value
     - How the operating point keeps it
   * - npn13G2 collector-emitter voltage
     - 1.4 V
     - An element spans at most the VS high level of 1.0 V at DC. Transients are judged by the
       ``npn_stress`` bench over the inverter's transients (row ``npn_vce``).
   * - npn13G2 current per emitter
     - 1.5 mA
     - The DC peak is tens of microamperes, but on a VS edge the collector current is set by the
       base charge that MN1 stores while VS is low. Row ``npn_current_per_emitter`` judges the
       inverter's transients, with the load's current divided by its two emitters.
   * - Thin-oxide gate voltage
     - 1.32 V
     - MN2 of both elements and the input. Their gates see the VS high level, Y or A, and row
       ``thin_gate_voltage`` judges each gate against every terminal over the transients.
   * - Thick-oxide gate voltage
     - 3.3 V
     - MN1 of both elements, gate and drain on a bias line. 3.3 V is the nominal supply of the
       kit's 3.3 V devices. The process specification's own maximum was not read, because the
       PDF does not yield its text on this machine. Rows ``mos_gate_vggd`` and
       ``thick_gate_voltage``.
   * - Bias supply headroom
     - at least 0.15 V
     - 0.9 times 3.3 V less VGGD is 1.37 V (row ``bias_headroom``)
   * - Bias error
     - 50 mV
     - With both lines 50 mV high, Ip per emitter is 79.0, 89.4 and 75.5 uA at typ, slow and
       fast (row ``ndr_peak_per_emitter``). A held 0 survives a VGGD droop of 160, 360 and 70 mV
       at typ, slow and fast (row ``inv_hold_droop``, see below).

The load's base node rises above VS while the inverter holds a 1 (to about 1.5 to 1.8 V). This
is a reverse-biased drain junction of MN2L, not a gate-oxide stress, and its rating in the
process specification is not looked up yet (``planned:spec:inner_node_voltage``).

Measured I-V
------------

The ``ndr_iv`` bench (``benches/ndr_iv.sp``) sweeps the anode of the extracted acs_ndr_1 from 0 to
1.3 V in 2 mV steps with the cathode on VSS, VS at its high level and both bias tracks at 1.6 V,
with ngspice's gmin stated as 1e-12 S.
Ip is the greatest anode current, and Vp is its voltage. A peak counts only if the current falls
after it. Vv is the voltage of the least current past the peak, and counts only if the current
rises again after it. The valley current is a few picoamperes, so Vv moves with gmin, and the
stated gmin gives the lower, stricter Vv. The bias-line current of a switched element is the
current into VGGD with the anode at the VS high level, where MN2 holds the base near the cathode
and MN1 conducts with its full gate voltage. The bench then sweeps once more with both bias lines
50 mV high, for the peak per emitter under a bias error.

The figures below are those of ``signoff sim signoff/acslice.toml ndr_iv --corner NAME`` on this
release's layout. ``signoff run signoff/acslice.toml`` judges the same figures in its spec table.

.. list-table:: acs_ndr_1 at the operating point
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Row and limit
   * - Vp
     - 0.190 V
     - 0.224 V
     - 0.156 V
     -
   * - Vv
     - 0.620 V
     - 0.844 V
     - 0.544 V
     -
   * - VS high level less 2 Vp
     - 0.620 V
     - 0.552 V
     - 0.688 V
     - ``ndr_vs_above_2vp``, at least 0.1 V
   * - 2 Vv less the VS high level
     - 0.240 V
     - 0.688 V
     - 0.088 V
     - ``ndr_vs_below_2vv``, at least 0.1 V (missed at fast)
   * - Ip
     - 44.93 uA
     - 67.10 uA
     - 29.71 uA
     - ``ndr_peak_current``, 10 to 100 uA
   * - Bias-line current, switched
     - 8.30 uA
     - 5.64 uA
     - 12.34 uA
     - ``ndr_bias_current_high``, at most 40 uA
   * - Ip per emitter, bias lines 50 mV high
     - 79.0 uA
     - 89.4 uA
     - 75.5 uA
     - ``ndr_peak_per_emitter``, at most 1500 uA

The window's upper margin at fast, 0.088 V, misses the row's 0.1 V, and the row stands open in
``signoff/pending``. A higher VS would raise the inverter's stable 1 (see below), so this window
is what caps the point.

At A = K the anode current is negative: 5.48 uA at typ, 4.55 uA at slow and 5.69 uA at fast
leave the anode (first rows of ``build/iv/ndr_CORNER.csv`` from ``acslice iv``). With the anode
at the cathode, the bias holds Q1 in saturation and its base-collector junction conducts, as section II
of "Logic Circuit Design Based on Series-Connected CMOS-NDR Circuit" notes for its element.

The ``ndr_array_iv`` bench sweeps all fifteen elements of acs_ndr_1_array in the same way and
judges the least and greatest Ip and the smallest window margins over them. Its figures equal the
single element's at each corner, since the extraction gives the array's elements only capacitance
to each other and DC does not see it.

To measure the curve yourself, build the cells with ``make`` and run, from the project's root::

    build/cmake/acslice iv ndr --corner slow

``acslice iv`` extracts acs_ndr_1 with ``signoff extract``, runs the ``ndr_iv`` deck with the
corner's models in ``build/iv/ndr_slow``, and measures Vp, Vv, Ip and the bias-line current from
the curve with its own code. It writes the curve to ``build/iv/ndr_slow.csv`` and a plot to
``build/iv/ndr_slow.svg``. Unlike ``acslice ndr``, it removes an earlier run's two files as it
starts, so that a failed run leaves no curve of another run behind. Its Ip at typ is checked against a second simulation, of the schematic
netlist with ngspice's own measurements, in ``tests/test_iv.py``.

Signal levels
-------------

Every MOBILE input is driven by another gate, so the 0 and 1 levels follow from the input level
at which a fan-out gate's decision turns over. The ``inv_turnover`` bench holds the input of the
extracted acs_mobile_inv_1 at a level, raises VS with a 0.5 ns edge and reads Y 2 ns after VS is
high, with a fan-out of three. It steps the input from 0 to 1.0 V in 0.1 V steps, counts the
changes of decision, and halves the bracket of the change seven times. Each level must clear the
turnover by at least 50 mV at every corner (rows ``inv_noise_margin_low`` and
``inv_noise_margin_high``).

.. list-table:: Turnover and noise margins (inv_turnover)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - Input turnover
     - TURN_TYP V
     - TURN_SLOW V
     - TURN_FAST V
   * - Margin to the 0 level of 0.2 V
     - NML_TYP V
     - NML_SLOW V
     - NML_FAST V
   * - Margin to the 1 level of 0.8 V
     - NMH_TYP V
     - NMH_SLOW V
     - NMH_FAST V

The highest turnover, at fast, sets the 1 level at 0.8 V. Under the kit's mismatch models the
turnover spreads (30 samples a corner, rows ``inv_noise_margin_low_mismatch`` and
``inv_noise_margin_high_mismatch``), and :doc:`mobile_inv` states the decision margin in sigma.

Hold margin
-----------

With VS high and the input at 0, the inverter has two stable points at every corner, found by
the ``inv_bistable`` bench from the net current into Y with a fan-out of three. The hold ratio is
the driver side's peak current up to the 0 level over the load's current into Y at that level.
The bench then lowers VGGD in 10 mV steps, with the fan-out on the same line, until the held 0 is
lost: no stable point at or below 0.2 V, or a hold ratio under 1.

.. list-table:: Bistability at VS high (inv_bistable)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Row and limit
   * - Stable 0
     - ST0_TYP V
     - ST0_SLOW V
     - ST0_FAST V
     - ``inv_stable_0``, at most 0.2 V
   * - Stable 1
     - ST1_TYP V
     - ST1_SLOW V
     - ST1_FAST V
     - ``inv_stable_1``, at least 0.8 V (missed)
   * - Hold ratio
     - HR_TYP
     - HR_SLOW
     - HR_FAST
     - ``inv_hold_ratio``, at least 3
   * - VGGD droop that loses a held 0
     - DR_TYP mV
     - DR_SLOW mV
     - DR_FAST mV
     - ``inv_hold_droop``, at least 50 mV

The fast corner's droop bounds acs_vgg_bias: a gate holding 1 draws BIAS_FAST uA from VGGD at
fast (the switched bias-line current above), so a row of n gates with one holding 0 droops that
gate's line by (n - 1) times that current times the source's output resistance. For the held 0
to survive 50 mV, the source must stay below about RMAX ohm for a row of 16 gates. The transient
droop of a row is not judged yet (``planned:spec:bias_droop``).

The stable 1 lies below the 1 level at every corner. At VS high the load can hold Y only where
its MN1 still conducts with the base at Y plus a base-emitter voltage, and the currents there are
picoamperes, so the level settles about 0.26 V below VS. In every transient a latched 1 stays
near VS (0.94 V or more 2 ns after VS is high), because charge on the load's base holds it up,
and it decays toward the DC point over microseconds (``inv_hold`` and ``retention`` benches,
:doc:`mobile_inv`). A 1 is therefore valid for a stated retention time, not indefinitely.

The first operating point
-------------------------

The sections below record how the first, thin-oxide point was chosen (MN1 sg13_lv_nmos 0.3/1.4 um,
both bias lines at 0.85 VDD). That point failed the hold condition, and the figures stand as
that study measured them.

Sizing study of the first point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/study/run_sizing.sh`` sweeps four element sizes side by side on the schematic netlist at
each corner (and at one point off them, see below), at 0.85 VDD and at a fixed 1.02 V. It takes about a second. It loads only the MOS
and HBT model sections, and DC does not see the extracted capacitance, so its figures for the
chosen size agree with the bench's within one sweep step (Vv at slow is 0.914 V against the
bench's 0.916 V) and within 0.1 % for the currents.

.. list-table:: Sizing study at 0.85 VDD (run_sizing.sh)
   :header-rows: 1

   * - MN1 L, MN2 W
     - Ip typ, slow, fast
     - Vv typ, slow, fast
     - Bias-line current at 1.0 V, typ, slow, fast
   * - 1.0 um, 1.0 um (first look)
     - 14.87, 13.96, 63.61 uA
     - 0.584, 0.710, 0.548 V
     - 25.71, 12.33, 46.10 uA
   * - 1.4 um, 1.0 um
     - 15.07, 13.52, 65.13 uA
     - 0.564, 0.680, 0.530 V
     - 19.69, 9.35, 35.66 uA
   * - 1.4 um, 0.5 um
     - 15.32, 13.99, 65.53 uA
     - 0.634, 0.802, 0.592 V
     - 18.54, 8.95, 33.04 uA
   * - 1.4 um, 0.3 um (chosen)
     - 15.45, 14.23, 65.71 uA
     - 0.690, 0.914, 0.638 V
     - 17.22, 8.48, 30.14 uA

Three things follow from the study.

- Ip hardly depends on MN1's size. A stronger MN1 raises the base-emitter voltage, which takes
  back most of its extra gate drive, so the bias level sets Ip. The bias-line current of a
  switched element, however, scales with MN1's W/L. The longest MN1 that the template held
  then (1.435 um) was therefore nearly the best choice, and 1.4 um cuts that current by almost a
  quarter against the first-look 1.0 um at no cost in area.
- A narrower MN2 steals the base current later, which moves Vv up and widens the VS window. It
  also cuts the bias-line current and narrows the cell. At 0.3 um, the least width, the
  thin-oxide element was 8.16 um wide, one width unit less than at 0.5 um and two less than at
  1.0 um.
- At a fixed bias, Ip spreads from 7.17 uA at fast (-40 C) to 41.62 uA at slow (125 C), because
  the base-emitter voltage falls with temperature. A fixed level low enough to leave 0.15 V below
  the slow-corner VDD (0.93 V) gives the fast corner less than the 7.17 uA it has at 1.02 V,
  which is under the 10 uA floor. The corners of the specification
  pair the lowest VDD with the highest temperature, so a bias that follows VDD serves both ends,
  and 0.85 VDD keeps every corner between 14 and 66 uA.

A bias that follows VDD tracks temperature only because the corners pair them. A part with low
VDD at -40 C, or high VDD at 125 C, is not a corner of the specification, and the regulated bias
of acs_vgg_bias must serve it. That loop holds a replica element's peak at a fixed multiple of a
replica input branch, and its bench is planned (``planned:spec:bias_levels`` in
``signoff/pending``).

Two elements in a stack
~~~~~~~~~~~~~~~~~~~~~~~

The window 2 Vp < VS < 2 Vv of one element is a necessary condition for a MOBILE gate, not a
sufficient one, because the load's bias is referred to VSS while its cathode is the output. The
stack study, ``benches/study/ndr_stack.sp``, which ``run_sizing.sh`` also runs, places two
schematic elements in series with 2 fF on the output, ramps VS from 0 in 0.3 ns, and reads the
output at 1.9 ns. In one stack the load has two emitters, so the output must latch high, and in
the other the driver has two. Both elements share the bias at 0.85 VDD. The kit's qco of 1e-18
is set to 0 in the study, as in the first-look studies, because npn13G2 transients change with
the time step otherwise. The study's figures come from this one schematic run, with no second
simulation to hold them against, and the ``npn_stress`` and gate benches must restate them on
the extracted netlists.

.. list-table:: Stack study (run_sizing.sh): output at 1.9 ns
   :header-rows: 1

   * - VS high level
     - high stack typ, slow, fast
     - low stack typ, slow, fast
   * - 0.7 V
     - 0.559, 0.505, 0.694 V
     - 0.042, 0.091, 0.016 V
   * - 0.8 V
     - 0.790, 0.772, 0.794 V
     - 0.055, 0.051, 0.019 V
   * - 1.0 V
     - 0.995, 0.995, 0.994 V
     - 0.059, 0.049, 0.022 V
   * - 1.2 V
     - 1.195, 1.195, 1.194 V
     - 0.061, 0.049, 0.023 V

Both stacks reach their state from 0.8 V at every corner, and fall short at 0.7 V at typ and
slow. The VS high level of 1.0 V therefore leaves at least 0.2 V below it, and the element's
window leaves 0.276 V above it at fast. Which stack latches which way depends on the balance of
load and driver, which is a matter for each gate and is judged by its own bench.

What the element rows do not cover
----------------------------------

These limits of the operating point are known and stand open in ``signoff/pending``:

- Peak current on a VS edge. With the base node charged while VS is low, the collector current
  on a 0.3 ns edge is far above the DC peak. In the stack study the peak collector current per
  emitter at VS 1.0 V is 0.942 mA at typ, 0.526 mA at slow and 1.822 mA at fast, over the
  1.5 mA limit at fast from a VS high level of 0.8 V (1.624 mA). The DC row
  ``ndr_peak_per_emitter`` does not see this. The ``npn_stress`` bench, on the gates'
  transients, is the judge. The inverter meets it with VGGD at 0.70 VDD and VS edges of at
  least 0.5 ns (912 uA at fast), as :doc:`mobile_inv` describes.
- The bias rule off the corners. 0.85 VDD holds Ip between 10 and 100 uA only at the three
  corners of the specification. ``run_sizing.sh`` also runs one point off them, typical devices
  at 1.08 V and 25 C, where the rule gives 0.918 V and Ip is 2.62 uA. No gate is to be sized against the rule until acs_vgg_bias and its loop exist.
- Inner nodes. The fourth review found the load's inner base node above 1.32 V during a
  transient with the bias at VDD, and the fifth found it at 1.4 to 1.7 V in the inverter. No row
  judges the voltage on inner nodes yet (``planned:spec:inner_node_voltage``).
- The ratio r of element peak current to input-branch current, which the inverter and the
  threshold cells state at each corner.

The thick-oxide inverter on its extracted netlist
-------------------------------------------------

acs_mobile_inv_1 is now drawn with a thick-oxide MN1 in both elements, and its bias lines come from
a bias supply above VDD. This section measures that gate, as ``signoff extract`` writes it, at the
point the cell and its benches use, and moves one lever at a time around it. The figures are
those of one run of the study, ``benches/study/run_op_point.py``.

.. list-table:: The chosen point of the study
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - VS high level
     - 1.0 V
   * - VGGL, VGGD
     - 1.6 V and 1.6 V at every corner
   * - MN1 of load and driver
     - sg13_hv_nmos, W 0.3 um, L 2.0 um, diode from the bias line
   * - MN2 of load and driver
     - sg13_lv_nmos, W 0.3 um, L 0.13 um
   * - npn13G2
     - load Nx 2, driver Nx 1
   * - Input MA
     - sg13_lv_nmos, 6.0 um in three fingers, L 0.13 um

The schematic search that led to this point proposed VGGL 1.7 V and a 3.0 um input. The cell moved
to VGGL 1.6 V and a 6.0 um input, and the study carries the search's point along as the search
point.

Running the study
~~~~~~~~~~~~~~~~~

After ``make -j2``, run from the project's root::

    benches/study/run_op_point.py

The runner extracts acs_mobile_inv_1, checks that every device of the netlist has its expected role,
and prints whether it uses the netlist as drawn or a copy with the chosen point's devices. It uses
the netlist as drawn on this release. Each other point is a copy of the extracted netlist in which
only the model, W, L or Nx of named devices change, so the wiring parasitics stay. The junction
areas and perimeters of a resized device stay as extracted. Runs go to ``/tmp/study-runs/op_point``,
three ngspice runs at a time with one thread each, and the whole study takes about six minutes. It
prints one table for each lever, the droop, turnover and time-step tables, and ends with a non-zero
exit when a run fails, a file or figure is missing, a line is unreadable, ngspice reports an error,
or the qco check of ``benches/npn_qco.py`` fails on a transient. Its own tests are in
``tests/test_op_study.py``.

How each figure is taken
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - How the study takes it
   * - Stable points, stable 0 and 1
     - DC, VS at its high level, A at 0, one fan-out inverter with its own VS high, Y swept from
       -0.1 to 1.1 V in 2 mV steps. A stable point is a zero where the net current into Y falls
       as Y rises. The stable 0 is the least one below half the VS high level, and the stable 1
       the greatest one above it.
   * - Hold ratio
     - the driver side's greatest current from Y = 0 to 0.2 V over the load's current into Y at
       0.2 V, taken as the ``inv_bistable`` bench takes it
   * - Decision
     - transient with qco 0 on every npn13G2 and a 10 ps maximum step. VS rises at 0.5 ns over
       0.5 ns and stays high to 11 ns, A is held at 0 or at the VS high level, and the fan-out
       inverter, with 2 fF on its output, gets its VS 2.5 ns later. Y is read 3 ns after VS is
       high and at 11 ns, and a Y at or above half the VS high level reads 1. The decision is
       right where both reads are right, late where only the read at 3 ns is wrong, and wrong
       where the read at the end is wrong.
   * - Collector current per emitter
     - the greatest collector current of the load's and the driver's npn13G2 over both
       transients, divided by its Nx
   * - VCE and gate voltages
     - the greatest VS less Y and Y over both transients, and the greatest difference between
       each MOS gate and its drain, source and bulk
   * - VS window
     - Vp(load) + Vp(driver) to Vv(load) + Vv(driver) of the gate's own element curves at the
       point's bias, swept as the ``mobile_inv`` bench sweeps them

The limits are those of the budgets on this page: 1.5 mA per emitter, a VCE of 1.4 V, 1.32 V on a
thin gate and 3.3 V on sg13_hv_nmos. The last is the greatest VGS that the SG13G2 Process
Specification, section 2.4, gives for the HV-NMOS at 27 C with a gate length of 0.6 um or more.
The study flags a current, VCE or gate voltage past its limit at every corner, not only at fast.

Levers
~~~~~~

Each table moves one lever with every other one at the chosen point. At the chosen point the gate
has two stable points at every corner and decides both inputs right.

VGGL sets which element folds first for A = 0. Below 1.5 V the load folds first and A = 0 latches
0 at every corner. At 1.5 V, the level the cell carried before this one, A = 0 latches 0 at fast.
From 1.6 V up both inputs decide right, and the hold ratio at fast falls from 4.35 to 2.43 at
1.9 V.

.. list-table:: VGGL (benches/study/run_op_point.py)
   :header-rows: 1

   * - Point
     - Corner
     - Stable points
     - Stable 0, 1 (V)
     - Hold ratio
     - Y for A = 0 at 3 ns, end (V)
     - Y for A = 1 at 3 ns, end (V)
     - Decision
     - Collector per emitter, load, driver (mA)
     - VS window (V)
   * - VGGL 1.4 V
     - typ
     - 2
     - 0.012, 0.729
     - 17.46
     - 0.013, 0.012
     - 0.001, 0.001
     - wrong
     - 0.436, 0.622
     - 0.350 to 1.156
   * -
     - slow
     - 2
     - 0.010, 0.698
     - 35.60
     - 0.145, 0.010
     - 0.001, 0.001
     - wrong
     - 0.389, 0.478
     - 0.428 to 1.458
   * -
     - fast
     - 2
     - 0.017, 0.737
     - 7.70
     - 0.018, 0.017
     - 0.002, 0.002
     - wrong
     - 0.404, 0.595
     - 0.278 to 1.010
   * - VGGL 1.5 V
     - typ
     - 2
     - 0.014, 0.738
     - 12.80
     - 0.898, 0.964
     - 0.002, 0.002
     - right
     - 0.630, 0.782
     - 0.370 to 1.178
   * -
     - slow
     - 2
     - 0.011, 0.708
     - 26.78
     - 0.963, 0.995
     - 0.002, 0.002
     - right
     - 0.450, 0.506
     - 0.440 to 1.480
   * -
     - fast
     - 2
     - 0.019, 0.748
     - 5.65
     - 0.064, 0.031
     - 0.002, 0.002
     - wrong
     - 0.783, 1.130
     - 0.298 to 1.044
   * - VGGL 1.6 V
     - typ
     - 2
     - 0.015, 0.744
     - 9.84
     - 0.982, 0.995
     - 0.002, 0.002
     - right
     - 0.773, 0.815
     - 0.386 to 1.194
   * -
     - slow
     - 2
     - 0.012, 0.737
     - 20.96
     - 0.987, 0.996
     - 0.002, 0.002
     - right
     - 0.496, 0.515
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.023, 0.754
     - 4.35
     - 0.973, 0.994
     - 0.002, 0.002
     - right
     - 1.135, 1.230
     - 0.318 to 1.070
   * - VGGL 1.7 V
     - typ
     - 2
     - 0.017, 0.750
     - 7.85
     - 0.984, 0.995
     - 0.002, 0.002
     - right
     - 0.873, 0.824
     - 0.404 to 1.206
   * -
     - slow
     - 2
     - 0.013, 0.869
     - 16.92
     - 0.988, 0.996
     - 0.002, 0.002
     - right
     - 0.531, 0.519
     - 0.464 to 1.520
   * -
     - fast
     - 2
     - 0.027, 0.758
     - 3.48
     - 0.979, 0.994
     - 0.002, 0.002
     - right
     - 1.356, 1.244
     - 0.340 to 1.088
   * - VGGL 1.8 V
     - typ
     - 2
     - 0.019, 0.757
     - 6.45
     - 0.988, 0.995
     - 0.002, 0.002
     - right
     - 0.939, 0.830
     - 0.420 to 1.216
   * -
     - slow
     - 2
     - 0.014, 0.927
     - 14.01
     - 0.988, 0.996
     - 0.002, 0.002
     - right
     - 0.560, 0.522
     - 0.476 to 1.536
   * -
     - fast
     - 2
     - 0.031, 0.763
     - 2.87
     - 0.993, 0.994
     - 0.002, 0.002
     - right
     - 1.408, 1.261
     - 0.366 to 1.100
   * - VGGL 1.9 V
     - typ
     - 2
     - 0.022, 0.824
     - 5.43
     - 0.991, 0.995
     - 0.002, 0.002
     - right
     - 0.984, 0.837
     - 0.438 to 1.222
   * -
     - slow
     - 2
     - 0.016, 0.967
     - 11.85
     - 0.989, 0.996
     - 0.002, 0.002
     - right
     - 0.585, 0.524
     - 0.488 to 1.550
   * -
     - fast
     - 2
     - 0.036, 0.766
     - 2.43
     - 0.993, 0.994
     - 0.003, 0.003
     - right
     - 1.427, 1.316
     - 0.396 to 1.110

VGGD sets the driver's peak and so the hold ratio, which rises steeply with it. At 1.4 and 1.5 V the
gate has no stable 0 at fast, and at 1.4 V none at typ either. At 1.7 V the hold ratio at fast is
24.5, but the driver's collector current reaches 1.640 mA per emitter there, past the budget, and at
1.8 V A = 0 latches 0 at fast.

.. list-table:: VGGD (benches/study/run_op_point.py)
   :header-rows: 1

   * - Point
     - Corner
     - Stable points
     - Stable 0, 1 (V)
     - Hold ratio
     - Y for A = 0 at 3 ns, end (V)
     - Y for A = 1 at 3 ns, end (V)
     - Decision
     - Collector per emitter, load, driver (mA)
     - VS window (V)
   * - VGGD 1.4 V
     - typ
     - 1
     - none, 0.744
     - 0.53
     - 0.983, 0.995
     - 0.001, 0.001
     - right
     - 0.705, 0.384
     - 0.352 to 1.118
   * -
     - slow
     - 2
     - 0.031, 0.737
     - 4.76
     - 0.988, 0.996
     - 0.001, 0.001
     - right
     - 0.474, 0.361
     - 0.428 to 1.440
   * -
     - fast
     - 1
     - none, 0.754
     - 0.06
     - 0.974, 0.994
     - 0.002, 0.002
     - right
     - 0.933, 0.320
     - 0.278 to 0.978
   * - VGGD 1.5 V
     - typ
     - 2
     - 0.046, 0.744
     - 2.54
     - 0.984, 0.995
     - 0.001, 0.001
     - right
     - 0.746, 0.622
     - 0.368 to 1.158
   * -
     - slow
     - 2
     - 0.017, 0.737
     - 10.76
     - 0.988, 0.996
     - 0.002, 0.001
     - right
     - 0.485, 0.441
     - 0.440 to 1.472
   * -
     - fast
     - 1
     - none, 0.754
     - 0.54
     - 0.977, 0.994
     - 0.002, 0.002
     - right
     - 1.062, 0.770
     - 0.296 to 1.028
   * - VGGD 1.6 V
     - typ
     - 2
     - 0.015, 0.744
     - 9.84
     - 0.982, 0.995
     - 0.002, 0.002
     - right
     - 0.773, 0.815
     - 0.386 to 1.194
   * -
     - slow
     - 2
     - 0.012, 0.737
     - 20.96
     - 0.987, 0.996
     - 0.002, 0.002
     - right
     - 0.496, 0.515
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.023, 0.754
     - 4.35
     - 0.973, 0.994
     - 0.002, 0.002
     - right
     - 1.135, 1.230
     - 0.318 to 1.070
   * - VGGD 1.7 V
     - typ
     - 2
     - 0.010, 0.744
     - 28.14
     - 0.966, 0.994
     - 0.002, 0.002
     - right
     - 0.796, 0.977
     - 0.404 to 1.224
   * -
     - slow
     - 2
     - 0.010, 0.737
     - 36.08
     - 0.973, 0.996
     - 0.002, 0.002
     - right
     - 0.507, 0.588
     - 0.466 to 1.530
   * -
     - fast
     - 2
     - 0.010, 0.754
     - 24.52
     - 0.938, 0.981
     - 0.003, 0.003
     - right
     - 1.180, 1.640
     - 0.344 to 1.104
   * - VGGD 1.8 V
     - typ
     - 2
     - 0.009, 0.744
     - 60.63
     - 0.776, 0.869
     - 0.003, 0.003
     - right
     - 0.823, 1.140
     - 0.422 to 1.252
   * -
     - slow
     - 2
     - 0.009, 0.737
     - 56.23
     - 0.871, 0.967
     - 0.002, 0.002
     - right
     - 0.517, 0.658
     - 0.478 to 1.556
   * -
     - fast
     - 2
     - 0.009, 0.754
     - 76.89
     - 0.009, 0.009
     - 0.004, 0.004
     - wrong
     - 1.241, 2.025
     - 0.374 to 1.136

Every VS high level from 0.8 to 1.1 V decides right, and the stable 1 follows the level. The
window of the gate's own curves reaches 1.070 V at fast, so 1.1 V lies outside it and 1.0 V is
70 mV inside. ``build/cmake/acslice iv ndr --corner NAME``, which sweeps the extracted acs_ndr_1
with both bias lines at 1.6 V and one emitter, gives 2 Vp to 2 Vv of 0.380 to 1.240 V at typ,
0.448 to 1.688 V at slow and 0.312 to 1.088 V at fast.

.. list-table:: VS high level (benches/study/run_op_point.py)
   :header-rows: 1

   * - Point
     - Corner
     - Stable points
     - Stable 0, 1 (V)
     - Hold ratio
     - Y for A = 0 at 3 ns, end (V)
     - Y for A = 1 at 3 ns, end (V)
     - Decision
     - Collector per emitter, load, driver (mA)
     - VS window (V)
   * - VS 0.8 V
     - typ
     - 2
     - 0.015, 0.589
     - 18.26
     - 0.795, 0.795
     - 0.003, 0.003
     - right
     - 0.517, 0.674
     - 0.386 to 1.194
   * -
     - slow
     - 2
     - 0.012, 0.751
     - 34.62
     - 0.765, 0.796
     - 0.003, 0.003
     - right
     - 0.353, 0.429
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.021, 0.601
     - 7.66
     - 0.807, 0.794
     - 0.003, 0.003
     - right
     - 0.772, 1.072
     - 0.318 to 1.070
   * - VS 0.9 V
     - typ
     - 2
     - 0.015, 0.664
     - 10.91
     - 0.878, 0.895
     - 0.002, 0.002
     - right
     - 0.671, 0.769
     - 0.386 to 1.194
   * -
     - slow
     - 2
     - 0.012, 0.787
     - 22.81
     - 0.882, 0.896
     - 0.002, 0.002
     - right
     - 0.437, 0.483
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.022, 0.678
     - 4.83
     - 0.873, 0.894
     - 0.002, 0.002
     - right
     - 0.992, 1.190
     - 0.318 to 1.070
   * - VS 1.0 V
     - typ
     - 2
     - 0.015, 0.744
     - 9.84
     - 0.982, 0.995
     - 0.002, 0.002
     - right
     - 0.773, 0.815
     - 0.386 to 1.194
   * -
     - slow
     - 2
     - 0.012, 0.737
     - 20.96
     - 0.987, 0.996
     - 0.002, 0.002
     - right
     - 0.496, 0.515
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.023, 0.754
     - 4.35
     - 0.973, 0.994
     - 0.002, 0.002
     - right
     - 1.135, 1.230
     - 0.318 to 1.070
   * - VS 1.1 V
     - typ
     - 2
     - 0.016, 0.824
     - 9.47
     - 1.082, 1.095
     - 0.002, 0.002
     - right
     - 0.848, 0.850
     - 0.386 to 1.194
   * -
     - slow
     - 2
     - 0.012, 0.794
     - 20.28
     - 1.088, 1.096
     - 0.002, 0.001
     - right
     - 0.547, 0.542
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.023, 0.828
     - 4.17
     - 1.066, 1.092
     - 0.002, 0.002
     - right
     - 1.222, 1.267
     - 0.318 to 1.070

A longer MN1 in the load cuts its switched current and raises the hold ratio, to 6.26 at fast
with L 3.0 um, and a longer MN1 in the driver lowers the driver's peak and its collector current.
Neither length changes a decision.

.. list-table:: MN1 length, load and driver apart (um) (benches/study/run_op_point.py)
   :header-rows: 1

   * - Point
     - Corner
     - Stable points
     - Stable 0, 1 (V)
     - Hold ratio
     - Y for A = 0 at 3 ns, end (V)
     - Y for A = 1 at 3 ns, end (V)
     - Decision
     - Collector per emitter, load, driver (mA)
     - VS window (V)
   * - load L 1.5
     - typ
     - 2
     - 0.018, 0.745
     - 7.67
     - 0.984, 0.995
     - 0.002, 0.002
     - right
     - 0.798, 0.817
     - 0.388 to 1.222
   * -
     - slow
     - 2
     - 0.014, 0.740
     - 16.31
     - 0.988, 0.996
     - 0.002, 0.002
     - right
     - 0.521, 0.519
     - 0.458 to 1.554
   * -
     - fast
     - 2
     - 0.029, 0.754
     - 3.41
     - 0.976, 0.994
     - 0.002, 0.002
     - right
     - 1.157, 1.232
     - 0.320 to 1.094
   * - load L 2.0
     - typ
     - 2
     - 0.015, 0.744
     - 9.84
     - 0.982, 0.995
     - 0.002, 0.002
     - right
     - 0.773, 0.815
     - 0.386 to 1.194
   * -
     - slow
     - 2
     - 0.012, 0.737
     - 20.96
     - 0.987, 0.996
     - 0.002, 0.002
     - right
     - 0.496, 0.515
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.023, 0.754
     - 4.35
     - 0.973, 0.994
     - 0.002, 0.002
     - right
     - 1.135, 1.230
     - 0.318 to 1.070
   * - load L 3.0
     - typ
     - 2
     - 0.012, 0.744
     - 14.25
     - 0.971, 0.995
     - 0.002, 0.001
     - right
     - 0.728, 0.811
     - 0.382 to 1.158
   * -
     - slow
     - 2
     - 0.010, 0.732
     - 30.42
     - 0.965, 0.995
     - 0.002, 0.001
     - right
     - 0.451, 0.506
     - 0.446 to 1.436
   * -
     - fast
     - 2
     - 0.017, 0.753
     - 6.26
     - 0.964, 0.992
     - 0.002, 0.002
     - right
     - 1.093, 1.228
     - 0.316 to 1.040
   * - driver L 1.5
     - typ
     - 2
     - 0.014, 0.744
     - 11.08
     - 0.981, 0.995
     - 0.002, 0.002
     - right
     - 0.778, 0.852
     - 0.388 to 1.220
   * -
     - slow
     - 2
     - 0.011, 0.737
     - 24.94
     - 0.984, 0.996
     - 0.002, 0.002
     - right
     - 0.500, 0.546
     - 0.458 to 1.534
   * -
     - fast
     - 2
     - 0.021, 0.754
     - 4.70
     - 0.972, 0.994
     - 0.002, 0.002
     - right
     - 1.139, 1.261
     - 0.318 to 1.092
   * - driver L 3.0
     - typ
     - 2
     - 0.018, 0.744
     - 8.02
     - 0.984, 0.995
     - 0.002, 0.002
     - right
     - 0.764, 0.747
     - 0.382 to 1.160
   * -
     - slow
     - 2
     - 0.014, 0.737
     - 15.97
     - 0.988, 0.996
     - 0.002, 0.002
     - right
     - 0.489, 0.459
     - 0.448 to 1.462
   * -
     - fast
     - 2
     - 0.026, 0.754
     - 3.80
     - 0.974, 0.994
     - 0.002, 0.002
     - right
     - 1.128, 1.171
     - 0.316 to 1.042

A wider MN2 narrows the VS window, to an upper edge of 1.024 V at fast in the load, and changes
the hold ratio and the decisions little.

.. list-table:: MN2 width, load and driver apart (um) (benches/study/run_op_point.py)
   :header-rows: 1

   * - Point
     - Corner
     - Stable points
     - Stable 0, 1 (V)
     - Hold ratio
     - Y for A = 0 at 3 ns, end (V)
     - Y for A = 1 at 3 ns, end (V)
     - Decision
     - Collector per emitter, load, driver (mA)
     - VS window (V)
   * - both W 0.3
     - typ
     - 2
     - 0.015, 0.744
     - 9.84
     - 0.982, 0.995
     - 0.002, 0.002
     - right
     - 0.773, 0.815
     - 0.386 to 1.194
   * -
     - slow
     - 2
     - 0.012, 0.737
     - 20.96
     - 0.987, 0.996
     - 0.002, 0.002
     - right
     - 0.496, 0.515
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.023, 0.754
     - 4.35
     - 0.973, 0.994
     - 0.002, 0.002
     - right
     - 1.135, 1.230
     - 0.318 to 1.070
   * - load W 0.6
     - typ
     - 2
     - 0.016, 0.769
     - 9.25
     - 0.984, 0.995
     - 0.002, 0.002
     - right
     - 0.720, 0.818
     - 0.370 to 1.132
   * -
     - slow
     - 2
     - 0.012, 0.754
     - 19.84
     - 0.988, 0.996
     - 0.002, 0.002
     - right
     - 0.463, 0.516
     - 0.432 to 1.360
   * -
     - fast
     - 2
     - 0.024, 0.769
     - 4.06
     - 0.975, 0.994
     - 0.002, 0.002
     - right
     - 1.062, 1.233
     - 0.308 to 1.024
   * - driver W 0.6
     - typ
     - 2
     - 0.015, 0.744
     - 9.77
     - 0.985, 0.995
     - 0.002, 0.002
     - right
     - 0.778, 0.781
     - 0.370 to 1.136
   * -
     - slow
     - 2
     - 0.012, 0.737
     - 20.74
     - 0.989, 0.996
     - 0.002, 0.002
     - right
     - 0.497, 0.492
     - 0.432 to 1.426
   * -
     - fast
     - 2
     - 0.023, 0.753
     - 4.32
     - 0.975, 0.994
     - 0.002, 0.002
     - right
     - 1.143, 1.196
     - 0.306 to 1.026

Only a load of two emitters over a driver of one decides A = 0 right. Every other pair latches 0
for A = 0 at every corner.

.. list-table:: Emitters of load and driver (benches/study/run_op_point.py)
   :header-rows: 1

   * - Point
     - Corner
     - Stable points
     - Stable 0, 1 (V)
     - Hold ratio
     - Y for A = 0 at 3 ns, end (V)
     - Y for A = 1 at 3 ns, end (V)
     - Decision
     - Collector per emitter, load, driver (mA)
     - VS window (V)
   * - load 1 driver 1
     - typ
     - 2
     - 0.015, 0.744
     - 9.84
     - 0.018, 0.015
     - 0.002, 0.002
     - wrong
     - 0.799, 0.570
     - 0.380 to 1.192
   * -
     - slow
     - 2
     - 0.012, 0.723
     - 20.96
     - 0.012, 0.012
     - 0.002, 0.002
     - wrong
     - 0.538, 0.366
     - 0.448 to 1.454
   * -
     - fast
     - 2
     - 0.023, 0.754
     - 4.35
     - 0.028, 0.024
     - 0.002, 0.002
     - wrong
     - 1.084, 0.817
     - 0.312 to 1.066
   * - load 2 driver 1
     - typ
     - 2
     - 0.015, 0.744
     - 9.84
     - 0.982, 0.995
     - 0.002, 0.002
     - right
     - 0.773, 0.815
     - 0.386 to 1.194
   * -
     - slow
     - 2
     - 0.012, 0.737
     - 20.96
     - 0.987, 0.996
     - 0.002, 0.002
     - right
     - 0.496, 0.515
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.023, 0.754
     - 4.35
     - 0.973, 0.994
     - 0.002, 0.002
     - right
     - 1.135, 1.230
     - 0.318 to 1.070
   * - load 1 driver 2
     - typ
     - 2
     - 0.013, 0.744
     - 12.79
     - 0.015, 0.013
     - 0.002, 0.002
     - wrong
     - 0.811, 0.336
     - 0.386 to 1.200
   * -
     - slow
     - 2
     - 0.011, 0.721
     - 25.31
     - 0.011, 0.011
     - 0.002, 0.002
     - wrong
     - 0.543, 0.217
     - 0.454 to 1.466
   * -
     - fast
     - 2
     - 0.018, 0.754
     - 6.02
     - 0.019, 0.018
     - 0.002, 0.002
     - wrong
     - 1.107, 0.474
     - 0.318 to 1.074
   * - load 2 driver 2
     - typ
     - 2
     - 0.013, 0.744
     - 12.79
     - 0.025, 0.014
     - 0.001, 0.002
     - wrong
     - 0.819, 0.673
     - 0.392 to 1.202
   * -
     - slow
     - 2
     - 0.011, 0.734
     - 25.31
     - 0.013, 0.011
     - 0.001, 0.002
     - wrong
     - 0.515, 0.400
     - 0.458 to 1.514
   * -
     - fast
     - 2
     - 0.018, 0.754
     - 6.02
     - 0.041, 0.026
     - 0.002, 0.002
     - wrong
     - 1.219, 1.077
     - 0.324 to 1.076

A thin-oxide MN1 at the first point's bias, 0.85 and 0.70 VDD, leaves one stable point near 0.7 V
at every corner, with a hold ratio of 0.05 to 0.51. At 1.32 and 1.22 V, the most a thin gate
allows, the gate is bistable and decides right, but the driver's collector current reaches
2.040 mA per emitter at fast, past the budget, with MN1's gate at its limit.

.. list-table:: MN1 oxide (benches/study/run_op_point.py)
   :header-rows: 1

   * - Point
     - Corner
     - Stable points
     - Stable 0, 1 (V)
     - Hold ratio
     - Y for A = 0 at 3 ns, end (V)
     - Y for A = 1 at 3 ns, end (V)
     - Decision
     - Collector per emitter, load, driver (mA)
     - VS window (V)
   * - thick 0.3/2.0, 1.6/1.6 V
     - typ
     - 2
     - 0.015, 0.744
     - 9.84
     - 0.982, 0.995
     - 0.002, 0.002
     - right
     - 0.773, 0.815
     - 0.386 to 1.194
   * -
     - slow
     - 2
     - 0.012, 0.737
     - 20.96
     - 0.987, 0.996
     - 0.002, 0.002
     - right
     - 0.496, 0.515
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.023, 0.754
     - 4.35
     - 0.973, 0.994
     - 0.002, 0.002
     - right
     - 1.135, 1.230
     - 0.318 to 1.070
   * - thin 0.3/1.4, 0.85/0.70 VDD
     - typ
     - 1
     - none, 0.740
     - 0.08
     - 0.981, 0.995
     - 0.003, 0.003
     - right
     - 0.585, 0.183
     - 0.320 to 1.208
   * -
     - slow
     - 1
     - none, 0.696
     - 0.51
     - 0.987, 0.996
     - 0.002, 0.002
     - right
     - 0.365, 0.155
     - 0.370 to 1.536
   * -
     - fast
     - 1
     - none, 0.756
     - 0.05
     - 0.969, 0.994
     - 0.004, 0.004
     - right
     - 0.994, 0.404
     - 0.294 to 1.108
   * - thin 0.3/1.4, 1.32/1.22 V
     - typ
     - 2
     - 0.015, 0.772
     - 16.31
     - 0.990, 0.995
     - 0.005, 0.005
     - right
     - 1.059, 1.117
     - 0.474 to 1.520
   * -
     - slow
     - 2
     - 0.014, 0.939
     - 19.72
     - 0.988, 0.996
     - 0.004, 0.004
     - right
     - 0.623, 0.671
     - 0.524 to 1.914
   * -
     - fast
     - 2
     - 0.014, 0.765
     - 17.24
     - 0.993, 0.994
     - 0.006, 0.006
     - right
     - 1.755, 2.040
     - 0.440 to 1.376

Every input width from 2 to 8 um decides right, and the hold ratio does not move. The stable 1
falls as the input widens, from 0.785 V at 2 um to 0.733 V at 8 um at typ, and the load's
collector current rises with the width.

.. list-table:: Input width (benches/study/run_op_point.py)
   :header-rows: 1

   * - Point
     - Corner
     - Stable points
     - Stable 0, 1 (V)
     - Hold ratio
     - Y for A = 0 at 3 ns, end (V)
     - Y for A = 1 at 3 ns, end (V)
     - Decision
     - Collector per emitter, load, driver (mA)
     - VS window (V)
   * - input 2 um
     - typ
     - 2
     - 0.015, 0.785
     - 9.84
     - 0.998, 0.995
     - 0.004, 0.005
     - right
     - 0.579, 0.816
     - 0.386 to 1.194
   * -
     - slow
     - 2
     - 0.012, 0.848
     - 20.96
     - 0.981, 0.996
     - 0.004, 0.004
     - right
     - 0.374, 0.516
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.023, 0.784
     - 4.35
     - 1.018, 0.994
     - 0.005, 0.005
     - right
     - 0.846, 1.231
     - 0.318 to 1.072
   * - input 3 um
     - typ
     - 2
     - 0.015, 0.770
     - 9.84
     - 0.979, 0.995
     - 0.003, 0.003
     - right
     - 0.649, 0.816
     - 0.386 to 1.194
   * -
     - slow
     - 2
     - 0.012, 0.808
     - 20.96
     - 0.985, 0.996
     - 0.003, 0.003
     - right
     - 0.416, 0.516
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.023, 0.773
     - 4.35
     - 0.974, 0.994
     - 0.004, 0.004
     - right
     - 0.953, 1.231
     - 0.318 to 1.072
   * - input 4 um
     - typ
     - 2
     - 0.015, 0.760
     - 9.84
     - 0.981, 0.995
     - 0.003, 0.003
     - right
     - 0.704, 0.816
     - 0.386 to 1.194
   * -
     - slow
     - 2
     - 0.012, 0.775
     - 20.96
     - 0.986, 0.996
     - 0.003, 0.002
     - right
     - 0.448, 0.515
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.023, 0.765
     - 4.35
     - 0.975, 0.994
     - 0.003, 0.003
     - right
     - 1.038, 1.230
     - 0.318 to 1.070
   * - input 6 um
     - typ
     - 2
     - 0.015, 0.744
     - 9.84
     - 0.982, 0.995
     - 0.002, 0.002
     - right
     - 0.773, 0.815
     - 0.386 to 1.194
   * -
     - slow
     - 2
     - 0.012, 0.737
     - 20.96
     - 0.987, 0.996
     - 0.002, 0.002
     - right
     - 0.496, 0.515
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.023, 0.754
     - 4.35
     - 0.973, 0.994
     - 0.002, 0.002
     - right
     - 1.135, 1.230
     - 0.318 to 1.070
   * - input 8 um
     - typ
     - 2
     - 0.015, 0.733
     - 9.84
     - 0.981, 0.995
     - 0.001, 0.001
     - right
     - 0.826, 0.815
     - 0.386 to 1.192
   * -
     - slow
     - 2
     - 0.012, 0.716
     - 20.96
     - 0.985, 0.996
     - 0.001, 0.001
     - right
     - 0.531, 0.514
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.023, 0.746
     - 4.35
     - 0.970, 0.993
     - 0.002, 0.002
     - right
     - 1.196, 1.229
     - 0.318 to 1.068

Hold against VGGD droop
~~~~~~~~~~~~~~~~~~~~~~~

The same DC sweep is repeated with the gate's own VGGD lowered in 10 mV steps, down to 600 mV
below the point, while VGGL and the fan-out's bias stay. The held 0 is lost at the first step with
no stable point at or below 0.2 V, or with a hold ratio below 1.

.. list-table:: Held 0 against VGGD droop (benches/study/run_op_point.py)
   :header-rows: 1

   * - Point
     - Corner
     - Hold ratio
     - Droop at which the held 0 is lost
     - Hold ratio at 50, 100, 200 mV of droop
   * - chosen
     - typ
     - 9.84
     - 160 mV
     - 5.17, 2.54, 0.53
   * -
     - slow
     - 20.96
     - 360 mV
     - 15.28, 10.76, 4.76
   * -
     - fast
     - 4.35
     - 70 mV
     - 1.57, 0.54, 0.06
   * - search point
     - typ
     - 7.85
     - 150 mV
     - 4.13, 2.02, 0.42
   * -
     - slow
     - 16.92
     - 340 mV
     - 12.33, 8.68, 3.84
   * -
     - fast
     - 3.48
     - 60 mV
     - 1.26, 0.43, 0.05
   * - VGGD 1.65 V
     - typ
     - 17.31
     - 210 mV
     - 9.84, 5.17, 1.18
   * -
     - slow
     - 27.88
     - 410 mV
     - 20.96, 15.28, 7.30
   * -
     - fast
     - 11.06
     - 120 mV
     - 4.35, 1.57, 0.18
   * - candidate
     - typ
     - 13.70
     - 210 mV
     - 8.02, 4.36, 1.05
   * -
     - slow
     - 21.00
     - 400 mV
     - 15.97, 11.81, 5.86
   * -
     - fast
     - 9.30
     - 120 mV
     - 3.80, 1.40, 0.16

The ``inv_bistable`` bench, with three fan-out inverters instead of one, gives the same hold ratio
at the chosen point to three digits and loses the held 0 at the same droop, 160, 360 and 70 mV at
typ, slow and fast (``signoff sim signoff/acslice.toml inv_bistable --corner NAME``). Its stable 1
is 0.740, 0.737 and 0.737 V, and its row ``inv_stable_1`` misses the 0.8 V 1 level at every corner.

Turnover
~~~~~~~~

With A held at a level x, the gate's VS rises as in the decision runs, and x runs from 0 to 1.0 V
in 0.05 V steps and then in 10 mV steps inside each step where the decision turns. The margins
are the turnover less the gate's own stable 0, and its stable 1 less the turnover, with one
fan-out at the same corner.

.. list-table:: Turnover of the decision with A held at x (benches/study/run_op_point.py)
   :header-rows: 1

   * - Point
     - Corner
     - Turns from 1 to 0, read at 3 ns
     - Margin to the stable 0, 1 (V)
     - Turns from 1 to 0, read at the end
     - Margin to the stable 0, 1 (V)
   * - chosen
     - typ
     - 0.63 to 0.64 V
     - 0.615, 0.104
     - 0.54 to 0.55 V
     - 0.525, 0.194
   * -
     - slow
     - 0.55 to 0.56 V
     - 0.538, 0.177
     - 0.48 to 0.49 V
     - 0.468, 0.247
   * -
     - fast
     - 0.69 to 0.70 V
     - 0.667, 0.054
     - 0.59 to 0.60 V
     - 0.567, 0.154
   * - search point
     - typ
     - 0.78 to 0.79 V
     - 0.763, -0.014
     - 0.65 to 0.66 V
     - 0.633, 0.116
   * -
     - slow
     - 0.67 to 0.68 V
     - 0.657, 0.224
     - 0.57 to 0.58 V
     - 0.557, 0.324
   * -
     - fast
     - 0.94 to 0.95 V
     - 0.913, -0.172
     - 0.76 to 0.77 V
     - 0.733, 0.008
   * - VGGD 1.65 V
     - typ
     - 0.61 to 0.62 V
     - 0.598, 0.124
     - 0.53 to 0.54 V
     - 0.518, 0.204
   * -
     - slow
     - 0.54 to 0.55 V
     - 0.529, 0.187
     - 0.47 to 0.48 V
     - 0.459, 0.257
   * -
     - fast
     - 0.66 to 0.67 V
     - 0.647, 0.084
     - 0.58 to 0.59 V
     - 0.567, 0.164
   * - candidate
     - typ
     - 0.62 to 0.63 V
     - 0.607, 0.114
     - 0.54 to 0.55 V
     - 0.527, 0.194
   * -
     - slow
     - 0.56 to 0.57 V
     - 0.548, 0.167
     - 0.48 to 0.49 V
     - 0.468, 0.247
   * -
     - fast
     - 0.67 to 0.68 V
     - 0.656, 0.074
     - 0.58 to 0.59 V
     - 0.566, 0.164

The ``inv_turnover`` bench reads Y 2 ns after VS is high, with three fan-out inverters whose VS
stays low, and turns at 0.656, 0.579 and 0.716 V at typ, slow and fast
(``signoff sim signoff/acslice.toml inv_turnover --corner NAME``), 16 to 29 mV above the study's
turnover read at 3 ns.

Time step and the shipped model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decision runs of the chosen point and of the candidate are repeated with a 5 ps maximum step
and with the kit's model as shipped at 10 ps, and compared with the 10 ps run with qco 0. The
halved step moves no level by more than 10 mV and no current by more than 2 %, and changes no
decision, at every corner. The shipped model gives the same decisions, with collector currents
4 to 26 % lower, so no current in these tables is taken from it. A percentage is taken of the
compared run's value.

.. list-table:: Halved step and shipped model (benches/study/run_op_point.py)
   :header-rows: 1

   * - Point
     - Corner
     - Run
     - Input
     - Y at 3 ns, end (V)
     - Collector per emitter, load, driver (mA)
     - Against 10 ps with qco 0
   * - chosen
     - typ
     - 5 ps, qco 0
     - A = 0
     - 0.9823, 0.9949
     - 0.422, 0.816
     - within the rule
   * -
     -
     - 5 ps, qco 0
     - A = 1
     - 0.0018, 0.0018
     - 0.774, 0.431
     - within the rule
   * -
     -
     - 10 ps, shipped
     - A = 0
     - 0.9820, 0.9949
     - 0.376, 0.724
     - load collector moves 12.0%, driver collector moves 12.6%
   * -
     -
     - 10 ps, shipped
     - A = 1
     - 0.0016, 0.0015
     - 0.735, 0.351
     - load collector moves 5.2%, driver collector moves 22.9%
   * -
     - slow
     - 5 ps, qco 0
     - A = 0
     - 0.9865, 0.9958
     - 0.270, 0.515
     - within the rule
   * -
     -
     - 5 ps, qco 0
     - A = 1
     - 0.0018, 0.0017
     - 0.496, 0.223
     - within the rule
   * -
     -
     - 10 ps, shipped
     - A = 0
     - 0.9868, 0.9958
     - 0.248, 0.471
     - load collector moves 8.7%, driver collector moves 9.3%
   * -
     -
     - 10 ps, shipped
     - A = 1
     - 0.0016, 0.0015
     - 0.476, 0.182
     - load collector moves 4.2%, driver collector moves 22.5%
   * -
     - fast
     - 5 ps, qco 0
     - A = 0
     - 0.9727, 0.9939
     - 0.630, 1.231
     - within the rule
   * -
     -
     - 5 ps, qco 0
     - A = 1
     - 0.0020, 0.0021
     - 1.135, 0.837
     - within the rule
   * -
     -
     - 10 ps, shipped
     - A = 0
     - 0.9700, 0.9935
     - 0.570, 1.112
     - load collector moves 10.4%, driver collector moves 10.6%
   * -
     -
     - 10 ps, shipped
     - A = 1
     - 0.0018, 0.0018
     - 1.086, 0.734
     - load collector moves 4.5%, driver collector moves 13.8%
   * - candidate
     - typ
     - 5 ps, qco 0
     - A = 0
     - 0.9819, 0.9949
     - 0.423, 0.818
     - within the rule
   * -
     -
     - 5 ps, qco 0
     - A = 1
     - 0.0020, 0.0019
     - 0.775, 0.438
     - within the rule
   * -
     -
     - 10 ps, shipped
     - A = 0
     - 0.9821, 0.9949
     - 0.368, 0.708
     - load collector moves 14.8%, driver collector moves 15.4%
   * -
     -
     - 10 ps, shipped
     - A = 1
     - 0.0016, 0.0016
     - 0.733, 0.348
     - load collector moves 5.6%, driver collector moves 25.8%
   * -
     - slow
     - 5 ps, qco 0
     - A = 0
     - 0.9873, 0.9958
     - 0.260, 0.494
     - within the rule
   * -
     -
     - 5 ps, qco 0
     - A = 1
     - 0.0018, 0.0017
     - 0.494, 0.213
     - within the rule
   * -
     -
     - 10 ps, shipped
     - A = 0
     - 0.9875, 0.9958
     - 0.238, 0.449
     - load collector moves 9.3%, driver collector moves 10.1%
   * -
     -
     - 10 ps, shipped
     - A = 1
     - 0.0016, 0.0015
     - 0.474, 0.172
     - load collector moves 4.2%, driver collector moves 23.3%
   * -
     - fast
     - 5 ps, qco 0
     - A = 0
     - 0.9676, 0.9932
     - 0.692, 1.355
     - within the rule
   * -
     -
     - 5 ps, qco 0
     - A = 1
     - 0.0024, 0.0025
     - 1.149, 0.894
     - within the rule
   * -
     -
     - 10 ps, shipped
     - A = 0
     - 0.9675, 0.9931
     - 0.593, 1.157
     - load collector moves 16.5%, driver collector moves 17.0%
   * -
     -
     - 10 ps, shipped
     - A = 1
     - 0.0019, 0.0019
     - 1.090, 0.752
     - load collector moves 5.3%, driver collector moves 18.8%

Gate voltages
~~~~~~~~~~~~~

Over every point of the lever tables the greatest thin-oxide gate voltage is 1.12 V, at a VS high
level of 1.1 V, the greatest MN1 gate voltage is 1.9 V, at VGGL 1.9 V, and the greatest VCE is
1.12 V. The gate voltage of each device at the two checked points:

.. list-table:: Greatest gate voltage, in V (benches/study/run_op_point.py)
   :header-rows: 1

   * - Point
     - Corner
     - MN1 load (thick)
     - MN2 load
     - MN1 driver (thick)
     - MN2 driver
     - Input
   * - chosen
     - typ
     - 1.600
     - 1.000
     - 1.600
     - 1.027
     - 1.027
   * -
     - slow
     - 1.600
     - 1.000
     - 1.600
     - 1.019
     - 1.019
   * -
     - fast
     - 1.600
     - 1.000
     - 1.600
     - 1.028
     - 1.028
   * - candidate
     - typ
     - 1.600
     - 1.000
     - 1.650
     - 1.026
     - 1.026
   * -
     - slow
     - 1.600
     - 1.000
     - 1.650
     - 1.021
     - 1.021
   * -
     - fast
     - 1.600
     - 1.000
     - 1.650
     - 1.019
     - 1.019

Where the chosen point is weak
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The chosen point is bistable and decides right at every corner, and it keeps every budget. These
figures are thin.

- The held 0 at fast is lost at 70 mV of VGGD droop, with a hold ratio of 4.35 at the point and
  1.57 at 50 mV. The planned ``bias_droop`` row in ``signoff/pending`` names a row droop of 90 mV
  at fast, which would lose it.
- The 1 level. With one fan-out the stable 1 is 0.744, 0.737 and 0.754 V at typ, slow and fast,
  below the 1 level of 0.8 V on this page at every corner, so a 1 that sits at its DC point
  reads below that level. At fast the decision read 3 ns after VS is high turns at 0.69 to 0.70 V,
  54 mV under that stable 1.
- The VS window of the gate's own curves at fast ends at 1.070 V, 70 mV above the VS high level,
  so a VS high level 7 % above 1.0 V leaves it.
- A = 0 is one VGGL step from failing. At VGGL 1.5 V A = 0 latches 0 at fast.
- The driver's collector current at fast is 1.230 mA per emitter, 0.27 mA under the budget, with
  0.5 ns VS edges only.

A point with more droop margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below sets the chosen point beside the search point and two points with VGGD raised to
1.65 V. The candidate also draws the driver's MN1 at L 3.0 um, which
keeps its collector current further from the budget.

.. list-table:: The chosen point beside three others (benches/study/run_op_point.py)
   :header-rows: 1

   * - Point
     - Corner
     - Stable points
     - Stable 0, 1 (V)
     - Hold ratio
     - Y for A = 0 at 3 ns, end (V)
     - Y for A = 1 at 3 ns, end (V)
     - Decision
     - Collector per emitter, load, driver (mA)
     - VS window (V)
   * - chosen
     - typ
     - 2
     - 0.015, 0.744
     - 9.84
     - 0.982, 0.995
     - 0.002, 0.002
     - right
     - 0.773, 0.815
     - 0.386 to 1.194
   * -
     - slow
     - 2
     - 0.012, 0.737
     - 20.96
     - 0.987, 0.996
     - 0.002, 0.002
     - right
     - 0.496, 0.515
     - 0.454 to 1.502
   * -
     - fast
     - 2
     - 0.023, 0.754
     - 4.35
     - 0.973, 0.994
     - 0.002, 0.002
     - right
     - 1.135, 1.230
     - 0.318 to 1.070
   * - search point
     - typ
     - 2
     - 0.017, 0.776
     - 7.85
     - 0.988, 0.995
     - 0.003, 0.004
     - right
     - 0.690, 0.824
     - 0.404 to 1.206
   * -
     - slow
     - 2
     - 0.013, 0.904
     - 16.92
     - 0.982, 0.996
     - 0.003, 0.003
     - right
     - 0.437, 0.520
     - 0.464 to 1.520
   * -
     - fast
     - 2
     - 0.027, 0.778
     - 3.48
     - 0.995, 0.994
     - 0.004, 0.004
     - right
     - 0.991, 1.244
     - 0.340 to 1.088
   * - VGGD 1.65 V
     - typ
     - 2
     - 0.012, 0.744
     - 17.31
     - 0.978, 0.995
     - 0.002, 0.002
     - right
     - 0.785, 0.897
     - 0.396 to 1.210
   * -
     - slow
     - 2
     - 0.011, 0.737
     - 27.88
     - 0.983, 0.996
     - 0.002, 0.002
     - right
     - 0.501, 0.552
     - 0.460 to 1.516
   * -
     - fast
     - 2
     - 0.013, 0.754
     - 11.06
     - 0.963, 0.992
     - 0.003, 0.003
     - right
     - 1.158, 1.440
     - 0.330 to 1.088
   * - candidate
     - typ
     - 2
     - 0.013, 0.744
     - 13.70
     - 0.982, 0.995
     - 0.002, 0.002
     - right
     - 0.774, 0.817
     - 0.390 to 1.174
   * -
     - slow
     - 2
     - 0.012, 0.737
     - 21.00
     - 0.987, 0.996
     - 0.002, 0.002
     - right
     - 0.494, 0.494
     - 0.452 to 1.474
   * -
     - fast
     - 2
     - 0.014, 0.754
     - 9.30
     - 0.968, 0.993
     - 0.002, 0.002
     - right
     - 1.148, 1.354
     - 0.326 to 1.056

The candidate decides right at every corner, holds its 0 against 120 mV of droop at fast instead
of 70 mV, with a hold ratio of 9.30 instead of 4.35, and keeps every budget. It passes the
time-step check, and the shipped model gives its decisions too. It is not better on every
figure. Its driver's collector current at fast is 1.354 mA per emitter, 0.15 mA under the budget,
its VS window at fast ends 14 mV lower, at 1.056 V, and its driver needs MN1 redrawn at L 3.0 um.
VGGD at 1.65 V alone gives the same droop margin with the drawn MN1, at 1.440 mA per emitter,
0.06 mA under the budget. Where a row droop of 90 mV stands, the candidate is the better point on
the extracted netlist. The search point holds its 0 against only 60 mV at fast, and its decision
read at 3 ns turns at 0.94 to 0.95 V at fast, above its own stable 1 of 0.778 V.

What the study does not cover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Only the chosen point's and the candidate's transients are checked against the halved step and
  the shipped model. The other points' transient figures are not.
- One VS edge, 0.5 ns, one fan-out inverter and bias lines from ideal sources. acs_vgg_bias and
  its output resistance are not in the runs.
- Hold is judged in DC only. No hold transient is run, and the base nodes are not compared with
  their DC values.
- No mismatch samples, and no temperature or VDD off the three corners.
- Resized devices keep the junction areas and perimeters of the drawn ones.
