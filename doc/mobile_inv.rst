MOBILE inverter
===============

acs_mobile_inv_1 is the kit's first MOBILE gate. Two acs_ndr_1 elements are stacked on the
clocked supply VS, the load from VS to Y on the VGGL track and the driver from Y to VSS on the
VGGD track, and one input NMOS from Y to VSS takes A. While VS is low, Y is low. As VS rises, the
series current grows until one element folds into its high-voltage state. For A = 0 the driver
folds and Y rises close to the VS high level. For A = 1 the input branch carries the driver side
past the load, the load folds and Y stays low.

.. list-table:: Devices of acs_mobile_inv_1
   :header-rows: 1

   * - Device
     - Kind
     - Anode or drain
     - Bias or gate
     - Cathode or source
     - Size
   * - load (XMN1L, XMN2L, XQ1L)
     - the acs_ndr_1 element
     - VS
     - VGGL
     - Y
     - MN1 sg13_hv_nmos W 0.3 um, L 2.0 um; MN2 sg13_lv_nmos W 0.3 um, L 0.13 um; Nx = 1
   * - driver (XMN1D, XMN2D, XQ1D)
     - the acs_ndr_1 element
     - Y
     - VGGD
     - VSS
     - as the load
   * - input (XMA)
     - sg13_lv_nmos
     - Y
     - A
     - VSS
     - W 3.0 um, L 0.13 um, drawn as three 1.0 um fingers

.. list-table:: Ports of acs_mobile_inv_1
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - A
     - Metal2
     - input, at MOBILE levels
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

The cell is 15.84 um wide (33 width units) and 7.56 um high, 119.8 um². The kit's sg13g2_inv_1 is
1.44 um by 3.78 um, 5.4 um², so the MOBILE inverter takes about 22 times its area. The figures
on the rest of this page were measured on the first drawn inverter, whose two MN1 were thin-oxide
sg13_lv_nmos of W 0.3 um, L 1.4 um, in a cell of 32 width units. They stand until the gate is
characterised again at the thick-oxide operating point. Its delay and
energy have not been compared with the kit's cells yet. How the two elements and the input are
placed on the template is described in :doc:`slice_template`.

Operating point
---------------

The gate keeps the element's operating point (:doc:`operating_point`) with one change: the
driver's bias is lower than the load's.

.. list-table:: Operating point of the gate
   :header-rows: 1
   :widths: 22 32 46

   * - Quantity
     - Value
     - Reason
   * - VS high level
     - 1.0 V
     - the element's operating point
   * - VGGL
     - 0.85 VDD
     - the element's operating point
   * - VGGD
     - 0.70 VDD: 0.84 V at typ, 0.756 V at slow, 0.924 V at fast
     - makes the load the stronger element, so that the driver folds first for A = 0
   * - Input levels
     - 0 and 1.0 V, the MOBILE levels
     - a gate's input is another gate's output
   * - VS edges
     - 0.5 to 1.0 ns
     - faster edges drive the collector current per emitter toward 1.5 mA at fast (1.54 mA with
       0.1 ns edges in the sizing study), and the first point of the design lost the decision for
       A = 0 with edges of 10 ns and more (see below)
   * - VS low time
     - at least 10 ns
     - the base nodes recover only through the weak MN1 (fifth review, I1); the ``recovery``
       bench holds both histories at 10 ns, and a run at 5 ns, not committed, held at every
       corner too
   * - Output levels
     - 0 at or below 0.2 V, 1 at or above 0.8 V
     - the levels that signoff logic, ``acslice cell`` and the swing rows judge
   * - Retention
     - 10 us
     - a stored 1 stays above 0.8 V for 17.5 us at slow (``retention`` bench)

The bias and input study and the slow-edge study below ran the kit's model as shipped (qco of
1e-18) at a 10 ps step, a setting that the rule in :doc:`transient_model` does not accept. Their
figures chose the point and are first-look figures only, and ``signoff/pending`` holds their rerun
with qco 0.

The bias and input study (``inv_sizing.sp`` in ``benches/study/run_inv.sh``, schematic, 2 fF on
Y, Y read at 6 ns) sweeps VGGD from 0.70 to 0.80 VDD and the input from 1.0 to 3.0 um, with A at
0, at 0.8 V (a degraded high) and at 1.0 V, and VS edges from 0.1 to 3 ns. At the chosen point:

