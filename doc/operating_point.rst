Operating point
===============

Every MOBILE gate of the kit is sized against one operating point: the VS high level, the two
bias levels VGGL and VGGD, and the element devices they act on. This page states the point once,
with the limits it must keep, the signal levels that follow from it, and the figures that the
benches measure on the netlist that ``signoff extract`` writes.

The element acs_ndr_1 draws MN1 as the kit's thick-oxide sg13_hv_nmos of W 0.3 um, L 2.0 um,
and MN2 as a thin-oxide sg13_lv_nmos of W 0.3 um, L 0.13 um, with one npn13G2 emitter. The
inverter draws MN1 0.6 um long in both elements and its driver's MN2 0.6 um wide, its load has two
emitters, and its input is 7.5 um wide (see :doc:`mobile_inv`). MN1 is thick because the hold
condition puts the bias lines above the 1.32 V limit of a thin gate.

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
     - 1.6 V each, at typ, slow and fast
     - a driver peak at least four times the load's current into Y at the 0 level, and a load
       strong enough that A = 0 decides 1 at fast with a fan-out of three
   * - Bias supply
     - 3.3 V, the kit's thick-oxide supply, 10 % low at worst
     - acs_vgg_bias makes both lines from it; its headroom over VGGD is 1.37 V
   * - 0 level
     - at most 0.2 V
     - 0.38 V or more below the input level at which a fan-out turns over
   * - 1 level
     - at least 0.8 V
     - 0.05 V or more above the highest turnover, 0.743 V at fast, rounded up to 50 mV
   * - npn13G2 collector-emitter voltage
     - at most 1.4 V
     - the BVCEO minimum of the SG13G2 Process Specification, section 3.1

The VS high level and the bias levels are levels of their own and do not follow VDD. Until
acs_vgg_bias exists, every bench takes VGGL and VGGD as fixed sources of 1.6 V. With this fixed
bias the cells are specified at typ, slow and fast only. At -40 C with typical or slow transistors
a held 0 does not stay at the 0 level, and at 125 C with fast or typical transistors a held 1
lasts less than the stated retention. These cases come from runs outside the sign-off, whose
transient setting is not reported (``planned:spec:off_corner``).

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
     - MN1 of both elements, gate and drain on a bias line. 3.3 V is the HV-NMOS gate-source
       maximum of the SG13G2 Process Specification, section 2.4, at 27 C for a gate of 0.6 um or
       longer. Rows ``mos_gate_vggd`` and ``thick_gate_voltage``.
   * - Bias supply headroom
     - at least 0.15 V
     - 0.9 times 3.3 V less VGGD is 1.37 V (row ``bias_headroom``)
   * - Bias error
     - 50 mV
     - With both lines 50 mV high, Ip per emitter is 79.0, 89.4 and 75.5 uA at typ, slow and
       fast (row ``ndr_peak_per_emitter``). A held 0 is lost at a VGGD droop of 130, 280 and
       70 mV at typ, slow and fast (row ``inv_hold_droop``, see below). At fast the inverter
       does not keep every limit at this error. With VGGD 50 mV high its collector current per
       emitter exceeds 1.5 mA, with VGGL 50 mV low and VGGD 50 mV high a 1 that follows a 0 is
       under the 1 level 2 ns after VS is high with 1.0 ns VS edges, and under the kit's
       mismatch models some samples lose a held 0 with VGGD 50 mV low. These cases come from
       runs outside the sign-off on the extracted cells with qco 0 and a 10 ps maximum step,
       whose step halving is not reported, and no sign-off row judges them yet
       (``planned:spec:bias_levels``).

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
high, with a fan-out of three. It steps the input from 0 to 1.0 V in 50 mV steps, counts the
changes of decision, and halves the bracket of the change six times. Each level must clear the
turnover by at least 50 mV at every corner (rows ``inv_noise_margin_low`` and
``inv_noise_margin_high``).

.. list-table:: Turnover and noise margins (inv_turnover)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - Input turnover
     - 0.668 V
     - 0.596 V
     - 0.743 V
   * - Margin to the 0 level of 0.2 V
     - 0.468 V
     - 0.396 V
     - 0.543 V
   * - Margin to the 1 level of 0.8 V
     - 0.132 V
     - 0.204 V
     - 0.057 V

The highest turnover, at fast, sets the 1 level at 0.8 V. The figures are those of
``signoff run signoff/acslice.toml`` for this release. Under the kit's mismatch models the
turnover spreads (30 samples a corner, rows ``inv_noise_margin_low_mismatch`` and
``inv_noise_margin_high_mismatch``, each judged as the mean less three sigma).

