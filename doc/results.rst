Results
=======

The figures below come from one run of ``.ci/run`` on a clean clone of commit 429cca8, with ``JOBS=2`` on an 8-core machine that ran nothing else of ours at the time. The code of the package, decks and flows at that commit is the code that this page describes. Where a figure comes from another run, that run is named beside it.

Sign-off
--------

``signoff run signoff/aged-sense.toml`` ended SIGNOFF OPEN. Lock, logic, arcs (159 of 159 items), reference and faults (both planted faults caught) passed. Liberty passed 21 of its 22 items. The open item is OpenSTA's Warning 1210 on the ebufn_2 ``three_state_disable`` group, which the design writes with delay tables only, and it stands in ``signoff/pending`` as a ``tool:`` row. ``checks/opensta_read.tcl`` read the same library with no other warning.

=======================================  =========  =======
figure                                   value      limit
=======================================  =========  =======
``kit_median_error_tt_plain_pct``        11.31      25
=======================================  =========  =======

The run of the first two cells alone, at commit 551217a, gave 7.39% for the same figure.

Cells and arcs
--------------

Every cell mirrors the kit netlist with every device within 1%. Every function and three-state condition equals the kit's, and every kit arc has its counterpart.

==============================  ======  ==========  ==================
cell                            arcs    tables      final grid
==============================  ======  ==========  ==================
``sky130_fd_sc_hd__inv_8``      1       2           10 slews, 10 loads
``sky130_fd_sc_hd__a21oi_1``    3       10          10 slews, 7 loads
``sky130_fd_sc_hd__mux2i_1``    3       12          7 slews, 7 loads
``sky130_fd_sc_hd__xnor2_1``    2       8           7 slews, 7 loads
``sky130_fd_sc_hd__ebufn_2``    3       6           8 slews, 7 loads
``sky130_fd_sc_hd__o211ai_4``   4       16          10 slews, 9 loads
==============================  ======  ==========  ==================

These differences from the kit's tt Liberty are expected and stay in ``build/arcs/CELL.kitdiff`` as ``when`` lines. The kit writes the two senses of each non-unate arc without ``when``, and we write one group for each side state with its condition.

==============================  ====  ================  ===================
cell                            pin   sense             our ``when``
==============================  ====  ================  ===================
``sky130_fd_sc_hd__xnor2_1``    A     negative_unate    ``!B``
``sky130_fd_sc_hd__xnor2_1``    A     positive_unate    ``B``
``sky130_fd_sc_hd__xnor2_1``    B     negative_unate    ``!A``
``sky130_fd_sc_hd__xnor2_1``    B     positive_unate    ``A``
``sky130_fd_sc_hd__mux2i_1``    S     negative_unate    ``!A0&A1``
``sky130_fd_sc_hd__mux2i_1``    S     positive_unate    ``A0&!A1``
==============================  ====  ================  ===================

The kit also writes transition tables of zero for the ebufn_2 disable arcs, and we write none.

Merged states
-------------

For each unate arc with several states, the run was searched for entries where the state with the largest delay is not the state with the largest transition. The merged tables of a21oi_1 B1 (140 entries) and o211ai_4 B1 and C1 (180 entries each) take both from one state at every entry. mux2i_1 A0 and A1 take them from different states at all 49 entries of each edge. At 10 ps and 0.5 fF, A0 rising takes its delay from the state A1=1 and its transition from A1=0. Their merged NLDM tables are therefore not any one run's.

Three-state arcs
----------------

The ebufn_2 disable delays, taken at the lightest load, are listed below. Every row of both tables is flat across load within the convergence bound.

==============  ===========================  ===========================
slew (ns)       0 to Z (cell_rise, ps)       1 to Z (cell_fall, ps)
==============  ===========================  ===========================
0.01            29.6                         34.4
0.1225          56.8                         18.4
0.2823          69.2                         1.9
0.6507          76.7                         -31.8
1.5             56.1                         -108.6
==============  ===========================  ===========================

At slow ramps the pull-up current falls to 10% before TE_B reaches half the supply, so the 1 to Z delay is negative. The kit's own table for that edge falls the same way, to -104 ps at 1.5 ns. Its 0 to Z table rises to 157 ps where ours stays below 77 ps, and signoff does not simulate disable arcs, so only our own tests judge these numbers.