.. list-table:: Chosen point in the bias and input study (run_inv.sh)
   :header-rows: 1

   * - Corner
     - Y for A = 0
     - Y for A = 0.8 V
     - Y for A = 1.0 V
     - Greatest collector peak
     - Y for A = 0, bias lines swapped
   * - typ
     - 0.989 to 0.995 V
     - 0.008 V
     - 0.005 V
     - 0.894 mA (0.1 ns)
     - 0.053 to 0.057 V
   * - slow
     - 0.983 to 0.996 V
     - 0.005 V
     - 0.003 V
     - 0.635 mA (0.1 ns)
     - 0.035 to 0.039 V
   * - fast
     - 0.993 to 0.994 V
     - 0.012 V
     - 0.007 to 0.008 V
     - 1.542 mA (0.1 ns), 1.373 mA (0.3 ns)
     - 0.033 to 0.034 V

The schematic alone does not show how narrow the window is, since on the schematic VGGD at 0.80
VDD still gives 0.872 V or more for A = 0. The extraction does, as the next paragraph says.

Equal elements on equal bias always fold the load first, because the load's bias is referred to
VSS while its cathode is Y (fourth review, O4). The imbalance is made by the bias lines, which
every gate of a row shares, and not by sizing. With VGGL and VGGD swapped, A = 0 latches 0, which
the fault ``vggl_vggd_swapped`` relies on. The bias window is narrow. The first point of this
design (VGGD at 0.80 VDD and a 1.0 um input) latched for A = 0 on the schematic but not on the
extracted layout, where 0.3 fF from the load's base to VSS alone turned the decision over, and
the fifth review found it held only about 25 mV of bias offset. VGGD at 0.70 VDD with the 3.0 um
input is the review's proposal, and the one the benches sign off.

Decision and load line
----------------------

The driver's DC peak current is under 2 uA at its bias, but the collector current through the
stack while VS rises is hundreds of microamperes. The collector-base capacitance of each npn13G2
couples the moving collector into a base node that only the weak MN1 feeds, and the npn13G2
multiplies that current by its beta. At typ, for A = 0, the driver's peak is 0.614 uA at
Y = 0.135 V, while the load can give 6.7 uA at the Y where the path folds, so the driver folds at
VS = 0.72 V and Y jumps up (``acslice loadline mobile_inv --in 0 --corner typ``).

The jump does not reach a stable 1. At VS high with A = 0 the gate has one DC stable point, at
0.768, 0.725 and 0.794 V at typ, slow and fast, between the 0 and 1 levels, so the load line
states X there. The transient reads 0.94 to 0.97 V 2 ns after VS is high, a level held by charge
above that stable point, so the load line and the transient disagree for A = 0 at every corner
and edge. The gate is not bistable at VS high, which the hold rows below judge.

The load's base current enters by VGGL and leaves by both VS and Y, so a sweep that takes the
load's current from the VS source alone, or the driver's from the Y source alone, mixes the two
elements. Such a sweep, tried while this point was chosen, predicted 0 for A = 0 at typ and slow
and found no stable point at fast. ``acslice loadline`` and the ``mobile_inv`` bench count the
VGGL current for this reason.

Bistability and hold
--------------------

