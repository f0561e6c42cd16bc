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
     - 1.7 V, 1.6 V
     - bias lines, the same at every corner, as a bias supply above VDD gives them
   * - ``level_0``
     - 0.2 V
     - a valid 0 is at or below it
   * - ``level_1``
     - 0.6 V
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
     - 40, 20, 16, 12, 10, 8, 6, 4 ns
     - ``set periods`` in the control block, longest first

The PRBS is PRBS7, x^7 + x^6 + 1, from the seed 1011010 with the output taken from register stage
7, and its first 20 bits are 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0. They hold runs of up to
four equal bits and single bits of both values. ``python3 benches/inv_chain.py --source`` prints
the input source and the bit list that the deck carries, and ``tests/test_inv_chain.py`` holds
the deck to them.

For each period the bench sets the period, resets the circuit, sets qco to 0 on all ten npn13G2
again, since a reset restores the kit's value, and runs 1 ns plus 21 periods. It stops at
the first period with a wrong bit. Each stage has its own VS, VGGL and VGGD source, and each
source's power is integrated over the stage's own 20 periods from its phase's first rise, so
that the fifth stage's energy stays out. A run of the whole list is 244400 points.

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
   * - ``wrong_bits_40ns`` and so on
     - bits read wrong at each period tried
   * - ``period_ns``
     - the period before the first one with a wrong bit; twice the longest period where even
       that one fails
   * - ``energy_vs_fj``
     - energy from VS per bit and stage at ``period_ns``, the four chain stages only
   * - ``energy_vggl_fj``, ``energy_vggd_fj``
     - the same from each bias line

The row ``chain_period`` holds ``period_ns`` to at most 20 ns, the period at which VS is low for
10 ns, the least VS low time the library states. The three energy rows are stretch rows with no
limit. Where no period passes, no energy is printed, and the energy rows read as not measured.

Results
-------

The figures below were made by ``signoff sim signoff/acslice.toml inv_chain --corner NAME`` on the
cells as drawn on this branch, whose MN1 is the thin-oxide sg13_lv_nmos of 0.3/1.4 um in both
elements, with Nx 2 in the load. The bench's bias of 1.7 and 1.6 V is above the 1.32 V gate limit
of that device, and is meant for the thick-oxide MN1 that the operating point moves to, so these
figures show the bench working, not the gate at its final point.

.. list-table:: inv_chain on the extracted cells of this branch
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``chain_period``, at most 20 ns
     - 4 ns
     - 80 ns, not met
     - 40 ns, not met
   * - wrong bits, 40 ns
     - 0
     - 20
     - 0
   * - wrong bits, 20 ns
     - 0
     -
     - 20
   * - wrong bits, 16 to 4 ns
     - 0 at each
     -
     -
   * - ``energy_vs_fj``
     - 1247.4 fJ
     - not measured
     - 5917 fJ
   * - ``energy_vggl_fj``
     - 73.0 fJ
     - not measured
     - 829.1 fJ
   * - ``energy_vggd_fj``
     - 71.8 fJ
     - not measured
     - 1301.1 fJ
   * - ``signoff sim`` run time, elapsed
     - 262 s
     - 118 s
     - 146 s

At slow every read of the 40 ns run is a 0 (the greatest Y is 12 mV), so every stage latches 0
whatever its input. At fast the chain passes at 40 ns and reads every bit wrong at 20 ns. At typ
the chain passes at every period of the list, so 4 ns is the shortest period tried, not the
shortest that works. The VS energy hardly depends on the period, 1.251 pJ a stage and bit at
40 ns and 1.247 pJ at 4 ns at typ. Almost all of it is drawn in the first nanosecond after VS
rises, when the load's npn13G2, which the bias line has driven into saturation while VS was low,
takes about 2 mA from VS (a probe of the 20 ns run at typ). The bias lines draw their current
throughout, so their energy grows with the period, from 73.0 and 71.8 fJ at 4 ns to 975.1 and
866.5 fJ at 40 ns for VGGL and VGGD at typ.

At typ, where every period runs, ``signoff sim`` took 262 and 329 s in two runs on one core, each
with another simulation beside it, inside the 6 minutes a corner may take.

Time step
---------

``tests/test_bench_steps.py`` reruns the chain at typ at its shortest passing period, 4 ns, with
the step halved to 5 ps, and compares every read, its state, the count of wrong bits and the
three energies. It then reads the same period once with the kit's model as shipped, at 10 ps.

.. list-table:: inv_chain at typ and 4 ns (tests/test_bench_steps.py)
   :header-rows: 1

   * - Figure
     - qco 0, 10 ps
     - qco 0, 5 ps
     - Shipped model, 10 ps
   * - wrong bits
     - 0
     - 0
     - 20
   * - greatest move of a read from 10 ps
     -
     - 0.018 mV
     - 0.983 V
   * - ``energy_vs_fj``
     - 1247.4 fJ
     - 1248.2 fJ
     - 1292.1 fJ
   * - ``energy_vggl_fj``
     - 73.0 fJ
     - 73.0 fJ
     - 116.4 fJ
   * - ``energy_vggd_fj``
     - 71.8 fJ
     - 71.8 fJ
     - 36.7 fJ

Halving the step moves no read by more than 0.02 mV and no energy by more than 0.06 %, and
changes no state. With the kit's model as shipped every stage latches 0, whatever its input, so
the 40 reads that are a 1 with qco 0 read 0 and all 20 bits are wrong. The test took 382 s with
the ``signoff sim`` run it starts from. That decision differs from the one with qco 0 and stands as a listed
miss in ``signoff/pending``. It is the largest effect of the shipped model on any bench so far,
and no figure of the chain is taken from a shipped-model run.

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
     - 130.6 um² (17.28 by 7.56 um)
     - 36.3 um² (5.4 and 30.8 um²)
   * - Energy per bit and stage
     - 1392 fJ at 4 ns (VS 1247, VGGL 73, VGGD 72 fJ)
     - 38.0 fJ (26.4 fJ of clock every bit, 20.1 fJ on each change)

On the cells of this branch the MOBILE stage takes 3.6 times the pair's area and about 37 times
its energy per bit at typ, most of it the VS current into the saturated load as VS rises.
