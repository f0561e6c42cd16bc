Transients and the npn13G2 model
================================

In both stable states of a MOBILE gate one of its two npn13G2 is saturated while VS is high: the
element that has not folded carries its current at an A-K of 20 mV or less, with its base 0.5 to
0.7 V above its collector at the inverter's operating point. With the kit's model card as shipped
(qco of 1e-18), ngspice transients of a saturated npn13G2 do not settle to the model's own DC
solution, and a smaller time step takes them further from it. This page states the rule by which
the project accepts a transient setting, the study that shows the effect, and the one change to the
kit's model that the project's transient benches make.

The rule
--------

A transient setting (the model card and the maximum time step) counts only where two things
hold.

1. A constant-bias transient of a saturated element settles to its DC point within 1 %.
2. Halving the maximum step moves no level by more than 10 mV and no current, energy or time by
   more than 2 %, and changes no decision.

The first test is a property of the model and the step, and the study below settles it for
acs_ndr_1. The second is checked for each figure of each transient bench, which reruns the figure
at one point with the step halved.

The study
---------

``benches/study/run_transient_model.sh`` runs the study. Run ``make -j2`` first. The script
extracts acs_ndr_1 and acs_mobile_inv_1 with ``signoff extract`` and runs two decks on those
netlists at each corner, typ (tt, typ HBT, 25 C, 1.2 V), slow (ss, wcs, 125 C, 1.08 V) and fast
(ff, bcs, -40 C, 1.32 V), in one folder a corner under ``/tmp/study-runs/transient_model``. Each
ngspice run has one thread, and two run at once. The script fails on a non-zero exit, on an error
line in a log, on a wrong row count, on a failed measure, on a transient that ended early, and on
any row whose qco read back from the model is not the value the row states. It then prints every
table below. It is not part of CI. It took 11 and 12.6 minutes in two runs on two cores, which
gave the same figures. Of that, the element deck took 950 to 1063 s and the inverter deck 267 to
331 s of ngspice time.

Element at a constant bias
~~~~~~~~~~~~~~~~~~~~~~~~~~

