Four-phase inverter chain
=========================

The ``inv_chain`` bench clocks four acs_mobile_inv_1 in a chain, each Y wired straight to the
next A, on the four VS phases of a MOBILE pipeline. Stage k is fed by phase k mod 4, and a fifth
inverter on phase 0 is the last stage's load, with its own Y loaded only by its wiring. No
capacitor is added to what the extracted cells carry. A fixed 20-bit PRBS enters the first stage,
and each stage must hand every bit on while its own input returns to zero, which is the hold
condition of a four-phase pipeline (see :doc:`mobile_inv`, under bistability and hold). The
bench gives the shortest clock period at which the chain passes and the energy per bit of a
stage at that period.

Clock, input and reading
------------------------

Every phase is high for half a period between the midpoints of its edges, and phase k rises k
quarter periods after phase 0. The input takes each bit at the MOBILE levels, 0 and the VS high
level, and changes only in the middle of phase 0's low time, so it is steady while the first
stage decides and holds. A stage is read when the next phase reaches its high level. At that
moment its own input has just returned to zero, and the next stage is deciding on it. A read is
right when Y is a valid level equal to the expected one, the PRBS bit inverted at stages 0 and 2
and the bit itself at stages 1 and 3. A bit is right only when all four stages read right.

.. list-table:: Parameters of inv_chain
   :header-rows: 1
   :widths: 22 18 60

   * - Parameter
     - Value
     - Use
   * - ``vs_high``
     - 1.0 V
     - VS high level, and the input's 1
   * - ``vggl``, ``vggd``
     - 1.6 V, 1.6 V
     - bias lines, the same at every corner, as the bias supply gives them
   * - ``level_0``
     - 0.2 V
     - a valid 0 is at or below it
   * - ``level_1``
     - 0.8 V
     - a valid 1 is at or above it
   * - ``edge``
     - 0.5 ns
     - every VS edge and input edge, the fastest VS edge the library states
   * - ``start``
     - 1 ns
     - phase 0's first rise
   * - ``max_step``
     - 10 ps
     - maximum transient step
   * - period list
     - 20, 16, 12, 10, 8, 6, 4 ns
     - ``set periods`` in the control block, longest first
   * - ``shortest_period``
     - 4 ns
     - periods below it are not tried; the mismatch row sets it to 20 ns, so that each sample
       runs the least stated VS low time alone

The PRBS is PRBS7, x^7 + x^6 + 1, from the seed 1011010 with the output taken from register stage
7, and its first 20 bits are 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0. They hold runs of up to
four equal bits and single bits of both values. ``python3 benches/inv_chain.py --source`` prints
the input source and the bit list that the deck carries, and ``tests/test_inv_chain.py`` holds
the deck to them.

For each period the bench sets the period, resets the circuit, sets qco to 0 on all ten npn13G2
again, since a reset restores the kit's value, and runs 1 ns plus 21 periods. It stops at
the first period with a wrong bit, or after ``shortest_period``. Each stage has its own VS, VGGL
and VGGD source, and each source's power is integrated over the stage's own 20 periods from its
phase's first rise, so that the fifth stage's energy stays out. A run of the whole list is 160300
points, and a run at 20 ns alone 42100.

Figures
-------

``benches/inv_chain.py`` runs after ``benches/npn_qco.py`` on each run's log. It counts the wrong
bits from the reads, holds each count against the deck's own, and fails the run on a missing or
unparsed read or energy, on a transient that ended early, and on a deck that stopped at a
passing period or ran past a failing one.

.. list-table:: Figures of inv_chain
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``wrong_bits_20ns`` and so on
     - bits read wrong at each period tried
   * - ``period_ns``
     - the period before the first one with a wrong bit, or 40 ns, twice the longest period,
       where even 20 ns has a wrong bit
   * - ``energy_vs_fj``
     - energy from VS per bit and stage at ``period_ns``, the four chain stages only
   * - ``energy_vggl_fj``, ``energy_vggd_fj``
     - the same from each bias line

The row ``chain_period`` holds ``period_ns`` to at most 20 ns, the period at which VS is low for
10 ns, the least VS low time the library states. The three energy rows are stretch rows with no
limit. Where no period passes, no energy is printed, and the energy rows read as not measured.

Results
-------

The figures below are those of the sign-off run of this release,
``signoff run signoff/acslice.toml``, on the extracted cells at the operating point of
:doc:`operating_point`. Each corner's log is
``build/signoff/acslice/spec/inv_chain/CORNER/run.log``, and ``benches/inv_chain.py`` prints the
figures to ``post.log`` beside it.