In a four-phase pipeline a gate's input returns to 0 while its own VS is still high, so the gate
must hold its state with A at 0. A state is held for as long as VS stays high only where it is a
stable DC point of the gate. With VS high and A at 0, the net current into Y (the load's current
into Y less the driver side's) must fall through zero at or below the 0 level and again at or
above the 1 level. The stable 0 also needs the driver side's peak to stay well above the load's
current into Y once the load has switched, and the hold ratio states that margin.

``inv_bistable`` holds VS at 1.0 V and A at 0, forces Y with a source swept from -0.1 to 1.1 V
in 2 mV steps, and counts the zeros at which the net current into Y falls as Y rises. The least
is the stable 0 and the greatest the stable 1. The load's current into Y is what VS and VGGL give
the gate, because the load's base current enters by VGGL and leaves by both VS and Y. The driver
side's current is the load's less the net current, so it includes the gate current of the
fanout's inputs. The hold ratio is the driver side's greatest current from Y = 0 to 0.2 V over
the load's current into Y at 0.2 V. The three fanout inverters are in place with their own VS
high, because at the stable point the currents at Y are tens of picoamperes and the gate current
of the fanout's inputs moves it, by 35 mV at fast (see the study table below).

A DC load line in Y alone is necessary but not sufficient for hold, because the base nodes of the
two npn13G2 are state variables too. A base that MN1 no longer feeds keeps its charge for
microseconds, and while it does, Y can sit far from every DC stable point and still look settled.
``inv_hold`` therefore decides in a transient. It latches a 0 with A at 1.0 V as VS rises with a 0.5 ns edge,
takes A to 0 with a 0.5 ns edge 2 ns after VS reaches its high level, and keeps VS high for 1 us
after that. A second run latches a 1 with A at 0 and holds it as long. Each run prints where Y
ends, and when Y crosses the 0 and the 1 level after A falls (the same instant in the run with A
at 0), or a line saying that it does not. Each base node at the end of the run is judged against
its value at the DC stable point of the held state, the least for a held 0 and the greatest for a
held 1, taken from a sweep of Y in the same deck ahead of the transients. The tolerance is 10 mV,
the level tolerance of the step-halving rule, since a smaller offset can't be told from step
error. ``inv_hold`` sets qco to 0 on every npn13G2 and prints the value after each transient, and
``benches/npn_qco.py`` checks it after each run.

.. list-table:: Bistability and hold figures (``signoff sim signoff/acslice.toml BENCH --corner NAME``)
   :header-rows: 1

   * - Row or figure
     - Limit
     - typ
     - slow
     - fast
   * - ``inv_stable_points``
     - at least 2
     - 1, not met
     - 1, not met
     - 1, not met
   * - ``inv_stable_0``
     - at most 0.2 V
     - 0.761 V, not met
     - 0.724 V, not met
     - 0.759 V, not met
   * - ``inv_stable_1``
     - at least 0.8 V
     - 0.761 V, not met
     - 0.724 V, not met
     - 0.759 V, not met
   * - ``inv_hold_ratio``
     - at least 3
     - 0.077, not met
     - 0.507, not met
     - 0.049, not met
   * - driver side's peak up to 0.2 V
     -
     - 0.614 uA
     - 1.873 uA
     - 0.734 uA
   * - load's current into Y at 0.2 V
     -
     - 7.99 uA
     - 3.70 uA
     - 15.02 uA
   * - ``inv_held_0``
     - at most 0.2 V
     - 0.678 V, not met
     - 0.688 V, not met
     - 0.688 V, not met
   * - held 0 above 0.2 V after A falls
     -
     - 0.59 ns
     - 20.4 ns
     - 0.44 ns
   * - ``inv_held_1``
     - at least 0.8 V
     - 0.995 V
     - 0.992 V
     - 0.994 V
   * - ``inv_held_0_base``
     - at most 10 mV
     - 71.5 mV, not met
     - 35.1 mV, not met
     - 67.0 mV, not met
   * - ``inv_held_1_base``
     - at most 10 mV
     - 639 mV, not met
     - 530 mV, not met
     - 691 mV, not met
   * - ``inv_hold`` run time, elapsed
     -
     - 142 s
     - 165 s
     - 179 s

The gate as it stands fails the DC rows at every corner, and the rows stand open in
``signoff/pending``. The net current into Y has one stable point, near 0.76 V at typ and fast and
0.72 V at slow, so with A at 0 neither a valid 0 nor a valid 1 is a DC state. At 0.2 V the load
gives 2 to 20 times the driver side's peak into Y. A latched 0 leaves the 0 level within a
nanosecond of A falling at typ and fast (20 ns at slow) and rises toward that point, which it has
not reached 1 us later. A latched 1 stays above 0.99 V for the whole hold, but only because the
load's base floats 0.5 to 0.7 V above its DC value (1.535 against 0.895 V at typ). The held-1
level passes while its base row fails, and the ``retention`` bench measures how long that charge
lasts.

``inv_hold`` runs two transients of 1.0035 us at a 10 ps maximum step, 100370 points each. With the
step halved to 5 ps at typ and at fast (a copy of the deck with ``max_step`` at 5p, run by
``signoff sim`` in 297 and 293 s), every level and base offset moves by less than 0.1 mV, the
crossing time by at most 0.009 %, and no row changes its verdict. DC figures of ``inv_bistable``
do not depend on qco or on the step.

Read once with the kit's model as shipped (a copy of the deck without the qco loop, at 10 ps),
``inv_hold`` reaches the same verdict in every row at every corner. These figures differ by more
than the halving tolerance at one corner or more:

.. list-table:: inv_hold with qco at 0 and with the kit's qco, 10 ps (signoff sim, each corner)
   :header-rows: 1

   * - Figure
     - typ, qco 0 / shipped
     - slow, qco 0 / shipped
     - fast, qco 0 / shipped
   * - held 0 above 0.2 V after A falls
     - 0.587 / 0.611 ns
     - 20.41 / 19.05 ns
     - 0.435 / 0.479 ns
   * - Y of the held 1 when A falls in the held 0
     - 0.907 / 0.892 V
     - 0.896 / 0.883 V
     - 0.947 / 0.907 V
   * - ``inv_held_1_base``
     - 639.2 / 629.6 mV
     - 530.4 / 524.9 mV
     - 690.5 / 674.3 mV

The held levels agree within 1 mV and the held-0 base offsets within 0.1 mV. No row takes its
figure from the shipped model.

``test_hold_ratio_against_the_load_line`` in ``tests/test_hold_benches.py`` holds the hold ratio
at typ against the driver's peak and the load family that ``acslice loadline`` sweeps with its
own deck, without fanout (0.0769 from both, within 5 %).
``test_stable_1_against_a_free_operating_point`` in the same file holds the stable
1 at typ against a plain operating point of the extracted gate with Y free, which gives 0.76089 V
against the bench's 0.76084 V. The sixth review found a single stable point at
0.765, 0.724 and 0.775 V in a plain DC check, which one fanout inverter on Y reproduces. The DC hold
study (``benches/study/run_hold.sh``) gives:

.. list-table:: Free Y at VS high with A at 0, and the driver side at Y = 0.7 V (run_hold.sh)
   :header-rows: 1

   * - Corner
     - No fanout
     - One inverter
     - Three inverters
     - Driver side, VS high
     - Driver side, VS at 0
   * - typ
     - 0.7681 V
     - 0.7654 V
     - 0.7609 V
     - 0.050 nA
     - 5.83 nA
   * - slow
     - 0.7245 V
     - 0.7244 V
     - 0.7242 V
     - 0.574 nA
     - 16.4 nA
   * - fast
     - 0.7946 V
     - 0.7757 V
     - 0.7595 V
     - 0.013 nA
     - 7.40 nA

``acslice loadline mobile_inv --in 0`` puts the same point at 0.7678, 0.7245 and 0.7942 V, within
0.4 mV of the free Y with no fanout, which is the load line's own fixture. The review's 0.625,
0.595 and 0.63 V came from a driver sweep with VS at 0, which counted the load's substrate current
as the driver's (the last column of the table). At the stable point the load gives only tens of
picoamperes at typ, so that current alone moved the zero down by 0.13 to 0.17 V.

Time step
---------

Every transient of the gate sets qco to 0 on each npn13G2, because the kit's model as shipped
(qco of 1e-18) does not settle to its own DC answer while the transistor is saturated, which it is
in both latched states. The study behind this deviation and the rule that a transient setting must
pass are in :doc:`transient_model`. At a 10 ps maximum step every bench of the gate passes the
rule's halving test, which ``tests/test_bench_steps.py`` runs on each at one point at 5 ps.

The figures of that test, with a read of each at the kit's model as shipped, are tabled in
:doc:`transient_model` under shipped-model reads. No decision of the benches on this page
differs between the reads, and the shipped model understates the 1 level by up to 32 mV and the
fast-corner collector current per emitter by 13 %, so no figure, limit or budget of this page is
taken from a shipped-model run. The four-phase chain of :doc:`inv_chain` is the exception: with
the shipped model every stage of it latches 0.

The earlier time-step study of the shipped model (``inv_time_step.sp`` in
``benches/study/run_inv.sh``) ran the schematic gate at 30, 10, 3 and 1 ps. Its levels moved by at
most 5 mV, but its collector peaks moved by up to 5.9 % and did not settle as the step shrank,
which the study in :doc:`transient_model` explains.

The slow-edge study (``inv_slow_edge.sp`` in ``run_inv.sh``, schematic, A = 0) reads Y 2 ns after
VS reaches its high level:

.. list-table:: Y for A = 0 against the VS edge (run_inv.sh)
   :header-rows: 1

   * - VS edge
     - typ
     - slow
     - fast
   * - 1 ns
     - 0.987 V
     - 0.980 V
     - 0.993 V
   * - 10 ns
     - 0.965 V
     - 0.948 V
     - 0.968 V
   * - 100 ns
     - 0.923 V
     - 0.878 V
     - 0.927 V

At this point the schematic gate reads 1 even with 100 ns edges. ``acslice cell --edge 10`` on
the extracted gate, with qco 0, gives 0.931, 0.915 and 0.955 V at typ, slow and fast, and its
kept decks rerun with the step halved move by less than 0.02 mV. At the first point of the design (VGGD at 0.80 VDD, 1.0 um input)
a 10 ns edge at slow and a 30 ns edge at typ and fast latched 0. The library states edges of at
most 1.0 ns, which these studies cover with margin.

Benches
-------

Every bench runs on the netlist that ``signoff extract`` writes, with VGGL at 0.85 VDD, VGGD at
0.70 VDD, the kit's models with qco set to 0 on every npn13G2, a 10 ps maximum step and gmin of
1e-12 S. Each transient bench prints ``showmod q : qco`` after every transient, and
``benches/npn_qco.py`` runs after each run: it fails the run when a table holds a non-zero qco,
when a table lists a number of models other than the netlist's npn13G2 instances, or on an error
line in the log. Y is loaded by
three inverters of the next phase, whose VS rises a quarter period later, each with 2 fF on its
own output.

.. list-table:: Benches of acs_mobile_inv_1
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - What it does
   * - ``mobile_inv``
     - Latches the gate with A at 0 and at 1.0 V, with VS edges of 0.5, 0.7 and 1.0 ns, and
       reads Y 2 ns after VS reaches its high level. It then sweeps the load's anode with Y at
       0, and the driver's anode with VS tied to Y, on two more instances. The driver's current
       is what Y and VS take less what VGGL gives, since the load's base current enters by VGGL
       and leaves by both. For two unequal elements the VS window is
       Vp(load) + Vp(driver) < VS < Vv(load) + Vv(driver), which is 2 Vp < VS < 2 Vv for equal
       ones.
   * - ``npn_stress``
     - The same six transients. It reads the collector current of each npn13G2 from its own
       device (``@q.xdut.xq1l.qnpn13g2[ic]``) and the collector-emitter voltages from the ports,
       and names the device and run of each worst.
   * - ``retention``
     - Latches a 1 with a 0.5 ns edge and holds VS high for 100 us, 10 ps steps for the first
       200 ns and coarser ones after. It prints the time at which Y falls below 0.8 V, or the run
       length where Y holds, as ``retention_least_ns``.
   * - ``recovery``
     - Clocks the gate through six phases with VS low for 10 ns, A taking 1, 0, 1, 1, 0, 0, so
       that each output level follows each, and reads Y in every phase.
   * - ``inv_array``
     - Latches the nine inverters of acs_mobile_inv_1_array with A at 0 and at 1.0 V, and sweeps
       its six elements on the gates' bias. With a capacitance-only extraction the elements' DC
       curves can't differ, so ``ip_spread`` catches only an element whose peak is lost.
   * - ``inv_logic``
     - Runs the nine vectors of signoff logic (below) with qco at 0 and a 10 ps maximum step,
       then once more at 5 ps, and reads Y at the end of each judged vector. Its load is the
       2 fF of signoff logic, not the fan-out of the other benches.
   * - ``inv_bistable``
     - Holds VS at 1.0 V and A at 0 and sweeps Y from -0.1 to 1.1 V, with the fanout's VS high.
       It counts the stable points of the net current into Y, prints the least and the greatest
       with the base nodes at each, and the hold ratio at 0.2 V (see Bistability and hold).
   * - ``inv_hold``
     - Latches a 0 with A at 1.0 V and takes A to 0, and latches a 1 with A at 0, each held for
       1 us with VS high and qco at 0. It prints where Y ends, its crossings of 0.2 and 0.8 V,
       and the greater offset of the two base nodes from their DC stable point.

.. list-table:: Bench figures with qco 0 (``signoff run signoff/acslice.toml --only spec``)
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
   * - ``inv_y_high``
     - at least 0.8 V
     - 0.907 V
     - 0.896 V
     - 0.947 V
   * - ``inv_y_low``
     - at most 0.2 V
     - 0.007 V
     - 0.005 V
     - 0.009 V
   * - ``inv_vs_above_vp_sum``
     - at least 0.1 V
     - 0.688 V
     - 0.638 V
     - 0.712 V
   * - ``inv_vs_below_vv_sum``
     - at least 0.1 V
     - 0.208 V
     - 0.490 V
     - 0.108 V
   * - ``npn_vce``
     - at most 1.4 V
     - 0.995 V
     - 0.997 V
     - 1.054 V
   * - ``npn_current_per_emitter``
     - at most 1500 uA
     - 537 uA
     - 342 uA
     - 1052 uA
   * - ``recovery_y_high``
     - at least 0.8 V
     - 0.891 V
     - 0.890 V
     - 0.947 V
   * - ``recovery_y_low``
     - at most 0.2 V
     - 0.005 V
     - 0.003 V
     - 0.008 V
   * - ``inv_y_high_mismatch`` (30 samples)
     - at least 0.8 V
     - 0.841 V
     - 0.793 V, not met
     - 0.887 V
   * - ``inv_y_low_mismatch`` (30 samples)
     - at most 0.2 V
     - 0.007 V
     - 0.006 V
     - 0.010 V
   * - ``retention``
     - at least 10000 ns
     - not judged
     - 17522 ns
     - over 99999 ns (Y holds)
   * - ``inv_array_y_high``
     - at least 0.8 V
     - 0.936 V
     - 0.935 V
     - 0.968 V
   * - ``inv_array_y_low``
     - at most 0.2 V
     - 0.005 V
     - 0.003 V
     - 0.008 V

``tests/test_mobile_second.py`` holds three of these figures against runs of the schematic netlist
measured with ngspice's own meas, with qco 0 as in the benches: the swing at typ (0.964 and
0.006 V against the bench's 0.907 and 0.007 V, within 0.1 and 0.05 V), the collector peak at typ
against the peak current of the VS source, which feeds only the load's collector (649 uA against
537 uA, within 30 %), and the retention at slow from one plain transient at a 0.1 ns step
(13.9 us against 17.5 us, within 40 %). The schematic's input has one drain where the layout has three fingers, so its leakage and
retention differ, and the bounds are set to catch a factor of two, not to match.

