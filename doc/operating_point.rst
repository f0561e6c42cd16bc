Operating point
===============

Every MOBILE gate of the kit is sized against one operating point of the NDR element: the VS high
level, the two bias levels VGGL and VGGD, and the peak current Ip that follows from them. This
page states the point once, with the limits it must keep, and the figures that the ``ndr_iv``
bench measures on the netlist that ``signoff extract`` writes.

The point on this page was chosen for the first drawn element, whose MN1 was a thin-oxide
sg13_lv_nmos of W 0.3 um, L 1.4 um, with MN2 W 0.3 um, L 0.13 um and one npn13G2 emitter, and
every figure below was measured on that element. acs_ndr_1 now draws MN1 as a thick-oxide
sg13_hv_nmos of W 0.3 um, L 2.0 um, because the next operating point puts the bias lines above the
1.32 V limit of a thin gate. The bias levels and figures on this page stand until the point is
restated for that element.

.. list-table:: The operating point
   :header-rows: 1
   :widths: 24 26 50

   * - Quantity
     - Value
     - Reason
   * - VS high level
     - 1.0 V
     - inside 2 Vp < VS < 2 Vv at every corner with at least 0.27 V to spare, and at least
       0.2 V above the least level at which a two-element stack latches (see below)
   * - VGGL, VGGD
     - 0.85 VDD: 1.02 V at typ, 0.918 V at slow, 1.122 V at fast
     - Ip of tens of microamperes at every corner, with VDD at least 0.15 V above the bias
   * - Ip target
     - 10 to 100 uA at every corner
     - tens of microamperes at typ, so that input branches stay small and the bias-line current
       of a switched element stays within its budget
   * - Bias-line current of a switched element
     - at most 40 uA at every corner
     - the share of one element in a row's bias budget
   * - Margin of the VS window
     - at least 0.1 V on each side
     - a 10 % tolerance on the VS high level

The VS high level is a level of its own, taken from the VSH supply, and does not follow VDD. The
bias levels do follow VDD in the benches. Until acs_vgg_bias exists, the element's benches take
VGGL and VGGD as 0.85 VDD, which is what a plain divider from VDD gives. The gates lower VGGD to
0.70 VDD, so that the load is the stronger element (see :doc:`mobile_inv`).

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
     - The BVCEO minimum of the SG13G2 Process Specification, section 3.1. An element spans at
       most the VS high level of 1.0 V at DC. Transients are judged by the ``npn_stress``
       bench over the inverter's transients (see :doc:`mobile_inv`).
   * - MOS gate voltage
     - 1.32 V
     - VGGD and VGGL reach 1.122 V at fast, and MN2's gate (the anode) at most the VS high level.
       Rows ``mos_gate_vggd`` and ``mos_gate_vs`` check the levels that the bench applies, so
       they fail only when the operating point itself is moved past the limit. Inner nodes are
       not judged yet (see below).
   * - Bias levels against the slow-corner VDD of 1.08 V
     - at least 0.15 V of headroom
     - 0.918 V at slow leaves 0.162 V for the bias cell (row ``bias_headroom``)
   * - npn13G2 current per emitter
     - 1.5 mA at the fast corner
     - At DC only. With VGGD at VDD, the most that any bias made from VDD can give, Ip at fast
       is 1.013 mA (row ``ndr_peak_per_emitter``). On a nanosecond VS edge the collector
       current is far above the DC peak and breaks the limit at fast (see below).

Measured I-V
------------

The ``ndr_iv`` bench (``benches/ndr_iv.sp``) sweeps the anode of the extracted acs_ndr_1 from 0 to
1.3 V in 2 mV steps with the cathode on VSS, VS at its high level and both bias tracks at 0.85 VDD,
with ngspice's gmin stated as 1e-12 S.
Ip is the greatest anode current, and Vp is its voltage. A peak counts only if the current falls
after it. Vv is the voltage of the least current past the peak, and counts only if the current
rises again after it. The valley current is a few picoamperes, so Vv moves with gmin. The same
deck with its gmin line set to 1e-14 S gives Vv of 0.722, 0.976 and 0.662 V at typ, slow and
fast, so the stated gmin gives the lower and stricter Vv. The bias-line current of a switched element is the current into VGGD with
the anode at the VS high level, where MN2 holds the base near the cathode and MN1 conducts with
its full gate voltage. The bench then sweeps once more with VGGD and VGGL at VDD, for the peak per
emitter.

The figures below are those of ``signoff sim signoff/acslice.toml ndr_iv --corner NAME`` on this
release's layout. ``signoff run signoff/acslice.toml`` judges the same figures in its spec table.

.. list-table:: acs_ndr_1 at the operating point
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Row and limit
   * - VGGD
     - 1.02 V
     - 0.918 V
     - 1.122 V
     - ``mos_gate_vggd``, at most 1.32 V
   * - Vp
     - 0.174 V
     - 0.196 V
     - 0.166 V
     -
   * - Vv
     - 0.690 V
     - 0.916 V
     - 0.638 V
     -
   * - VS high level less 2 Vp
     - 0.652 V
     - 0.608 V
     - 0.668 V
     - ``ndr_vs_above_2vp``, at least 0.1 V
   * - 2 Vv less the VS high level
     - 0.380 V
     - 0.832 V
     - 0.276 V
     - ``ndr_vs_below_2vv``, at least 0.1 V
   * - Ip
     - 15.45 uA
     - 14.23 uA
     - 65.71 uA
     - ``ndr_peak_current``, 10 to 100 uA
   * - Bias-line current, switched
     - 17.22 uA
     - 8.48 uA
     - 30.14 uA
     - ``ndr_bias_current_high``, at most 40 uA
   * - Ip per emitter, VGGD at VDD
     - 189.9 uA
     - 71.5 uA
     - 1013 uA
     - ``ndr_peak_per_emitter``, at most 1500 uA
   * - VDD less VGGD
     - 0.180 V
     - 0.162 V
     - 0.198 V
     - ``bias_headroom``, at least 0.15 V

At A = K the anode current is negative: 2.05 uA at typ, 1.13 uA at slow and 11.73 uA at fast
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

How the point was chosen
------------------------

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
-----------------------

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
