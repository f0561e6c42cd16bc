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
     - the period before the first one with a wrong bit, the shortest period tried where none
       has a wrong bit, or 40 ns, twice the longest period, where even 20 ns has a wrong bit
   * - ``energy_vs_fj``
     - energy from VS per bit and stage at ``period_ns``, the four chain stages only
   * - ``energy_vggl_fj``, ``energy_vggd_fj``
     - the same from each bias line

The row ``chain_period`` holds ``period_ns`` to at most 20 ns, the period at which VS is low for
10 ns, the least VS low time the library states. The three energy rows are stretch rows with no
limit. Where no period passes, no energy is printed, and the energy rows read as not measured.

The row ``chain_mismatch`` runs the bench in ten samples of the kit's mismatch models at typ, slow
and fast, with ``shortest_period`` set to 20 ns, so that each sample tries the 20 ns period
alone. It holds ``wrong_bits_20ns`` to 0 in every sample. Each sample leaves its log in
``CORNER_shortest_period_20n_sample_N`` beside the corner's own folder.

Results
-------

The figures below are those of one sign-off run of the present cells,
``signoff run signoff/acslice.toml``, on the extracted cells at the
operating point of :doc:`operating_point`. Each corner's log is
``build/signoff/acslice/spec/inv_chain/CORNER/run.log``, and ``benches/inv_chain.py`` prints the
figures to ``post.log`` beside it.

.. list-table:: inv_chain at the operating point
   (``signoff run signoff/acslice.toml``)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``chain_period``, at most 20 ns
     - 6 ns
     - 4 ns, the shortest tried
     - 6 ns
   * - Highest clock rate, one over ``period_ns``
     - 166.7 MHz
     - 250 MHz or more
     - 166.7 MHz
   * - wrong bits, 20 ns
     - 0
     - 0
     - 0
   * - wrong bits, 16 ns
     - 0
     - 0
     - 0
   * - wrong bits, 12 ns
     - 0
     - 0
     - 0
   * - wrong bits, 10 ns
     - 0
     - 0
     - 0
   * - wrong bits, 8 ns
     - 0
     - 0
     - 0
   * - wrong bits, 6 ns
     - 0
     - 0
     - 0
   * - wrong bits, 4 ns
     - 7
     - 0
     - 7
   * - ``energy_vs_fj``
     - 304.4 fJ
     - 216.0 fJ
     - 400.4 fJ
   * - ``energy_vggl_fj``
     - 53.6 fJ
     - 28.1 fJ
     - 71.2 fJ
   * - ``energy_vggd_fj``
     - 58.9 fJ
     - 29.0 fJ
     - 81.4 fJ
   * - Energy per bit and stage, all three sources
     - 416.9 fJ
     - 273.1 fJ
     - 553.0 fJ

The row ``chain_period`` passes at every corner. At every corner the chain hands on all 20 bits at
each period of the list from 20 ns, where VS is low for 10 ns, down to 6 ns. At typ and fast it
fails at 4 ns, where VS is low for 2 ns. At slow it passes 4 ns as well, the shortest period of the
list, and no shorter one is tried. The periods below 20 ns are run without mismatch. The least VS
low time that the library states is 10 ns, the one that ``chain_mismatch`` checks (see
Mismatch). The energies are taken at each corner's own shortest passing period, so they do not
compare one to one across corners.

At 4 ns the chain reads 7 bits wrong at typ and at fast. At typ six of them are 0 bits that follow
a 1, on which stages 0 and 2 must latch a 1 and read 0.755 to 0.787 V, just under the 1 level. The
seventh is bit 7 (counting the first bit as 0), a 1 that follows a 0, where stages 1 and 3 read
0.787 and 0.791 V. At fast stage 0 misses its 1 on the same six 0 bits (0.22 to 0.79 V), and on bit
18, a 0 that follows a 0, stage 2 reads 0.235 V where it must latch a 1. At every passing period
the least read 1 is 0.939 V (slow, 4 ns) and the greatest read 0 is 0.037 V (fast, 6 ns).

Mismatch
--------

.. list-table:: chain_mismatch, ten samples a corner at 20 ns
   (``signoff run signoff/acslice.toml``)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``chain_mismatch``, wrong bits in any sample, at most 0
     - 0
     - 0
     - 0
   * - Least read 1 over the ten samples
     - 0.985 V
     - 0.992 V
     - 0.978 V
   * - Greatest read 0 over the ten samples
     - 0.031 V
     - 0.020 V
     - 0.039 V

Every sample hands on all 20 bits at every corner. The samples carry the same mismatch seeds as
those of the ``recovery_y_high_mismatch`` and ``recovery_y_low_mismatch`` rows (:doc:`mobile_inv`,
section Mismatch).

Outside the sign-off, a copy of the bench was run directly in ngspice on the same extracted
netlist. At 20 ns it handed on every bit in samples 11 to 30 at typ, slow and fast, and in
samples 1 to 10 at fast with the step halved to 5 ps. That run is not part of the sign-off and is
not a CI check.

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
     - 145.2 um² (19.20 by 7.56 um)
     - 36.3 um² (5.4 and 30.8 um²)
   * - Energy per bit and stage
     - 416.9 fJ at 6 ns (VS 304.4, VGGL 53.6, VGGD 58.9 fJ)
     - 38.0 fJ (26.4 fJ of clock every bit, 20.1 fJ on each change)

At typ the MOBILE stage takes 4.0 times the pair's area and about 11 times its energy per bit.
The MOBILE figure comes from the sign-off run above and the pair's from ``scripts/kit_pair.py``.
The MOBILE figure is taken at its shortest passing period. The kit pair's figure does not depend
on the period, since its leakage is left out.