The window's upper side at fast, 0.108 V, is the row with least margin. Under the kit's mismatch
models one of 30 samples at slow holds Y for A = 0 below the stated 0.8 V (0.793 V), though
above half the VS high level, so ``inv_y_high_mismatch`` stands open in ``signoff/pending``. With
the shipped model two samples fell short there (the least 0.759 V), and the same row held two
samples below 0.8 V at typ with the single-finger input drawn before, so its margin is thin. Y
for A = 1 stays at most 0.010 V in every sample. The driver's Vv at 0.70
VDD is 0.518, 0.574 and 0.47 V at typ, slow and fast, and its Ip 0.61, 1.85 and 0.73 uA, well
under the element's 10 uA target at 0.85 VDD.

signoff logic and the inv_logic bench
-------------------------------------

signoff logic simulates acs_mobile_inv_1 on its own deck, which it leaves in
``build/signoff/acslice/models/acs_mobile_inv_1/CORNER/logic.sp``. The deck drives the extracted
gate with the bias, levels and vectors of the gate's ``[[cell]]`` entry in
``signoff/acslice.toml``. The bias is VGGL at 0.85 VDD and VGGD at 0.70 VDD, and A and VS swing
from 0 to 1.0 V. There are nine vectors of 60 ns each, and every source moves across 0.5 ns
centred on the start of its vector. Y carries 2 fF. The deck runs ``tran 1e-09 5.4e-07 0 1e-08``
with gear integration, reltol 1e-3 and trtol 0.5, on the kit's npn13G2 model as shipped (qco of
1e-18), so its maximum step is 10 ns. It writes its waveforms to ``logic.0.txt`` beside the deck.