The Z capacitance with TE_B high is 3.17 fF rising and 2.95 fF falling, both largest with A high.

Refinement
----------

The table lists every probe whose miss was larger than the full accuracy bound of 5% or 2 ps, twice the refinement bound. mux2i_1 and xnor2_1 needed no point, ebufn_2 one slew, and o211ai_4 three slews and two loads, with no probe past the full bound.

=========  ====  =========================  ======================================
cell       pass  probes past 5% or 2 ps     worst
=========  ====  =========================  ======================================
inv_8      1     5 of 72                    delay 25.7% (4.3 ps) at 1.5 ns, 12.0 fF
inv_8      2     1 of 108                   delay 6.0% (40.9 ps) at 1.5 ns, 548 fF
a21oi_1    1     1 of 72                    A1 delay 6.3% (4.0 ps) at 988 ps, 0.5 fF
a21oi_1    2     0 of 90                    none
=========  ====  =========================  ======================================

The last interval of the inv_8 load axis, from 290 fF to 1035 fF, was one of four intervals that missed in the first pass, with room for three. At 1.5 ns slew and 548 fF its bilinear delay is 639 ps against 680 ps simulated. This entry is written to the library as it is. signoff arcs passed at its own points between grid points, and the held-out bench, which would judge and leave out such an arc, is not built yet (row ``unbuilt:checks:heldout``).

Convergence
-----------

``tests/convergence.test`` ran every table of the six cells at a step share of 0.02 and ``reltol`` 1e-3 against half of each.

=========  =====  ================  ==============================================================
cell       moves  worst move (ps)   where
=========  =====  ================  ==============================================================
inv_8      16     0.010             A falling transition at 10 ps slew, 0.5 fF
a21oi_1    80     0.016             A2 falling delay at 1.5 ns slew, 0.5 fF
mux2i_1    96     0.017             A1 falling delay, A0=0 and S=1, at 1.5 ns slew, 0.5 fF
xnor2_1    64     0.028             A falling delay, B=0, at 1.5 ns slew, 0.5 fF
ebufn_2    40     0.182             disable 1 to Z, A=1, at 1.5 ns slew, 3.25 fF
o211ai_4   128    0.012             C1 falling delay, A1=0, A2=1, B1=1, at 1.5 ns slew, 0.5 fF
=========  =====  ================  ==============================================================

All are below the 0.2 ps or 0.5% of the test.

Pin capacitance
---------------

The inv_8 A capacitance is checked against gate area times the oxide capacitance of each model bin, 16.29 fF (8 x 0.65 x 0.15 um² at 4.148 nm and 8 x 1.0 x 0.15 um² at 4.23 nm), by ``pincap-hand`` in ``tests/flow.test``, which allows 10%. It passed in this run. The first run of the spine, at commit 551217a, measured 16.45 fF, 1.0% above the hand value.

Budget
------

``tclsh flows/budget.tcl`` read the measurement files of the run. It times the model load with one run of the arc deck that holds only an operating point, and takes that load from each run's wall time. Confirmation runs are not counted here.

==========================  ====  ==========  ===========  ===========
cell                        runs  transients  seconds      s/transient
==========================  ====  ==========  ===========  ===========
``inv_8``                   5     382         56.0         0.070
``a21oi_1``                 5     886         54.8         0.029
``mux2i_1``                 3     684         57.4         0.058
``xnor2_1``                 3     472         47.1         0.063
``ebufn_2``                 6     498         73.3         0.077
``o211ai_4``                5     1678        218.0        0.113
==========================  ====  ==========  ===========  ===========

The model load took 5.8 s. The six cells need 4600 transients and 27 runs, 507 s of ngspice in all.

=============================================  ===========
step of the run                                wall time
=============================================  ===========
``make JOBS=2`` (six cells, fresh corner)      278 s
``.ci/run`` with ``JOBS=2``                    606 s
=============================================  ===========

``make`` was timed on the same clone just before ``.ci/run``, which runs it again. The convergence test of six cells and signoff's fault builds took most of the rest.

A second corner that reuses the axes and skips the probes would take about as long as the first pass, so the six cells at two corners are projected at about 15 minutes of CI on two cores, well below the 40 minutes at which the fixed sample of the design applies.
