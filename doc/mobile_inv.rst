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
     - MN1 W 0.3 um, L 1.4 um; MN2 W 0.3 um, L 0.13 um; Nx = 1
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

The cell is 15.36 um wide (32 width units) and 7.56 um high, 116.1 um². The kit's sg13g2_inv_1 is
1.44 um by 3.78 um, 5.4 um², so the MOBILE inverter takes about 21 times its area. Its delay and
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

Time step
---------

Every transient of the gate sets qco to 0 on each npn13G2, because the kit's model as shipped
(qco of 1e-18) does not settle to its own DC answer while the transistor is saturated, which it is
in both latched states. The study behind this deviation and the rule that a transient setting must
pass are in :doc:`transient_model`. At a 10 ps maximum step every bench of the gate passes the
rule's halving test, and the test reruns each one at one point at 5 ps
(``tests/test_bench_steps.py``):

The figures of that test, with a read of each at the kit's model as shipped, are tabled in
:doc:`transient_model` under shipped-model reads. No decision differs between the reads, and the
shipped model understates the 1 level by up to 32 mV and the fast-corner collector current per
emitter by 13 %, so no figure, limit or budget of this page is taken from a shipped-model run.

The earlier time-step study of the shipped model (``inv_time_step.sp`` in
``benches/study/run_inv.sh``) ran the schematic gate at 30, 10, 3 and 1 ps. Its levels moved by at
most 5 mV and its collector peaks by up to 5.9 %, which is why it was replaced.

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

At this point the gate latches 1 even with 100 ns edges, as the load line predicts for a VS that
rises slowly. ``acslice cell`` with 10 ns edges on the extracted gate gives 0.909, 0.897 and
0.906 V at typ, slow and fast. At the first point of the design (VGGD at 0.80 VDD, 1.0 um input)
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
which lists qco of every npn13G2 in the circuit. The command fails, naming the log, when that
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