The report that signoff writes, ``report.json``, holds one verdict for each corner (such as
``acs_mobile_inv_1/typ/verilog/Y``, "8 steps agree") and no levels. The levels of signoff's
side are therefore read from ``logic.0.txt``. signoff's documentation does not say when in a
vector it samples Y. The comparison reads Y 0.25 ns before each vector ends, just before the next
vector's edges start. In signoff's waveforms Y moves by at most 0.08 mV over the second half of
every judged vector, so any sample in that half gives the same level.

The ``inv_logic`` bench runs the same vectors with the same sources, bias, levels and 2 fF load,
and reads Y at the same times. It sets qco to 0 on both npn13G2 and runs at a 10 ps maximum step
(54000 points), then again at 5 ps (108000 points). It prints Y at the end of each judged vector
from the first run, and two halving figures. ``halving_move`` is the greatest change of Y over
the eight vectors between the two runs, and ``halving_decisions`` counts the vectors whose Y
changes state (0 at or below 0.2 V, 1 at or above 0.8 V, or neither). The spec rows
``logic_vector1_high`` to ``logic_vector8_low`` hold each level at every corner, and
``logic_halving_move`` (at most 10 mV) and ``logic_halving_decisions`` (none) hold the step.

``scripts/logic_against_bench.py`` compares the two sides after every whole run (``make
signoff``, and so ``make test``) and after ``make sim``. It reads signoff's verdict at each corner
from ``report.json`` and signoff's Y from ``logic.0.txt``. The bench's Y at each corner comes from
``spec/values.csv`` of the same run, since ``report.json`` keeps only the worst corner of each
row. The script checks that worst value against the table. The bench passes at a corner when
every level row holds there. The script fails when the two verdicts differ at a corner, or when
a level differs by more than 10 mV, the limit that the halving rule sets for a level. Only a row
``compare:logic:acs_mobile_inv_1/CORNER`` in ``signoff/pending`` whose reason starts with
``tool:`` excuses such a difference, and then the bench stands in for signoff logic at that
corner. A row with no difference under it fails, as does a missing report, section, corner,
vector, waveform or value, and any value that does not parse.

