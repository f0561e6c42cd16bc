MOBILE inverter
===============

acs_mobile_inv_1 is the kit's first MOBILE gate. Two NDR elements of the acs_ndr_1 kind, sized
for the gate, are stacked on the clocked supply VS, the load from VS to Y on the VGGL track and
the driver from Y to VSS on the VGGD track, and one input NMOS from Y to VSS takes A. While VS is
low, Y is low. As VS rises, the series current grows until one element folds into its
high-voltage state. For A = 0 the driver folds and Y rises close to the VS high level. For A = 1
the input branch carries the driver side past the load, the load folds and Y stays low.

.. list-table:: Devices of acs_mobile_inv_1
   :header-rows: 1

   * - Device
     - Kind
     - Anode or drain
     - Bias or gate
     - Cathode or source
     - Size
   * - load (XMN1L, XMN2L, XQ1L)
     - element as acs_ndr_1
     - VS
     - VGGL
     - Y
     - MN1 sg13_hv_nmos (thick oxide), W 0.3 um, L 0.6 um. MN2 sg13_lv_nmos, W 0.3 um,
       L 0.13 um. npn13G2 with Nx = 2.
   * - driver (XMN1D, XMN2D, XQ1D)
     - element as acs_ndr_1
     - Y
     - VGGD
     - VSS
     - MN1 as the load's. MN2 sg13_lv_nmos, W 0.6 um, L 0.13 um. npn13G2 with Nx = 1.
   * - input (XMA)
     - sg13_lv_nmos
     - Y
     - A
     - VSS
     - W 7.5 um, L 0.13 um, drawn as three 2.5 um fingers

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

The cell is 19.20 um wide (40 width units) and 7.56 um high, 145.2 um². The kit's sg13g2_inv_1
is 1.44 um by 3.78 um, 5.4 um², so the MOBILE inverter takes about 27 times its area
(``python3 scripts/kit_pair.py`` reads both areas from the LEF views). Its energy per bit beside
the kit's inverter and latch is given in :doc:`inv_chain`. How the two elements and the input are
placed on the template is described in :doc:`slice_template`.

Every simulated figure on this page comes from one sign-off run of the present cells,
``signoff run signoff/acslice.toml``, on the netlist that
``signoff extract`` writes. Each bench leaves its log in
``build/signoff/acslice/spec/BENCH/CORNER/run.log``, and the mismatch samples in
``CORNER_sample_N`` folders beside it. The judged rows are in ``spec/table.md`` and
``spec/values.csv`` and in ``report.json``.

Operating point
---------------

The gate runs at the kit's operating point, which :doc:`operating_point` states with its limits.
How each lever of it was chosen is in :doc:`operating_point_study`.

.. list-table:: Operating point of the gate
   :header-rows: 1
   :widths: 22 32 46

   * - Quantity
     - Value
     - Reason
   * - VS high level
     - 1.0 V, from the VSH supply
     - inside the VS window of the gate's own curves at every corner (see Decision and swing)
   * - VGGL, VGGD
     - 1.6 V each, fixed at typ, slow and fast, made from a 3.3 V bias supply
     - the hold margin and the decision for A = 0 at fast, as :doc:`operating_point` states.
       The levels do not follow VDD.
   * - Input levels
     - 0 and 1.0 V, the MOBILE levels
     - a gate's input is another gate's output
   * - Output levels
     - 0 at or below 0.2 V, 1 at or above 0.8 V
     - the input turnover of the fan-out plus 50 mV (:doc:`operating_point`, section Signal
       levels). signoff logic, ``acslice cell`` and the swing rows judge these levels.
   * - VS edges
     - 0.5 to 1.0 ns
     - the edges that the benches run (0.5, 0.7 and 1.0 ns). The fastest gives the greatest
       collector current. No edge outside this range is simulated at this point.
   * - VS low time
     - at least 10 ns
     - the ``recovery`` bench clocks the gate with VS low for 10 ns and holds both output levels
       after each at every corner, also in ten mismatch samples (see Mismatch)
   * - Retention
     - 10 us, at typ, slow and fast
     - a stored 1 is a charge state (see Bistability and hold), and the ``retention`` bench
       measures how long it lasts at every corner (see Retention)

The load has two npn13G2 emitters and the driver one. Equal elements on equal bias fold the load
first, because the load's bias is referred to VSS while its cathode is Y. The study of the
operating point finds that only a load of two emitters over a driver of one decides A = 0 right
with both lines at 1.6 V. Since the bias lines are shared by every gate of a row, the balance of
each gate is set by its sizing.