Deck ``ndr_dc_consistency.sp`` holds acs_ndr_1 with its cathode at 0, its bias at 0.85 VDD (the
gate's VGGL) or 0.70 VDD (its VGGD), VS at 0, and its anode at a fixed A-K of 0.05, 0.1, 0.3 or
0.4 V. At the first two the transistor is saturated, with its base-collector junction
forward-biased by 0.45 to 0.79 V. At the last two the junction is forward-biased by at most
0.53 V (at -40 C), and the transistor is taken as out of saturation. The deck takes the DC
operating point, then a transient at the same constant bias and a maximum step of 10, 1, 0.1 and
0.01 ps, and reads the anode current after 5 ns (2 ns at 0.01 ps). It does this with the kit's
card and again with qco = 0. The tables give the transient's difference from DC with the kit's
card.

.. list-table:: Element at 0.85 VDD bias, kit's card (run_transient_model.sh)
   :header-rows: 1

   * - Corner
     - A-K
     - VBC at DC
     - DC current
     - 10 ps
     - 1 ps
     - 0.1 ps
     - 0.01 ps
     - Steps within 1 %
   * - typ
     - 0.05 V
     - 0.686 V
     - 10.48 uA
     - -21.4 %
     - -66.8 %
     - -92.1 %
     - -100.9 %
     - none
   * - typ
     - 0.1 V
     - 0.640 V
     - 14.46 uA
     - -4.5 %
     - -30.2 %
     - -74.8 %
     - -93.7 %
     - none
   * - typ
     - 0.3 V
     - 0.432 V
     - 11.17 uA
     - -0.00 %
     - -0.01 %
     - -0.10 %
     - -0.54 %
     - all
   * - slow
     - 0.05 V
     - 0.570 V
     - 7.97 uA
     - -15.8 %
     - -59.2 %
     - -91.1 %
     - -104.0 %
     - none
   * - slow
     - 0.1 V
     - 0.526 V
     - 12.36 uA
     - -5.2 %
     - -32.8 %
     - -76.2 %
     - -96.0 %
     - none
   * - slow
     - 0.3 V
     - 0.322 V
     - 11.86 uA
     - -0.01 %
     - -0.10 %
     - -0.96 %
     - -5.53 %
     - 10, 1 and 0.1 ps
   * - fast
     - 0.05 V
     - 0.787 V
     - 49.54 uA
     - -36.6 %
     - -77.3 %
     - -94.5 %
     - -99.5 %
     - none
   * - fast
     - 0.1 V
     - 0.739 V
     - 63.59 uA
     - -6.3 %
     - -36.2 %
     - -77.0 %
     - -94.1 %
     - none
   * - fast
     - 0.3 V
     - 0.531 V
     - 44.63 uA
     - -0.00 %
     - -0.00 %
     - -0.02 %
     - -0.09 %
     - all

.. list-table:: Element at 0.70 VDD bias, kit's card, saturated (run_transient_model.sh)
   :header-rows: 1

   * - Corner
     - A-K
     - VBC at DC
     - DC current
     - 10 ps
     - 1 ps
     - 0.1 ps
     - 0.01 ps
     - Steps within 1 %
   * - typ
     - 0.05 V
     - 0.599 V
     - 0.393 uA
     - -1.6 %
     - -14.1 %
     - -62.9 %
     - -97.7 %
     - none
   * - typ
     - 0.1 V
     - 0.555 V
     - 0.580 uA
     - -0.3 %
     - -2.6 %
     - -21.2 %
     - -55.4 %
     - 10 ps
   * - slow
     - 0.05 V
     - 0.497 V
     - 1.075 uA
     - -4.4 %
     - -30.7 %
     - -80.8 %
     - -106.0 %
     - none
   * - slow
     - 0.1 V
     - 0.454 V
     - 1.667 uA
     - -1.2 %
     - -10.7 %
     - -52.6 %
     - -85.9 %
     - none
   * - fast
     - 0.05 V
     - 0.691 V
     - 0.509 uA
     - -1.4 %
     - -12.0 %
     - -58.0 %
     - -89.9 %
     - none
   * - fast
     - 0.1 V
     - 0.646 V
     - 0.718 uA
     - -0.1 %
     - -1.3 %
     - -11.8 %
     - -36.3 %
     - 10 ps

Out of saturation the kit's card mostly agrees with DC. At A-K 0.4 V every read at either bias
lies within 0.03 % of DC, and at 0.3 V with 0.70 VDD bias within 0.35 %. The one miss out of
saturation is slow at 0.85 VDD and 0.3 V, where the junction is still forward-biased by 0.32 V at
125 C and the 0.01 ps read is 5.5 % low.

With qco = 0 all 96 transient reads (three corners, two biases, four anode voltages, four steps)
lie within 0.001 % of DC. The DC operating point is the same with either card to the six digits
that ngspice prints, and so is the transient's own operating point at time 0. The transient with
the kit's card therefore starts at DC and moves away from it.

Long reads
~~~~~~~~~~

The same deck holds each saturated bias for 200 ns at a 10 ps step. With the kit's card the
current moves further from DC and stays there. It does not creep back.

.. list-table:: Element at 0.85 VDD bias, 200 ns at 10 ps (run_transient_model.sh)
   :header-rows: 1

   * - Corner
     - A-K
     - DC
     - Kit's card at 5 ns
     - at 50 ns
     - at 200 ns
     - qco = 0 at 200 ns
   * - typ
     - 0.05 V
     - 10.48 uA
     - 8.24 uA
     - 7.75 uA
     - 7.75 uA (-26.0 %)
     - 10.48 uA
   * - typ
     - 0.1 V
     - 14.46 uA
     - 13.81 uA
     - 13.52 uA
     - 13.52 uA (-6.5 %)
     - 14.46 uA
   * - slow
     - 0.05 V
     - 7.97 uA
     - 6.72 uA
     - 6.59 uA
     - 6.59 uA (-17.4 %)
     - 7.97 uA
   * - slow
     - 0.1 V
     - 12.36 uA
     - 11.71 uA
     - 11.60 uA
     - 11.60 uA (-6.1 %)
     - 12.36 uA
   * - fast
     - 0.05 V
     - 49.54 uA
     - 31.42 uA
     - 30.45 uA
     - 30.44 uA (-38.6 %)
     - 49.54 uA
   * - fast
     - 0.1 V
     - 63.59 uA
     - 59.61 uA
     - 58.78 uA
     - 58.78 uA (-7.6 %)
     - 63.59 uA

At 0.70 VDD bias the kit's card ends 200 ns 2.8 to 19.3 % below DC, and qco = 0 stays on DC.

Inverter step ladder
~~~~~~~~~~~~~~~~~~~~

Deck ``inv_step_ladder.sp`` runs acs_mobile_inv_1 on its operating point: VGGL 0.85 VDD, VGGD
0.70 VDD, VS from 0 to 1.0 V with 0.5 ns edges (high from 1 ns), A at 0 or 1.0 V, 2 fF on Y and
no fan-out. It reads Y and both base nodes (xdut.bl of the load, xdut.bd of the driver) 5 ns
after VS reaches its high level, and the greater of the two collector peaks, at maximum steps of
10, 5, 2, 1, 0.5, 0.2 and 0.1 ps, with the kit's card and with qco = 0. Each step is compared with
the next in the ladder (a factor of 2, or of 2.5 from 5 to 2 ps and from 0.5 to 0.2 ps) by the
second test of the rule, with Y judged at the 0.2 V and 0.8 V levels.

.. list-table:: Y for A = 0 (run_transient_model.sh)
   :header-rows: 1

   * - Corner, card
     - 10 ps
     - 5 ps
     - 2 ps
     - 1 ps
     - 0.5 ps
     - 0.2 ps
     - 0.1 ps
   * - typ, kit's
     - 0.973 V
     - 0.966 V
     - 0.946 V
     - 0.919 V
     - 0.876 V
     - 0.698 V
     - 0.335 V
   * - typ, qco = 0
     - 0.982 V
     - 0.982 V
     - 0.982 V
     - 0.982 V
     - 0.982 V
     - 0.982 V
     - 0.982 V
   * - slow, kit's
     - 0.982 V
     - 0.978 V
     - 0.962 V
     - 0.934 V
     - 0.871 V
     - 0.283 V
     - 0.261 V
   * - slow, qco = 0
     - 0.987 V
     - 0.987 V
     - 0.987 V
     - 0.987 V
     - 0.987 V
     - 0.987 V
     - 0.987 V
   * - fast, kit's
     - 0.970 V
     - 0.953 V
     - 0.916 V
     - 0.869 V
     - 0.743 V
     - 0.285 V
     - 0.276 V
   * - fast, qco = 0
     - 0.991 V
     - 0.991 V
     - 0.992 V
     - 0.991 V
     - 0.991 V
     - 0.991 V
     - 0.991 V

.. list-table:: Greater collector peak for A = 1.0 V (run_transient_model.sh)
   :header-rows: 1

   * - Corner, card
     - 10 ps
     - 5 ps
     - 2 ps
     - 1 ps
     - 0.5 ps
     - 0.2 ps
     - 0.1 ps
   * - typ, kit's
     - 514 uA
     - 499 uA
     - 463 uA
     - 422 uA
     - 368 uA
     - 283 uA
     - 218 uA
   * - typ, qco = 0
     - 537 uA
     - 538 uA
     - 538 uA
     - 538 uA
     - 538 uA
     - 538 uA
     - 538 uA
   * - slow, kit's
     - 330 uA
     - 321 uA
     - 298 uA
     - 269 uA
     - 229 uA
     - 166 uA
     - 139 uA
   * - slow, qco = 0
     - 342 uA
     - 342 uA
     - 343 uA
     - 343 uA
     - 342 uA
     - 342 uA
     - 342 uA
   * - fast, kit's
     - 919 uA
     - 850 uA
     - 733 uA
     - 641 uA
     - 554 uA
     - 446 uA
     - 367 uA
   * - fast, qco = 0
     - 1051 uA
     - 1052 uA
     - 1053 uA
     - 1054 uA
     - 1054 uA
     - 1053 uA
     - 1054 uA

With qco = 0 every one of the 36 step pairs passes the second test at every corner and input.
No level (Y or a base node) moves by more than 0.3 mV and no peak by more than 0.53 %, and Y
reads 0.982, 0.987 and 0.991 V for A = 0 and 5.5, 3.5 and 8.3 mV for A = 1 at typ, slow and fast.

With the kit's card one pair of 36 passes, typ for A = 0 from 10 to 5 ps. For A = 0 the 1 turns
into an invalid level (between 0.2 and 0.8 V) from 0.5 to 0.2 ps at typ and slow and from 1 to
0.5 ps at fast, and the load's base node falls by about 1 V where it does. For A = 1 Y stays at
its 0, but the collector peak falls by 3 to 28 % at each step of the ladder and the driver's base
node moves by up to 18 mV. At 0.1 ps at typ the greatest load collector current with the kit's
card comes at the first time point (126 uA at 1 fs), before VS has begun to rise. At every step
the kit's card fails the first test (at A-K 0.05 V at every corner and bias), so no step of it
counts, whatever the second test gives.

What the study shows
~~~~~~~~~~~~~~~~~~~~

The study confirms the effect at every corner and at both biases. With the kit's card no maximum
step from 10 to 0.01 ps settles a saturated element to its DC point within 1 %, except 10 ps at
A-K 0.1 V with 0.70 VDD bias at typ and fast, and a smaller step moves the transient further
from DC. With qco = 0 every step passes the first test, and at the inverter's operating point
every step from 10 to 0.1 ps passes the second.

The deviation from the kit's model
----------------------------------

The project's transient benches set qco = 0 on every npn13G2 instance. This departs from the kit's
model card, which has qco = 1e-18 at every corner, and the study above is the reason. It is a
change of one parameter, and the study shows that it passes the first test at every corner and
step. qco scales the epi charge of VBIC's quasi-saturation model, the charge stored in the
collector epi layer, which grows as the internal base-collector junction is forward-biased. It
enters only the charges, never a DC current, so DC analyses are not affected. Every DC figure of
the project (I-V sweeps, load lines, hold rows) is the same with either value, and the study's DC
points agree to every printed digit.

The kit has already switched off another transient-only effect of this model for a time-step
dependence. Its ngspice HBT library (``sg13g2_hbt_mod.lib``) sets ``sw_nqs=0`` in every npn
subcircuit, and the card's non-quasi-static delay is ``td = 'sw_nqs*...'``, so the NQS effect is
off. The kit added that switch after the issue "Signal Amplitude Depends on Simulation Duration
in Ngspice 43 Transient Simulation" in its tracker, where transient results depended on the time
step, and the change that added it ("provide a switch for vbic NQS effect") leaves the effect off
in the ngspice library until the model converges in time-domain simulation.

Applying the setting
~~~~~~~~~~~~~~~~~~~~

Because the card's parameters depend on Nx, ngspice makes one model for each npn13G2 instance and
names it after the instance, for example ``xdut.xq1l:npn13g2_nx_vbic``. Before its first
transient, a deck sets qco on each instance's model::

   foreach npn xdut.xq1l xdut.xq1d
     altermod $npn:npn13g2_nx_vbic qco = 0
   end

The form ``altermod q.$npn.qnpn13g2 ...`` does not work, because ngspice reads
``$npn.qnpn13g2`` as one variable name. After every transient analysis the deck prints
``showmod q : qco``, which lists qco of every VBIC model in the circuit, one model for each
npn13G2 instance.

The setting is checked in every run, because it can be lost without a failed run. Each of these
was tried with ngspice 45 on the kit's library:

- A wrong instance path in ``altermod`` prints ``Error: no such device or model name`` and
  ngspice goes on and exits 0, with the shipped qco in force.
- A second copy of the card after the kit's library is ignored, because each instance takes its
  model from inside the kit's npn13G2 subcircuit.
- ``reset`` restores the shipped qco, so a deck that resets sets it again after.

So every bench prints qco of each npn13G2 instance, and its run fails on a non-zero value, on a
count that differs from the npn13G2 instances in the netlist, or on an ``Error:`` line in the log
that is not a failed measure. The post check ``benches/npn_qco.py``, which signoff runs after each
bench, makes that judgement.

Shipped-model reads
-------------------

Each transient bench and ``acslice cell`` is rerun at one point with the step halved and once with
the kit's card as shipped at a 10 ps step. ``tests/test_bench_steps.py`` does this for every
transient bench, on the deck that ``signoff sim`` ran at that point, and
``tests/test_gate_commands.py`` for the decks that ``acslice cell`` keeps (0.5 ns VS edges). A
decision that differs under the shipped model is a listed miss in ``signoff/pending`` (a
``test:shipped:`` row), and the tests fail on any other. None differs at this point.

.. list-table:: Halved step and shipped-model reads (tests/test_bench_steps.py)
   :header-rows: 1

   * - Bench, corner
     - Figure
     - qco 0, 10 ps
     - qco 0, 5 ps
     - Shipped model, 10 ps
   * - ``mobile_inv``, typ
     - ``y_high_least``
     - 0.9888 V
     - 0.9888 V
     - 0.9850 V
   * - ``mobile_inv``, typ
     - ``y_low_greatest``
     - 0.0041 V
     - 0.0041 V
     - 0.0039 V
   * - ``npn_stress``, fast
     - ``vce_greatest``
     - 1.0613 V
     - 1.0613 V
     - 1.0596 V
   * - ``npn_stress``, fast
     - ``ic_per_emitter_greatest``
     - 1437.6 uA
     - 1438.6 uA
     - 1321.4 uA
   * - ``recovery``, typ
     - ``y_high_least``
     - 0.9888 V
     - 0.9887 V
     - 0.9797 V
   * - ``recovery``, typ
     - ``y_low_greatest``
     - 0.0032 V
     - 0.0032 V
     - 0.0030 V
   * - ``inv_array``, typ
     - ``y_high_least``
     - 0.9947 V
     - 0.9947 V
     - 0.9946 V
   * - ``inv_array``, typ
     - ``y_low_greatest``
     - 0.0032 V
     - 0.0032 V
     - 0.0030 V
   * - ``retention``, slow
     - ``retention_least_ns``
     - 19966 ns
     - 19966 ns
     - 19947 ns
   * - ``inv_hold``, typ
     - ``held_0_end``
     - 0.0217 V
     - 0.0217 V
     - 0.0326 V
   * - ``inv_hold``, typ
     - ``held_1_end``
     - 0.9948 V
     - 0.9948 V
     - 0.9946 V
   * - ``inv_hold``, typ
     - ``held_0_base_offset_mv``
     - 0.004 mV
     - 0.004 mV
     - 12.7 mV
   * - ``inv_hold``, typ
     - ``held_1_base_offset_mv``
     - 585.3 mV
     - 585.3 mV
     - 578.6 mV
   * - ``inv_turnover``, fast
     - ``turnover``
     - 0.7434 V
     - 0.7434 V
     - 0.7348 V
   * - ``inv_chain``, typ, 6 ns
     - wrong bits of 20
     - 0
     - 0
     - 0
   * - ``inv_chain``, typ, 6 ns
     - ``energy_vs_fj``
     - 304.4 fJ
     - 304.7 fJ
     - 268.4 fJ

These reads are those of one run of ``tests/test_bench_steps.py`` on this release's cells (the
test prints each pair as it runs). In one run of ``tests/test_gate_commands.py`` the ``acslice
cell`` reads of the inverter (0.5 ns edges, both inputs, every corner) move by less than 0.01 mV
with the step halved and by at most 0.2 mV with the shipped model, and no decision changes.

Halving the step moves no level by more than 0.13 mV and no current or energy by more than 0.11 %
(0.33 fJ of the chain's 304.4 fJ from VS), and changes no decision. No decision differs under the
shipped model either. Four figures differ under it by more than the halving tolerance: the
collector current per emitter at fast, 8.1 % lower with the shipped model, the chain's energy from
VS at typ, 11.8 % lower, the held 0 at typ, 10.9 mV higher, and the held 0's base offset at typ,
12.7 mV against 0.004 mV, since the shipped model does not settle a saturated transistor on its DC
point. No figure, limit or budget of the kit is taken from a shipped-model run.

The ``retention`` bench runs its first 200 ns at the stated step and the rest at the step that
ngspice takes with ``nostepsizelimit`` (a fiftieth of the run, 2 us). The halving test reaches only
the first part, while the figures at typ and slow are read in the second, so that part is not checked by
halving, and ``signoff/pending`` says so.