.. list-table:: Y at the end of each judged vector, signoff logic (kit model as shipped, 10 ns
   step) and inv_logic (qco 0, 10 ps), in V (``signoff run signoff/acslice.toml --only
   logic,spec``, then ``python3 scripts/logic_against_bench.py build/signoff/acslice/report.json``)
   :header-rows: 1

   * - Vector
     - Inputs
     - Expected
     - typ, signoff
     - typ, inv_logic
     - slow, signoff
     - slow, inv_logic
     - fast, signoff
     - fast, inv_logic
   * - 1
     - VS 1, A 0
     - 1
     - 0.9951
     - 0.9951
     - 0.9960
     - 0.9960
     - 0.9944
     - 0.9944
   * - 2
     - VS 0, A 0
     - 0
     - -0.0054
     - -0.0055
     - -0.0035
     - -0.0035
     - -0.0065
     - -0.0065
   * - 3
     - VS 0, A 1
     - 0
     - -0.0006
     - -0.0006
     - -0.0003
     - -0.0003
     - -0.0022
     - -0.0022
   * - 4
     - VS 1, A 1
     - 0
     - 0.0055
     - 0.0055
     - 0.0035
     - 0.0035
     - 0.0083
     - 0.0083
   * - 5
     - VS 0, A 1
     - 0
     - -0.0006
     - -0.0006
     - -0.0003
     - -0.0003
     - -0.0022
     - -0.0022
   * - 6
     - VS 0, A 0
     - 0
     - -0.0053
     - -0.0053
     - -0.0035
     - -0.0035
     - -0.0064
     - -0.0064
   * - 7
     - VS 1, A 0
     - 1
     - 0.9951
     - 0.9951
     - 0.9960
     - 0.9960
     - 0.9944
     - 0.9944
   * - 8
     - VS 0, A 0
     - 0
     - -0.0054
     - -0.0055
     - -0.0035
     - -0.0035
     - -0.0065
     - -0.0065

