Operating point study
=====================

acs_mobile_inv_1 is drawn with a thick-oxide MN1 in both elements, and its bias lines come from
a bias supply above VDD. This study chose that operating point. It measures the gate, as
``signoff extract`` writes it, at the chosen point below and moves one lever at a time around it.
The figures are those of one run of the study, ``benches/study/run_op_point.py``, made when the
cell was drawn at the chosen point. The cell has since been resized (MN1 0.6 um long in both
elements, the driver's MN2 0.6 um wide and a 7.5 um input, see :doc:`mobile_inv`), so that a 1
that follows a held 0 latches within the least VS low time in the kit's mismatch samples. The
tables below describe the chosen point, not the drawn cell, and they were not run again.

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
and prints whether it uses the netlist as drawn or a copy with the chosen point's devices. On the
present cell it uses a copy, since the drawn MN1 lengths, driver MN2 width and input width differ
from the chosen point's. Each other point is a copy of the extracted netlist in which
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
