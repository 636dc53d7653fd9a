Results
=======

The figures below come from one run of ``.ci/run`` on a clean clone of commit 551217a, with ``JOBS=2`` on an 8-core machine that was running another characterisation at the same time. The code of the package, decks and flows at that commit is the code that this page describes. Where a figure comes from another run, that run is named beside it.

Sign-off
--------

``signoff run signoff/aged-sense.toml`` ended SIGNOFF PASS with lock, liberty, logic, arcs, reference and faults passed.

=======================================  =========  =======
figure                                   value      limit
=======================================  =========  =======
``kit_median_error_tt_plain_pct``        7.39       25
=======================================  =========  =======

The first run of the spine, with a step share of 0.02, gave 8.61% for the same figure, so the finer step moved the median by about a percentage point.

Cells and arcs
--------------

Both cells mirror the kit netlist with every device within 1%. Functions and arcs equal the kit's. ``build/arcs/CELL.kitdiff`` holds only ``equal`` and ``arc both`` lines for both cells.

==============================  ======  ==========================  ==================
cell                            arcs    tables (state and edge)     final grid
==============================  ======  ==========================  ==================
``sky130_fd_sc_hd__inv_8``      1       2                           10 slews, 10 loads
``sky130_fd_sc_hd__a21oi_1``    3       10                          10 slews, 7 loads
==============================  ======  ==========================  ==================

In the a21oi_1 run, the B1 state with the largest delay also had the largest transition at each of the 140 entries, so each merged B1 table is one state's run entry by entry.

Refinement
----------

Refinement added three slews to both cells and three loads to inv_8. Both axes of inv_8 reached their 10 points in the first pass, so the second pass could add nothing. The table lists the probes whose miss was larger than the full accuracy bound of 5% or 2 ps, which is twice the refinement bound.

=========  ====  =======================================  ======================================
cell       pass  probes past 5% or 2 ps                   worst
=========  ====  =======================================  ======================================
inv_8      1     5 of 72                                  delay 25.7% (4.3 ps) at 1.5 ns, 12.0 fF
inv_8      2     1 of 108                                 delay 6.0% (41 ps) at 1.5 ns, 548 fF
a21oi_1    1     1 of 72                                  A1 delay 6.3% (4.0 ps) at 988 ps, 0.5 fF
a21oi_1    2     0 of 90                                  none
=========  ====  =======================================  ======================================

The last interval of the inv_8 load axis, from 290 fF to 1035 fF, was one of four intervals that missed in the first pass, with room for three. At 1.5 ns slew and 548 fF its bilinear delay is 639 ps against 680 ps simulated. This entry is written to the library as it is. signoff arcs passed at its own point between grid points, and the held-out bench, which would judge and leave out such an arc, is not built yet (row ``unbuilt:checks:heldout``).

Convergence
-----------

``tests/convergence.test`` ran both cells at a step share of 0.0025 and ``reltol`` 1e-3 against half of each.

=========  =====  ================  ==============================================================
cell       moves  worst move (ps)   where
=========  =====  ================  ==============================================================
inv_8      16     0.049             A rising transition at 1.5 ns slew, 0.5 fF
a21oi_1    80     0.176             B1 falling delay, A1=1 and A2=0, at 1.5 ns slew, 0.5 fF
=========  =====  ================  ==============================================================

Both are below the 0.2 ps or 0.5% of the test.

Pin capacitance
---------------

The inv_8 A capacitance is 16.45 fF rising and 16.45 fF falling. Gate area times the oxide capacitance of each model bin gives 16.29 fF (8 x 0.65 x 0.15 um² at 4.148 nm and 8 x 1.0 x 0.15 um² at 4.23 nm), so the measurement is 1.0% above the hand value, within the 10% of ``pincap-hand`` in ``tests/flow.test``.

Budget
------

``tclsh flows/budget.tcl`` read the measurement files of the run. It times the model load with one run of the arc deck that holds only an operating point, and takes that load from each run's wall time.

==========================  ====  ==========  ===========  ===========
cell                        runs  transients  seconds      s/transient
==========================  ====  ==========  ===========  ===========
``inv_8``                   5     382         178.8        0.399
``a21oi_1``                 5     886         196.0        0.192
==========================  ====  ==========  ===========  ===========

The model load took 5.3 s. A run is one ngspice process, so each cell loaded the models five times (first pass, pin capacitance, two probe passes and the second table pass). inv_8 costs more a transient because its loads reach 1.04 pF.

=============================================  ===========
step of the run                                wall time
=============================================  ===========
``make JOBS=2`` (both cells, fresh corner)     204 s
``.ci/run`` with ``JOBS=2``                    337 s
=============================================  ===========

``make`` was timed on the same clone just before ``.ci/run``, which runs it again. The convergence test took most of the rest.

The projection for six cells at two corners counts the 54 tables of the design. The a21oi_1 run needed 89 transients a table with its probes and pin capacitance, and both cells averaged about 0.3 s a transient. The fresh corner then takes about 54 x 89 x 0.3 s, or 24 core-minutes, plus 36 model loads of 5.3 s, about 27 core-minutes in all. An aged corner reuses the axes and skips the probes, about 22 core-minutes. On two cores the two corners take about 25 minutes, and the suite and signoff add about 5, so CI is projected at about 30 minutes, below the 40 minutes at which the fixed sample of the design applies. The other four cells are larger than these two (o211ai_4 has 32 devices), so the next issue measures the budget again.