Both sides pass at typ, slow and fast, and no level differs by more than 0.02 mV, so
``signoff/pending`` holds no ``compare:logic`` row. The bench's halving figures are 1e-9, 0 and
8e-9 V at typ, slow and fast, with no decision changed. A stated run of the same ``run.sp`` decks
with the qco setting taken out, so with the kit's model as shipped at 10 ps, gave levels within
0.29, 0.25 and 1.29 mV of the bench at typ, slow and fast, and no decision changed. It is not
part of ``make test``.

The agreement covers Y at the end of each vector only, 59.75 ns after its edges, where both
models have settled. It says nothing about Y in the first nanoseconds after VS rises, which the
other benches read with qco at 0 and :doc:`transient_model` compares with the shipped model.

Checking a gate by hand
-----------------------

``acslice cell`` draws the gate, extracts it with ``signoff extract`` and runs one transient for
each input pattern, with 2 fF on Y, a 10 ps maximum step, VS edges of ``--edge`` ns (0.01 to 10,
by default 0.5, the fastest stated edge) and Y read 2 ns after VS reaches its high level. It
prints the truth table and writes it to ``build/cell/GATE_CORNER_EDGEns.txt``::

    $ build/cmake/acslice cell mobile_inv --corner slow --edge 0.5
    acs_mobile_inv_1 at slow (ss, 1.08 V, 125 C), VS edge 0.5 ns
    A  Y (V)   Y  expected
    0  0.945   1  1
    1  0.003   0  0
    every row is as mobile_inv says

The command exits with 1 when a row differs. ``signoff extract`` matches the layout against the
committed CDL, so run ``make views`` after you change the generator. Each pattern's deck and log
stay in ``build/cell/GATE_CORNER_EDGEns/inBITS``, so you can rerun one with ngspice by hand.

Each transient sets qco = 0 on both npn13G2 of the gate, by instance name, before it starts, as
every transient of the project does. After the transient the deck prints ``showmod q : qco``,
which lists qco of every npn13G2 in the circuit. The command then runs ``benches/npn_qco.py`` on
the run folder, the check that follows every bench run, and fails, naming the log, when that
table is missing or cannot be read, when it holds a value other than 0, when its count differs
from the npn13G2 instances of the extracted netlist, or when the log has an error line. A wrong
instance name prints an error and leaves the shipped qco in place, and ngspice still exits with 0,
so these checks are what catch it.