.. list-table:: inv_chain at the operating point (``signoff run signoff/acslice.toml``)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``chain_period``, at most 20 ns
     - 16 ns
     - 12 ns
     - 20 ns
   * - Highest clock rate, one over ``period_ns``
     - 62.5 MHz
     - 83.3 MHz
     - 50 MHz
   * - wrong bits, 20 ns
     - 0
     - 0
     - 0
   * - wrong bits, 16 ns
     - 0
     - 0
     - 8
   * - wrong bits, 12 ns
     - 8
     - 0
     -
   * - wrong bits, 10 ns
     -
     - 8
     -
   * - ``energy_vs_fj``
     - 283.7 fJ
     - 200.1 fJ
     - 365.3 fJ
   * - ``energy_vggl_fj``
     - 58.5 fJ
     - 35.6 fJ
     - 100.2 fJ
   * - ``energy_vggd_fj``
     - 54.2 fJ
     - 32.2 fJ
     - 96.7 fJ
   * - Energy per bit and stage, all three sources
     - 396.4 fJ
     - 267.9 fJ
     - 562.2 fJ

The row ``chain_period`` passes at every corner. The chain hands on all 20 bits at 20 ns at every
corner, the period at which VS is low for 10 ns, the least VS low time that the library states.
At typ and slow it also passes shorter periods, 16 and 12 ns, where VS is low for only 8 and 6 ns.
At fast the chain fails at 16 ns, so 20 ns is the shortest period that works there, and the fast
corner sets the highest clock rate of the chain at 50 MHz. The energies are taken at each corner's
own shortest passing period, so they do not compare one to one across corners.

At each first failing period the wrong bits are the eight 0 bits of the PRBS, the bits on which
stage 0 must latch a 1. At typ and slow stage 0 reads near 0 on all eight (0.033 and 0.024 V), and
the later stages pass the wrong value on. At fast stage 0 misses its 1 on seven of them, and on
the last bit stage 2 reads wrong. At every passing period the least read 1 is 0.964 V or more and
the greatest read 0 is 0.020 V or less.

Time step
---------

``tests/test_bench_steps.py`` reruns the chain at one period with the step halved to 5 ps and
reads it once with the kit's model as shipped, at 10 ps. That test is not part of the sign-off
run, and the table this section gave before was measured on the thin-oxide cells of the first
operating point, so it is dropped. The halving and shipped-model reads of the chain at the present
point are not restated here. No figure of the chain is taken from a shipped-model run.

Comparison with kit cells
-------------------------

The nearest kit equivalent of a self-latching inverter stage is sg13g2_inv_1 followed by
sg13g2_dlhq_1. Their areas come from the kit's ``sg13g2_stdcell.lef`` and their energies from its
typical Liberty, ``sg13g2_stdcell_typ_1p20V_25C.lib`` (tt, 1.2 V, 25 C), both under
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell``. ``python3 scripts/kit_pair.py`` reads them,
with acs_mobile_inv_1's own LEF, and prints the figures.

The kit pair's energy is read from the internal_power tables, in pJ, at their first entry, an
input transition of 18.6 ps and a load of 1 fF. Every bit, the latch's GATE rises and falls with
Q unchanged, and the clock draws C V² for the GATE pin's capacitance at 1.2 V. On a bit that
differs from the one before, the inverter switches, Q follows D through the open latch, and each
of the two changing nets takes half of C V², with C the capacitance of the pin it drives (the
latch's D and the next inverter's A). The PRBS changes on 11 of its 19 bit pairs. Leakage and
wiring are left out.

.. list-table:: MOBILE inverter and the kit pair at typ (figures, not limits)
   :header-rows: 1

   * - Quantity
     - acs_mobile_inv_1
     - sg13g2_inv_1 and sg13g2_dlhq_1
   * - Area
     - 141.5 um² (18.72 by 7.56 um)
     - 36.3 um² (5.4 and 30.8 um²)
   * - Energy per bit and stage
     - 396.4 fJ at 16 ns (VS 283.7, VGGL 58.5, VGGD 54.2 fJ)
     - 38.0 fJ (26.4 fJ of clock every bit, 20.1 fJ on each change)

At typ the MOBILE stage takes 3.9 times the pair's area and about 10 times its energy per bit.
The MOBILE figure comes from the sign-off run above and the pair's from ``scripts/kit_pair.py``.
The MOBILE figure is taken at its shortest passing period. The kit pair's figure does not depend
on the period, since its leakage is left out.