.. list-table:: Decision margin under mismatch, 30 samples a corner (inv_turnover)
   :header-rows: 1

   * - Margin
     - typ
     - slow
     - fast
   * - To the 0 level, mean and sigma
     - 0.466 V, 27 mV (17 sigma)
     - 0.395 V, 24 mV (17 sigma)
     - 0.539 V, 44 mV (12 sigma)
   * - To the 1 level, mean and sigma
     - 0.134 V, 27 mV (4.9 sigma)
     - 0.205 V, 24 mV (8.7 sigma)
     - 0.061 V, 44 mV (1.4 sigma)

The mean and sigma are taken from the 30 samples' figures in the run's logs
(``spec/inv_turnover/CORNER_sample_N/run.log``).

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
     - 0.022 V
     - 0.016 V
     - 0.028 V
     - ``inv_stable_0``, at most 0.2 V
   * - Stable 1
     - 0.733 V
     - 0.725 V
     - 0.733 V
     - ``inv_stable_1``, at least 0.8 V (missed)
   * - Hold ratio
     - 6.70
     - 15.15
     - 3.82
     - ``inv_hold_ratio``, at least 3
   * - VGGD droop that loses a held 0
     - 130 mV
     - 280 mV
     - 70 mV
     - ``inv_hold_droop``, at least 50 mV

The fast corner's droop bounds acs_vgg_bias. The inverter's driver has a shorter MN1 than
acs_ndr_1, so a gate holding 1 draws about three times the element's switched bias-line current
from VGGD: 26.0, 17.8 and 37.2 uA at typ, slow and fast, against 8.3, 5.6 and 12.3 uA for a driver
with the element's 2.0 um MN1. These figures come from a DC operating point of the extracted gate
with VS at 1.0 V, A at 0 and Y held at 0.99 V, run with ngspice outside the sign-off, and the same
deck gives the element's 12.3 uA at fast for the 2.0 um driver. A row of n gates with one holding
0 droops that gate's line by (n - 1) times that current times the source's output resistance. For
the held 0 to survive 50 mV, the source must stay below about 90 ohm for a row of 16 gates. This
bound holds at the nominal models only: under the kit's mismatch models some gates at fast lose a
held 0 at less than 50 mV of droop (``planned:spec:hold_mismatch``). The transient droop of a row
is not judged yet (``planned:spec:bias_droop``).

The stable 1 lies below the 1 level at every corner. At VS high the load can hold Y only where
its MN1 still conducts with the base at Y plus a base-emitter voltage, and the currents there are
picoamperes, so the level settles about 0.26 V below VS. In every transient a latched 1 stays
near VS (0.98 V or more 2 ns after VS is high), because charge on the load's base holds it up,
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

What the point does not meet
----------------------------

No point of the study meets every criterion at every corner. The drawn point decides both inputs
right at every corner, is bistable with a hold ratio of at least 3.82, and keeps the collector,
collector-emitter and gate-oxide budgets. It misses these, each of which stands open in
``signoff/pending`` with its figures:

- The stable 1. At VS high with the input at 0 the stable 1 is 0.725 to 0.733 V, below the
  0.8 V 1 level that the fan-out's turnover sets, and 10 mV below the turnover at fast.
  A latched 1 is held near VS by charge on the load's base, which decays over microseconds, so the
  held 1 never reaches its DC point in the hold bench, and the library states a retention time at
  every corner.
- The VS window of acs_ndr_1 at fast. 2 Vv of the element is 1.088 V, so the upper margin is
  0.088 V against the row's 0.1 V. The inverter's own window, with its shorter MN1, ends 0.26 V
  above VS at fast and meets its row.
- The margin under mismatch. Over 30 samples of the kit's mismatch models the turnover's sigma is
  27, 24 and 44 mV at typ, slow and fast, so the 1 level clears it by 4.9, 8.7 and 1.4 sigma, and
  the fast corner's mean less three sigma is -71 mV (row ``inv_noise_margin_high_mismatch``).
- The droop margin at fast, 70 mV, is below the 90 mV of droop that the planned row bench names
  for a row of gates holding 1, and the collector current per emitter at fast, 1438 uA, leaves
  4 % of the 1.5 mA budget.

The smallest change of structure that the study points to is a higher VS high level. The stable 1
follows VS: at the study's point (MN1 2.0 um long, a 6 um input) it is 0.824, 0.794 and 0.828 V at
typ, slow and fast at VS 1.1 V with one fan-out, against 0.744, 0.737 and 0.754 V at 1.0 V, and
both inputs still decide right (VS table of :doc:`operating_point_study`,
``benches/study/run_op_point.py``). The inverter's own window at fast now ends at 1.260 V, but
2 Vv of acs_ndr_1 at fast is 1.088 V, so VS 1.1 V would leave the element's window, and the study
did not find a device change of the element that moves its valley up. The second route is the
one the architecture plans: bias lines from acs_vgg_bias that track the corner would let VGGL
fall at fast, where the load is strongest, and lower the fast turnover that sets the 1 level.
Neither route has been drawn or run at the present inverter.