MN1 of both elements is 0.6 um long, short enough that the load's base recharges within the
10 ns VS low time that follows a held 0. The driver's MN2 is twice as wide as the load's, so
that it holds the driver's base down against the stronger MN1 and the gate keeps its second
stable point at slow. The 7.5 um input keeps the input turnover at fast below the 1 level.

Both bias lines are at 1.6 V, so swapping VGGL and VGGD no longer changes what either element
sees. The planted fault ``vggl_vggd_swapped`` therefore can't turn the logic check over at this
point. In the sign-off run no logic item goes from pass to fail under it, and ``signoff/pending``
lists it as a known miss.

Decision and swing
------------------

The ``mobile_inv`` bench latches the gate with A at 0 and at 1.0 V, with VS edges of 0.5, 0.7 and
1.0 ns and a fan-out of three, and reads Y 2 ns after VS reaches its high level. The swing rows
take the least Y for A = 0 (``y_high_least``) and the greatest Y for A = 1 (``y_low_greatest``)
over the three edges.

The same bench sweeps the load's anode with Y at 0, and the driver's anode with VS tied to Y, on
two more instances of the extracted gate. The driver's current is what Y and VS take less what
VGGL gives, since the load's base current enters by VGGL and leaves by both VS and Y. For two
unequal elements the VS window is Vp(load) + Vp(driver) < VS < Vv(load) + Vv(driver).

.. list-table:: Swing and VS window (``mobile_inv``,
   ``signoff run signoff/acslice.toml``)
   :header-rows: 1

   * - Row or figure
     - Limit
     - typ
     - slow
     - fast
   * - ``inv_y_high`` (``y_high_least``)
     - at least 0.8 V
     - 0.989 V
     - 0.991 V
     - 0.985 V
   * - ``inv_y_low`` (``y_low_greatest``)
     - at most 0.2 V
     - 0.0041 V
     - 0.0041 V
     - 0.0046 V
   * - Vp(load) + Vp(driver)
     -
     - 0.390 V
     - 0.462 V
     - 0.326 V
   * - Vv(load) + Vv(driver)
     -
     - 1.406 V
     - 1.834 V
     - 1.260 V
   * - ``inv_vs_above_vp_sum``
     - at least 0.1 V
     - 0.610 V
     - 0.538 V
     - 0.674 V
   * - ``inv_vs_below_vv_sum``
     - at least 0.1 V
     - 0.406 V
     - 0.834 V
     - 0.260 V

Y for A = 0 is least with the fastest edge. With 1.0 ns edges it reads 1.017, 1.011 and 1.024 V
at typ, slow and fast. Y for A = 1 stays under 5 mV with every edge. The VS high level lies
inside the window at every corner, and the window's upper side is closest at fast, 0.260 V above
it. The acs_ndr_1 element alone misses its own window row at fast, where its Vv is 0.544 V
(:doc:`operating_point`, section Measured I-V). The gate's load and driver have their valleys at
0.678 and 0.582 V there.

Bistability and hold
--------------------