At the default edge each transient is 3.1 ns long, which is 310 points at the 10 ps step. The
10 ps step passes the project's rule for a transient setting. Halving it to 5 ps moves Y by
at most 0.03 mV and changes no state, at every corner, for both inputs, with 0.5 ns edges. The
same decks with the kit's model as shipped (qco of 1e-18) at 10 ps give the same states, and
move the 1 by up to 20 mV at fast.

.. list-table:: Y 2 ns after VS is high, 0.5 ns edges (``test_cell_step_halved``, ``test_cell_with_the_shipped_model``)
   :header-rows: 1

   * - Corner
     - A
     - qco = 0, 10 ps (V)
     - qco = 0, 5 ps (V)
     - shipped qco, 10 ps (V)
   * - typ
     - 0
     - 0.9432
     - 0.9432
     - 0.9362
   * - typ
     - 1
     - 0.0055
     - 0.0055
     - 0.0055
   * - slow
     - 0
     - 0.9446
     - 0.9446
     - 0.9385
   * - slow
     - 1
     - 0.0035
     - 0.0035
     - 0.0035
   * - fast
     - 0
     - 0.9722
     - 0.9722
     - 0.9519
   * - fast
     - 1
     - 0.0083
     - 0.0083
     - 0.0083

``acslice loadline mobile_inv --in 1 [--corner typ]`` sweeps the extracted gate twice with the
input pattern applied. The load family is a DC sweep of Y from -0.1 to 1.0 V inside a sweep of VS
from 0 to 1.0 V, and the driver side a sweep of Y with VS at its high level. The load's current
into Y is what VS and VGGL give, and the driver side's what Y and VS take less what VGGL gives.
The driver side does not depend on VS, but with VS at 0 the load's npn13G2 has its
base-collector junction forward, and its parasitic substrate transistor takes about 6 nA to VSS.
A driver sweep at VS = 0 counted that current as the driver's, and since the gate's net current
near its stable point at VS high is only a few nanoamperes, it put the final Y 0.13 to 0.17 V low.
The solver then steps VS up from 0, follows the stable Y from Y = 0, and counts a move of more
than 0.1 V at one step as a fold. It prints the final Y, the state, the fold, the driver's peak
up to its first fall and the load's greatest current at the Y before the fold, and writes them to
``build/loadline/GATE_inBITS_CORNER.txt``. A level with no stable point inside the sweep stops
it with a message. The state is read by the specification's levels, as the truth table of
``acslice cell`` is. A final Y at or above 0.8 V is a 1, one at or below 0.2 V is a 0, and one
between is X, which never agrees with the gate's function.

Both commands check the gate name, ``--in``, ``--edge``, the corner and the tools before they
write anything, and a failed run leaves no table or prediction behind.

``tests/test_gate_commands.py`` holds the load line's final Y against a plain ngspice DC sweep of
the whole extracted gate, with VS swept from 0 to 1.0 V in 5 mV steps and Y left free. Each point
of that sweep starts from the one before, so it follows the branch from Y = 0 as the solver does.
All six cases agree within 10 mV.

.. list-table:: Final Y at VS high, from ``test_final_y_against_a_dc_sweep_of_the_gate``
   :header-rows: 1

   * - Corner
     - A
     - Load line (V)
     - DC sweep (V)
   * - typ
     - 0
     - 0.7678
     - 0.7681
   * - typ
     - 1
     - 0.0055
     - 0.0055
   * - slow
     - 0
     - 0.7245
     - 0.7245
   * - slow
     - 1
     - 0.0035
     - 0.0035
   * - fast
     - 0
     - 0.7942
     - 0.7947
   * - fast
     - 1
     - 0.0083
     - 0.0082

With A = 0 the gate has one stable point at VS high, between the 0 and 1 levels, so the load line
names X at every corner. The transient still reads a 1 2 ns after VS is high (0.941 to 0.973 V),
a level held by charge above that stable point. The same test compares the load line with the
transient for both inputs at typ, slow and fast with VS edges of 0.1, 0.3 and 1.0 ns. The nine
cases with A = 1 agree, and the nine with A = 0 are listed misses on the pending list. The driver
peak of ``acslice loadline`` at typ (0.6144 uA) is held within 2 % against a sweep of the
schematic acs_ndr_1 element alone on the driver's bias, measured with ngspice's own meas
(0.6144 uA). That sweep shares no split of the gate's currents with the command, so it would have
caught the uncounted VGGL current, which gave 0.593 uA.