In a four-phase pipeline a gate's input returns to 0 while its own VS is still high, so the gate
must hold its state with A at 0. A state is held for as long as VS stays high only where it is a
stable DC point of the gate. With VS high and A at 0, the net current into Y (the load's current
into Y less the driver side's) must fall through zero at or below the 0 level and again at or
above the 1 level. The stable 0 also needs the driver side's peak to stay well above the load's
current into Y once the load has switched, and the hold ratio states that margin.

``inv_bistable`` holds VS at 1.0 V and A at 0, forces Y with a source swept from -0.1 to 1.1 V in
2 mV steps, and counts the zeros at which the net current into Y falls as Y rises. The least is
the stable 0 and the greatest the stable 1. The hold ratio is the driver side's greatest current
from Y = 0 to 0.2 V over the load's current into Y at 0.2 V. The fan-out of three inverters is in
place with its own VS high, because the gate current of its inputs moves the stable points. The
bench then lowers VGGD in 10 mV steps, with the fan-out on the same line, until the held 0 is
lost (no stable point at or below 0.2 V, or a hold ratio under 1), and prints that droop as
``hold_droop_mv``.

A DC load line in Y alone is necessary but not sufficient for hold, because the base nodes of the
two npn13G2 are state variables too. ``inv_hold`` therefore decides in a transient. It latches a
0 with A at 1.0 V as VS rises with a 0.5 ns edge, takes A to 0 with a 0.5 ns edge 2 ns after VS
reaches its high level, and keeps VS high for 1 us after that. A second run latches a 1 with A at
0 and holds it as long. Each run prints where Y ends and when Y crosses the 0 and the 1 level, or
a line saying that it does not. Each base node at the end is judged against its value at the DC
stable point of the held state, taken from a sweep of Y in the same deck. The tolerance is 10 mV,
the level tolerance of the step-halving rule in :doc:`transient_model`.

.. list-table:: Bistability and hold (``inv_bistable``, ``inv_hold``,
   ``signoff run signoff/acslice.toml``)
   :header-rows: 1

   * - Row or figure
     - Limit
     - typ
     - slow
     - fast
   * - ``inv_stable_points``
     - at least 2
     - 2
     - 2
     - 2
   * - ``inv_stable_0``
     - at most 0.2 V
     - 0.022 V
     - 0.016 V
     - 0.028 V
   * - ``inv_stable_1``
     - at least 0.8 V
     - 0.733 V, not met
     - 0.725 V, not met
     - 0.733 V, not met
   * - ``inv_hold_ratio``
     - at least 3
     - 6.70
     - 15.15
     - 3.82
   * - driver side's peak up to 0.2 V
     -
     - 77.76 uA
     - 124.14 uA
     - 64.28 uA
   * - load's current into Y at 0.2 V
     -
     - 11.60 uA
     - 8.20 uA
     - 16.81 uA
   * - ``inv_hold_droop``
     - at least 50 mV
     - 130 mV
     - 280 mV
     - 70 mV
   * - ``inv_held_0``
     - at most 0.2 V
     - 0.022 V
     - 0.016 V
     - 0.028 V
   * - ``inv_held_0_base``
     - at most 10 mV
     - 0.004 mV
     - 0.001 mV
     - 0.001 mV
   * - ``inv_held_1``
     - at least 0.8 V
     - 0.995 V
     - 0.991 V
     - 0.994 V
   * - ``inv_held_1_base``
     - at most 10 mV
     - 585 mV, not met
     - 361 mV, not met
     - 722 mV, not met
   * - load's base at the end of the held 1, and at the stable 1
     -
     - 1.537, 0.952 V
     - 1.334, 0.973 V
     - 1.664, 0.943 V

The gate has two stable points at VS high at every corner. The stable 0 lies within 28 mV of VSS,
and the driver side's peak stays 3.82 times the load's current into Y or more, so a held 0 is a DC
state. In ``inv_hold`` a latched 0 never leaves the 0 level after A falls, and at the end of the
hold Y and both base nodes sit within 4 uV of their values at the stable 0. The held 0 is lost
at fast once VGGD droops by 70 mV, the least margin of the three corners. The section Hold margin
of :doc:`operating_point` turns that droop into a bound on the output resistance of
acs_vgg_bias.

The stable 1 lies at 0.725 to 0.733 V, below the 1 level, so ``inv_stable_1`` fails at every
corner. A latched 1 still ends the 1 us hold at 0.990 V or more and never falls through the 1
level, because charge on the load's base holds it up. That base sits 0.36 to 0.72 V above its
value at the stable 1 at the end of the hold, so ``inv_held_1_base`` fails at every corner while
``inv_held_1`` passes. A held 1 is therefore a charge state, which decays toward the stable 1
while VS stays high, and the library states a retention time for it (see Retention).

Retention
---------

A held 1 is a charge state. Its DC stable point lies below the 1 level at every corner (see
Bistability and hold), so the hold rows fail at every corner, and the library states a retention
time instead of an indefinite hold. The ``retention`` bench latches a 1 with A at 0, keeps VS high
for 100 us and prints the time from VS reaching its high level until Y falls below 0.8 V, or the
run length where Y stays above it.

.. list-table:: Retention of a stored 1 (``retention``,
   ``signoff run signoff/acslice.toml``)
   :header-rows: 1

   * - Corner
     - ``retention``, at least 10000 ns
     - Y at the end of the 100 us run
   * - typ
     - 95437 ns
     - 0.787 V
   * - slow
     - 19966 ns
     - 0.725 V
   * - fast
     - over 99999 ns (Y holds)
     - 0.868 V

Every corner keeps the stated retention time (see Operating point). The shortest measured time,
20.0 us at slow, is 2.0 times it, and by the end of the run Y at slow has settled at its stable
1. The Verilog model (``RETENTION_NS`` of 10000) drives Y to X once VS has stayed high longer than
the stated time. Past its first 200 ns the bench runs at the step that ngspice takes with
``nostepsizelimit``, which the step-halving test does not reach, so the typ and slow figures are
not checked by halving, as ``signoff/pending`` says.

Benches
-------

Every bench runs on the netlist that ``signoff extract`` writes, with VGGL and VGGD at 1.6 V from
ideal sources, the kit's models with qco set to 0 on every npn13G2, a 10 ps maximum step and gmin
of 1e-12 S. Each transient bench prints ``showmod q : qco`` after every transient, and
``benches/npn_qco.py`` runs after each run. It fails the run when a table holds a non-zero qco,
when a table lists a number of models other than the netlist's npn13G2 instances, or on an error
line in the log. Except in ``inv_logic``, ``inv_array`` and ``inv_chain``, Y is loaded by three
inverters of the next phase, whose VS rises a quarter period later, each with 2 fF on its own
output.

.. list-table:: Benches of acs_mobile_inv_1
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - What it does
   * - ``mobile_inv``
     - Latches the gate with A at 0 and at 1.0 V, with VS edges of 0.5, 0.7 and 1.0 ns, reads Y
       2 ns after VS reaches its high level, and sweeps the load and the driver for the VS window
       (see Decision and swing).
   * - ``npn_stress``
     - The same six transients. It reads the collector current of each npn13G2 from its own
       device and divides it by the device's emitters, takes the collector-emitter voltages from
       the ports, and names the device and run of each worst. It also takes the greatest voltage
       from the gate of each thin-oxide device (both MN2 and the input) and each thick-oxide MN1
       to any of its terminals.
   * - ``inv_turnover``
     - Holds A at a level, raises VS with a 0.5 ns edge and reads Y 2 ns after VS is high. It
       steps A from 0 to 1.0 V in 50 mV steps, halves the bracket of the change six times, and
       prints the turnover and its margins to the 0 and 1 levels. The fan-out's VS stays low.
   * - ``retention``
     - Latches a 1 with a 0.5 ns edge and holds VS high for 100 us, at a 10 ps maximum step for
       the first 200 ns and coarser steps after. It prints the time from VS reaching its high
       level until Y falls below 0.8 V, or the run length where Y holds, as
       ``retention_least_ns``.
   * - ``recovery``
     - Clocks the gate through six phases with VS low for 10 ns, A taking 1, 0, 1, 1, 0, 0, so
       that each output level follows each, and reads Y in every phase.
   * - ``inv_array``
     - Latches the nine inverters of acs_mobile_inv_1_array with A at 0 and at 1.0 V, each with
       2 fF on Y, and sweeps its six elements on the gates' bias. With a capacitance-only
       extraction the elements' DC curves can't differ, so ``ip_spread`` catches only an element
       whose peak is lost.
   * - ``inv_logic``
     - Runs the nine vectors of signoff logic (below) at a 10 ps maximum step, then once more at
       5 ps, and reads Y at the end of each judged vector. Its load is the 2 fF of signoff logic.
   * - ``inv_bistable``
     - Sweeps Y with VS high and A at 0, and then lowers VGGD step by step (see Bistability and
       hold).
   * - ``inv_hold``
     - Holds a latched 0 and a latched 1 for 1 us with A at 0 (see Bistability and hold).
   * - ``inv_chain``
     - Clocks four inverters on four VS phases through a 20-bit PRBS (see :doc:`inv_chain`).

.. list-table:: Stress, recovery and array figures
   (``signoff run signoff/acslice.toml``)
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
   * - ``npn_vce``
     - at most 1.4 V
     - 1.050 V
     - 1.041 V
     - 1.061 V
   * - ``npn_current_per_emitter``
     - at most 1500 uA
     - 952 uA
     - 633 uA
     - 1438 uA
   * - ``thin_gate_voltage``
     - at most 1.32 V
     - 1.050 V
     - 1.041 V
     - 1.061 V
   * - ``thick_gate_voltage``
     - at most 3.3 V
     - 1.600 V
     - 1.600 V
     - 1.600 V
   * - ``recovery_y_high``
     - at least 0.8 V
     - 0.989 V
     - 0.991 V
     - 0.983 V
   * - ``recovery_y_low``
     - at most 0.2 V
     - 0.0032 V
     - 0.0030 V
     - 0.0038 V
   * - ``inv_array_y_high``
     - at least 0.8 V
     - 0.995 V
     - 0.996 V
     - 0.994 V
   * - ``inv_array_y_low``
     - at most 0.2 V
     - 0.0032 V
     - 0.0030 V
     - 0.0038 V
   * - ``inv_array_ip_spread``
     - at most 1.02
     - 1.00
     - 1.00
     - 1.00

The greatest collector-emitter voltage is on the driver's npn13G2, with 0.5 ns edges and A at 0, at
every corner. The greatest collector current per emitter is on the load's npn13G2 with A at 1.0 V
at typ and slow, and on the driver's with A at 0 at fast, in each case with 0.5 ns edges
(``npn_stress`` names the device and run). The driver's greatest at typ and slow is 935 and 620 uA
per emitter, and the load's at fast 1415 uA. The driver at fast, 1438 uA, keeps 62 uA from the 1.5
mA budget, and slower edges lower it (1153 uA with 1.0 ns edges). The greatest thin-oxide gate
voltage is MN2 of the driver, whose gate is Y, and it equals the driver's collector-emitter
voltage. The greatest thick-oxide gate voltage is the 1.6 V bias on MN1 at every corner. In
``recovery`` the 1 that follows a 0 reads 0.983 V at fast, 183 mV above the 1 level. Each element
of the array peaks at 44.93, 67.10 and 29.71 uA at typ, slow and fast, the Ip of a single
acs_ndr_1.

Mismatch
--------

The mismatch rows run three benches in the kit's mismatch models at each corner.
``inv_y_high_mismatch`` and ``inv_y_low_mismatch`` judge the swing of ``mobile_inv`` in every one
of 30 samples. ``inv_noise_margin_low_mismatch`` and ``inv_noise_margin_high_mismatch`` take the
input turnover of ``inv_turnover`` (see :doc:`operating_point`, section Signal levels) in the same
30 samples, and judge the mean less three standard deviations of each noise margin. The decision
margin in sigma below is the mean of a noise margin over its standard deviation, both over the 30
samples (the standard deviation with n - 1, which gives the rows' figures).
``recovery_y_high_mismatch`` and ``recovery_y_low_mismatch`` judge the six phases of ``recovery``
in every one of 10 samples, the samples of the chain's ``chain_mismatch`` row (see
:doc:`inv_chain`).

.. list-table:: Mismatch (``signoff run signoff/acslice.toml``)
   :header-rows: 1

   * - Row or figure
     - Limit
     - typ
     - slow
     - fast
   * - ``inv_y_high_mismatch``, least Y for A = 0, 30 samples
     - at least 0.8 V
     - 0.942 V
     - 0.892 V
     - 0.935 V
   * - ``inv_y_low_mismatch``, greatest Y for A = 1, 30 samples
     - at most 0.2 V
     - 0.0044 V
     - 0.0043 V
     - 0.0049 V
   * - ``recovery_y_high_mismatch``, least Y for A = 0 over the six phases, 10 samples
     - at least 0.8 V
     - 0.945 V
     - 0.954 V
     - 0.929 V
   * - ``recovery_y_low_mismatch``, greatest Y for A = 1 over the six phases, 10 samples
     - at most 0.2 V
     - 0.0034 V
     - 0.0031 V
     - 0.0039 V
   * - ``noise_margin_low``, mean and standard deviation, 30 samples
     -
     - 0.466, 0.027 V
     - 0.395, 0.024 V
     - 0.539, 0.044 V
   * - ``noise_margin_high``, mean and standard deviation, 30 samples
     -
     - 0.134, 0.027 V
     - 0.205, 0.024 V
     - 0.061, 0.044 V
   * - Decision margin to the 0 level
     -
     - 17.1 sigma
     - 16.7 sigma
     - 12.3 sigma
   * - Decision margin to the 1 level
     -
     - 4.9 sigma
     - 8.7 sigma
     - 1.4 sigma
   * - ``inv_noise_margin_low_mismatch``, mean less 3 sigma
     - at least 0
     - 0.384 V
     - 0.324 V
     - 0.408 V
   * - ``inv_noise_margin_high_mismatch``, mean less 3 sigma
     - at least 0
     - 0.052 V
     - 0.134 V
     - -0.071 V, not met

Every sample latches both inputs inside the levels at every corner. In ``recovery`` the least 1
at each corner is a 1 that follows a 0 in sample 1, and it reads 0.929 V or more. The margin to
the 1 level is the thin one. At fast it is 1.4 sigma, and three of the 30 samples turn over above
the 1 level, at 0.803, 0.807 and 0.810 V, so those samples decide 1 for an input at 0.8 V, which
is a valid 1. The row ``inv_noise_margin_high_mismatch`` fails at fast and is listed in
``signoff/pending``. No decision margin for a stated yield, beyond 30 samples a corner, is given
at this point.

signoff logic and the inv_logic bench
-------------------------------------

signoff logic simulates acs_mobile_inv_1 on its own deck, which it leaves in
``build/signoff/acslice/models/acs_mobile_inv_1/CORNER/logic.sp``. The deck drives the extracted
gate with the bias, levels and vectors of the gate's ``[[cell]]`` entry in
``signoff/acslice.toml``. The bias is VGGL and VGGD at 1.6 V, A and VS swing from 0 to 1.0 V, and
Y is judged against 0.2 and 0.8 V. There are nine vectors of 60 ns each, and every source moves
across 0.5 ns centred on the start of its vector. Y carries 2 fF. signoff logic runs the kit's
npn13G2 model as shipped (qco of 1e-18) with its own step, and writes its waveforms to
``logic.0.txt`` beside the deck.

``report.json`` holds one verdict for each corner and no levels, so the levels of signoff's side
are read from ``logic.0.txt``, 0.25 ns before each vector ends, just before the next vector's
edges start. The ``inv_logic`` bench runs the same vectors with the same sources, bias, levels and
2 fF load, and reads Y at the same times. It sets qco to 0 on both npn13G2 and runs at a 10 ps
maximum step (54000 points), then again at 5 ps (108000 points). ``halving_move`` is the greatest
change of Y over the eight vectors between the two runs, and ``halving_decisions`` counts the
vectors whose Y changes state. The rows ``logic_vector1_high`` to ``logic_vector8_low`` hold each
level at every corner, and ``logic_halving_move`` (at most 10 mV) and ``logic_halving_decisions``
(none) hold the step.

``scripts/logic_against_bench.py`` compares the two sides after every whole run. It fails when
the two verdicts differ at a corner, or when a level differs by more than 10 mV, unless a row
``compare:logic:acs_mobile_inv_1/CORNER`` in ``signoff/pending`` whose reason starts with
``tool:`` excuses the difference.

.. list-table:: Y at the end of each judged vector, ``inv_logic`` (qco 0, 10 ps), in V
   (``signoff run signoff/acslice.toml``)
   :header-rows: 1

   * - Vector
     - Inputs
     - Expected
     - typ
     - slow
     - fast
   * - 1
     - VS 1, A 0
     - 1
     - 0.9949
     - 0.9959
     - 0.9942
   * - 2
     - VS 0, A 0
     - 0
     - -0.0009
     - -0.0005
     - -0.0012
   * - 3
     - VS 0, A 1
     - 0
     - -0.0003
     - -0.0002
     - -0.0004
   * - 4
     - VS 1, A 1
     - 0
     - 0.0032
     - 0.0030
     - 0.0038
   * - 5
     - VS 0, A 1
     - 0
     - -0.0003
     - -0.0002
     - -0.0004
   * - 6
     - VS 0, A 0
     - 0
     - -0.0009
     - -0.0005
     - -0.0012
   * - 7
     - VS 1, A 0
     - 1
     - 0.9949
     - 0.9959
     - 0.9942
   * - 8
     - VS 0, A 0
     - 0
     - -0.0009
     - -0.0005
     - -0.0012

signoff logic passes acs_mobile_inv_1 at typ, slow and fast ("8 steps agree" in ``report.json``).
Its levels, interpolated linearly from ``logic.0.txt`` at the same times, differ from the bench's
by at most 0.012, 0.002 and 0.008 mV at typ, slow and fast, so the two sides agree well inside the
10 mV bound, and no ``compare:logic`` row is needed. ``scripts/logic_against_bench.py``, run on
that run's ``report.json``, finds the same verdicts on both sides and every level within 10 mV. The
bench's halving figures are 1e-7, 0 and 1e-7 V at typ, slow and
fast, with no decision changed.

The agreement covers Y at the end of each vector only, 59.75 ns after its edges, where both
models have settled. It says nothing about Y in the first nanoseconds after VS rises, which the
other benches read with qco at 0.

Load line against the transient
-------------------------------

``acslice loadline mobile_inv --in BITS [--corner NAME]`` sweeps the extracted gate twice with the
input pattern applied. The load family is a DC sweep of Y from -0.1 to 1.0 V inside a sweep of VS
from 0 to 1.0 V, and the driver side a sweep of Y with VS at its high level. The load's current
into Y is what VS and VGGL give, and the driver side's what Y and VS take less what VGGL gives.
The solver steps VS up from 0, follows the stable Y from Y = 0, and counts a move of more than
0.1 V at one step as a fold. It prints the final Y, the state, the fold, the driver's peak up to
its first fall and the load's greatest current at the Y before the fold, and writes them to
``build/loadline/GATE_inBITS_CORNER.txt``. The state is read by the levels of the operating point.
A final Y at or above 0.8 V is a 1, one at or below 0.2 V is a 0, and one between is X, which
never agrees with the gate's function.

``tests/test_gate_commands.py`` holds the load line's state against the transient of
``acslice cell`` for both inputs at typ, slow and fast with VS edges of 0.1, 0.3 and 1.0 ns, and
its final Y against a plain DC sweep of the whole gate. That test is not part of the sign-off run,
so its figures at this point are not given here. The tables this section gave before were
measured at the first point and are dropped. The transient side at this point is the
``mobile_inv`` bench, which decides both inputs right at every corner (see Decision and swing).

Checking a gate by hand
-----------------------

``acslice cell`` draws the gate, extracts it with ``signoff extract`` and runs one transient for
each input pattern, with 2 fF on Y, qco 0 on both npn13G2, a 10 ps maximum step, VS edges of
``--edge`` ns (0.01 to 10, by default 0.5, the fastest stated edge) and Y read 2 ns after VS
reaches its high level. It prints the truth table and writes it to
``build/cell/GATE_CORNER_EDGEns.txt``::

    $ build/cmake/acslice cell mobile_inv --corner slow --edge 0.5

The command exits with 1 when a row differs from the gate's function. ``signoff extract`` matches
the layout against the committed CDL, so run ``make views`` after you change the generator. Each
pattern's deck and log stay in ``build/cell/GATE_CORNER_EDGEns/inBITS``, so you can rerun one with
ngspice by hand. After each transient the command runs ``benches/npn_qco.py`` on the run folder
and fails, naming the log, on the same conditions as a bench run. Both ``acslice cell`` and
``acslice loadline`` check the gate name, ``--in``, ``--edge``, the corner and the tools before
they write anything, and a failed run leaves no table or prediction behind.

Time step
---------

Every transient of the gate sets qco to 0 on each npn13G2, because the kit's model as shipped
(qco of 1e-18) does not settle to its own DC answer while the transistor is saturated, which it is
in both latched states. The study behind this deviation and the rule that a transient setting must
pass are in :doc:`transient_model`. DC figures of ``inv_bistable`` and of the VS window do not
depend on qco or on the step.

Inside the sign-off run only ``inv_logic`` halves its own step (see signoff logic and the
inv_logic bench). The halving test of the other benches and their reads with the kit's model as
shipped are in ``tests/test_bench_steps.py``, which is not part of the sign-off run, and the table
of them in :doc:`transient_model`, section Shipped-model reads, was measured at the first point.
Those checks are not restated for this point here. The decision runs of the operating point study
were repeated with the step halved and with the shipped model (:doc:`operating_point_study`,
section Time step and the shipped model).

The first operating point
-------------------------

The gate was first drawn with thin-oxide MN1 of W 0.3 um, L 1.4 um in both elements, VGGL at
0.85 VDD, VGGD at 0.70 VDD, a 3 um input and one emitter in the load. At that point the gate had
one stable point between the 0 and 1 levels at every corner, and it failed the hold condition.
This page formerly tabled three studies of that point: the bias and input study and the
slow-edge study (``inv_sizing.sp`` and ``inv_slow_edge.sp`` in ``benches/study/run_inv.sh``), and
the time-step study of the shipped model (``inv_time_step.sp``). They ran the schematic gate with
the kit's model as shipped at steps the rule in :doc:`transient_model` does not accept, and they
describe a point the cell no longer has, so their tables are dropped. The DC hold study of that
point (``benches/study/run_hold.sh``) is dropped for the same reason. The study that chose the
present point is :doc:`operating_point_study`.
