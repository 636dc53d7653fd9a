Results
=======

The figures below come from one run of ``.ci/run`` on a clean clone of commit d951964, with ``JOBS=2`` on an 8-core machine that also ran some of our tests at the time. The threshold sweep figures come from ``tclsh checks/vth.tcl tt_nbti_10y`` run on that clone afterwards. The sections Netlists and models and Budget come from a later run of ``.ci/run`` on a clean clone of commit 4f6cd50, with ``JOBS=2`` on an 8-core machine with nothing else running, which merges fingers, reads the generated model include and runs one process per arc. Where a figure comes from another run, that run is named beside it.

Commits after d951964 change the code only as their messages say. Those up to 77be762 touch no deck, measurement or bound. The change of 4f6cd50 changes how each run is simulated, and the section Netlists and models shows that its tables equal those of 77be762, so the other sections stand for it too.

Sign-off
--------

``signoff run signoff/aged-sense.toml`` judged the corners ``tt`` and ``tt_nbti_10y`` and ended SIGNOFF OPEN. Lock, rebuilt, logic, arcs (476 of 476 items), reference and faults (all six planted faults caught) passed. Liberty passed 36 of its 40 items, and the four open items stand in ``signoff/pending``.

================================================  ==============================================================
open item                                         reason
================================================  ==============================================================
``tt/opensta``                                    ``tool:`` OpenSTA's Warning 1210 on the ebufn_2 disable
                                                  groups, which the design writes with delay tables only
``tt_nbti_10y/opensta``                           the same
``sky130_fd_sc_hd__inv_8/tt/present``             inv_8 is left out by the held-out bench
``sky130_fd_sc_hd__inv_8/tt_nbti_10y/present``    the same
================================================  ==============================================================

The 10-year library also leaves out the o211ai_4 C1 arc, which signoff notes. ``checks/opensta_read.tcl`` read both libraries with no other warning.

=======================================  =========  =======
figure                                   value      limit
=======================================  =========  =======
``kit_median_error_tt_plain_pct``        11.87      25
=======================================  =========  =======

The reference check compares the fresh corner only. The aged corner carries ``unlike_kit``, because the kit has no ageing data.

Cells and arcs
--------------

Every cell mirrors the kit netlist with every device within 1%. Every function and three-state condition equals the kit's, and every kit arc has its counterpart. These differences from the kit's tt Liberty are expected and stay in ``build/arcs/CELL.kitdiff`` as ``when`` lines. The kit writes the two senses of each non-unate arc without ``when``, and we write one group for each side state with its condition.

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

For each unate arc with several states, the run was searched for entries where the state with the largest delay is not the one with the largest transition. a21oi_1 B1 and o211ai_4 B1 and C1 take both from one state at every entry. mux2i_1 A0 and A1 take them from different states at all 100 entries of each edge, so their merged default groups are not any one run's. That is why each state also has its own ``when`` group, which alone carries the waveforms.

Held-out bench
--------------

The worst error of each cell, as a share of its allowance of 5% or 2 ps, is listed below. A share above 1 is a miss.

==============  ========================  ========  ==========  =====  ==============================
corner          cell                      figure    error       share  where
==============  ========================  ========  ==========  =====  ==============================
tt              inv_8                     ecsm10    13.73 ps    1.70   A falling, 0.86 ns, 443 fF
tt              a21oi_1                   ecsm10    6.21 ps     0.94   B1, A1=A2=0, 0.86 ns, 42.6 fF
tt              mux2i_1                   ecsm10    6.83 ps     0.81   A0, A1=1, 0.86 ns, 39.7 fF
tt              xnor2_1                   ecsm10    6.22 ps     0.69   B, A=0, 0.86 ns, 40.2 fF
tt              ebufn_2                   delay     1.14 ps     0.47   disable 0 to Z, 70 ps, 70.9 fF
tt              o211ai_4                  ecsm40    1.91 ps     0.90   C1, 0.86 ns, 5.3 fF
tt_nbti_10y     inv_8                     ecsm10    13.92 ps    1.73   A falling, 0.86 ns, 443 fF
tt_nbti_10y     a21oi_1                   ecsm10    6.32 ps     0.97   B1, A1=A2=0, 0.86 ns, 42.6 fF
tt_nbti_10y     mux2i_1                   ecsm10    6.96 ps     0.83   A0, A1=1, 0.86 ns, 39.7 fF
tt_nbti_10y     xnor2_1                   ecsm10    6.27 ps     0.69   B, A=0, 0.86 ns, 40.2 fF
tt_nbti_10y     ebufn_2                   delay     1.15 ps     0.47   disable 0 to Z, 70 ps, 7.2 fF
tt_nbti_10y     o211ai_4                  ecsm40    2.11 ps     1.06   C1, A1=A2=B1=1, 0.86 ns, 5.3 fF
==============  ========================  ========  ==========  =====  ==============================

By arc class, the worst written arcs at ``tt`` are a21oi_1 B1 for combinational unate arcs (0.94), xnor2_1 B for non-unate arcs (0.69), ebufn_2 TE_B enable at 8.35 ps (0.40) and ebufn_2 TE_B disable (0.47). ``tclsh flows/report.tcl CORNER`` prints these tables.

inv_8 misses at both corners, and its only arc is left out, so the cell is left out. Both of its axes hold the 10 points of the design, so refinement had no room left for the last load interval, from 290 fF to 1035 fF. The o211ai_4 C1 arc misses at the 10-year corner only, which reuses the fresh axes without refining them again. ``checks/ecsm_readback.tcl`` found the written waveforms of both libraries equal to the held-out runs within the same bound.

Refinement
----------

Every table is probed. Each row lists the probes whose miss was larger than the full accuracy bound of 5% or 2 ps, twice the refinement bound, in the second and last pass, when the axes were already full. The held-out bench, not these probes, judges the tables, and these probes are named here because they are the project's evidence of residual error between grid points.

==========  ===========  ============================  =============================================
cell        final grid   probes past 5% or 2 ps        examples
==========  ===========  ============================  =============================================
inv_8       10 x 10      15 of 108                     ecsm40 8.0% (2.1 ps) at 1.5 ns, 31 fF
a21oi_1     10 x 10      8 of 540                      B1 ecsm10 5.7% (8.3 ps) at 1.5 ns, 49 fF
mux2i_1     10 x 10      0 of 648
xnor2_1     10 x 10      0 of 432
ebufn_2     9 x 7        0 of 168
o211ai_4    10 x 10      3 of 864                      C1 ecsm40 7.3% (2.1 ps) at 1.5 ns, 6.3 fF
==========  ===========  ============================  =============================================

Histograms
----------

``scripts/histograms.py`` drew the kit error histograms from signoff's ``models/reference.tt.csv`` into ``build/checks/tt/histograms/``. ``hand-count`` in ``tests/histograms.test`` counted the non-unate delay median again from the CSV and found it equal.

====================  ======  =======  =========
class                 figure  entries  median
====================  ======  =======  =========
combinational unate   delay   1926     9.49%
combinational unate   slew    1926     10.03%
non-unate             delay   1200     12.17%
non-unate             slew    1200     8.66%
enable                delay   126      6.87%
enable                slew    126      5.76%
disable               both    0        none
====================  ======  =======  =========

signoff's reference check does not compare disable arcs, so that class has no entries.

Mapping
-------

Yosys could not map ``tests/cases/mapping.v`` with either library. ABC's ``&nf`` ends with status B, and its ``map`` cannot match both phases of an AIG node, because the six cells hold no 2-input NAND or NOR and no buffer. The same bench maps and times the design with a hand-written library of an inverter and a NAND. The case stays as the listed miss ``mapping.test:flow-library``.

Three-state arcs
----------------

The ebufn_2 disable delays at the lightest load are listed below. Every row of both tables is flat across load within the convergence bound.

==============  ===========================  ===========================
slew (ns)       0 to Z (cell_rise, ps)       1 to Z (cell_fall, ps)
==============  ===========================  ===========================
0.01            29.6                         34.4
0.1225          56.8                         18.4
0.2823          69.2                         1.9
0.6507          76.7                         -31.8
1.5             56.1                         -108.6
==============  ===========================  ===========================

At slow ramps the pull-up current falls to 10% before TE_B reaches half the supply, so the 1 to Z delay is negative. The kit's own table for that edge falls the same way, to -104 ps at 1.5 ns. Its 0 to Z table rises to 157 ps where ours stays below 77 ps, and signoff does not simulate disable arcs, so our held-out bench (worst 1.14 ps) and tests are their only judges.

Ageing
------

``flows/aged.tcl`` assumed the stress inputs given in Method, section Ageing. The kit has no ageing data, so these are assumptions, and the stress files and aged library headers say so. With every input at 0.5, each PMOS gated by an input has SP 0.5. The xnor2_1 PMOS gated by the internal NAND net has SP 0.25.

===============  =====  ==============  ===============  ==================
device           SP     shift at 1y     shift at 10y     swept at 10y
===============  =====  ==============  ===============  ==================
xnor2 Xp_a       0.5    31.53 mV        50.00 mV         50.000 mV
xnor2 Xp_nand    0.25   27.45 mV        43.53 mV         43.527 mV
===============  =====  ==============  ===============  ==================

The sweep found all 86 devices of the 10-year netlists as requested: every PMOS within 0.00003 mV of its shift and every NMOS unmoved. ``hand-shifts`` in ``tests/vth.test`` found the shifts at 125 C and 85 C with P(A) = 0.1 equal to the hand values.

At 122 ps slew and 4.0 fF, the a21oi_1 A1 arc with a rising output takes 149.7 ps fresh and 161.0 ps after 10 years, 7.5% more, and its transition grows from 106.6 ps to 113.7 ps. The second simulation of ``alter-second-simulation``, which lowers the ``delvto`` of each PMOS of the fresh netlist by its shift instead, gives 161.3 ps, 0.2% from the aged table.

Convergence
-----------

``tests/convergence.test`` ran every table of the six cells at a step share of 0.02 and ``reltol`` 1e-3 against half of each, on delay, transition and every ECSM crossing. All moves are below the 0.2 ps or 0.5% of the test.

=========  =====  ================  ==============================================================
cell       moves  worst move (ps)   where
=========  =====  ================  ==============================================================
inv_8      88     0.010             A falling transition at 10 ps slew, 0.5 fF
a21oi_1    440    0.019             A2 falling ecsm40, at 1.5 ns slew, 0.5 fF
mux2i_1    528    0.019             A1 falling ecsm30, A0=0 and S=1, at 1.5 ns slew, 0.5 fF
xnor2_1    352    0.032             A falling ecsm40, B=0, at 1.5 ns slew, 0.5 fF
ebufn_2    184    0.182             disable 1 to Z, A=1, at 1.5 ns slew, 3.25 fF
o211ai_4   704    0.017             B1 falling ecsm30, at 1.5 ns slew, 0.5 fF
=========  =====  ================  ==============================================================

Pin capacitance
---------------

The inv_8 A capacitance is 16.44 fF rising and 16.45 fF falling, 0.9% above gate area times the oxide capacitance of each model bin, 16.29 fF (8 x 0.65 x 0.15 um² at 4.148 nm and 8 x 1.0 x 0.15 um² at 4.23 nm). ``pincap-hand`` in ``tests/flow.test`` allows 10%. The ebufn_2 Z capacitance with TE_B high is 3.17 fF rising and 2.95 fF falling, from the run at commit 429cca8.

Netlists and models
-------------------

``tclsh flows/fresh.tcl 3`` ran on a clone of 77be762, which simulates the kit's fingers with the whole ``.lib`` section in one process per cell and pass. Its ``build/meas/tt`` was compared value by value with that of the 4f6cd50 run. Both have the same axes for every cell, and all 55,824 delays, transitions, ECSM crossings and holding-current fall times agree to 0.1 fs or closer (o211ai_4 A2 falling, A1=0 and B1=C1=1, ecsm80 0.1090189 ns against 0.1090188 ns). Every pin capacitance is equal, and the held-out bench left out the same arcs. The libraries differ only in the last written digit of five values.

In the suite of the 4f6cd50 run, ``tests/equivalence.test`` ran each way over the kit's grid.

======================================  =======  ============================================================
what                                    figures  largest difference
======================================  =======  ============================================================
o211ai_4 C1, A1=0, A2=B1=1, both edges  1078     none
ebufn_2 enable and disable, all states  1274     0.01 fs, 0.00003 of the convergence bound
pin capacitance, both cells             14       none in the six digits of the 76 charges
threshold shift at 10 years, 44 fingers 44       0.0001 mV
======================================  =======  ============================================================

Budget
------

``tclsh flows/budget.tcl CORNER`` read every run folder of the 4f6cd50 run. It times the model load with one run of the arc deck that holds only an operating point, 0.07 s with the generated include, and counts the points of each deck. Confirmation, table, probe, pin capacitance and held-out runs are all counted.

============  ==========================  ====  ==========  ===========  ===========  ==========
corner        cell                        runs  transients  seconds      s/transient  load share
============  ==========================  ====  ==========  ===========  ===========  ==========
tt            ``inv_8``                   7     402         7.2          0.017        7.0%
tt            ``a21oi_1``                 17    2024        56.6         0.027        2.2%
tt            ``mux2i_1``                 17    2424        106.4        0.043        1.2%
tt            ``xnor2_1``                 12    1608        79.0         0.049        1.1%
tt            ``ebufn_2``                 16    762         41.0         0.052        2.8%
tt            ``o211ai_4``                22    3264        136.0        0.041        1.2%
tt_nbti_10y   ``inv_8``                   3     220         2.9          0.012        6.5%
tt_nbti_10y   ``a21oi_1``                 7     1114        25.2         0.022        1.7%
tt_nbti_10y   ``mux2i_1``                 7     1332        56.3         0.042        0.8%
tt_nbti_10y   ``xnor2_1``                 5     880         46.7         0.053        0.7%
tt_nbti_10y   ``ebufn_2``                 8     444         19.3         0.042        2.6%
tt_nbti_10y   ``o211ai_4``                9     1808        65.8         0.036        0.8%
============  ==========================  ====  ==========  ===========  ===========  ==========

Each flow records its own wall time in ``build/checks/CORNER/flow.tcl``. The budget compares it with the summed ngspice time of the corner.

==============  ==========  ===========  ====  ====================================
corner          ngspice     flow wall    jobs  wall times jobs over ngspice time
==============  ==========  ===========  ====  ====================================
tt              426.1 s     219 s        2     1.03
tt_nbti_10y     216.1 s     112 s        2     1.04
==============  ==========  ===========  ====  ====================================

The model load is 1.5% of the ngspice time at ``tt`` and 1.1% at 10 years. The fresh wall time counts ``define_cell``, ``discover_arcs``, ``char_cell``, the held-out bench and the writer, and the aged one ``char_cell``, the held-out bench and the writer. ``.ci/run`` took 539 s in all, 9.0 minutes on two jobs.

The review CI of 77be762 measured 1112 s of ngspice at ``tt`` and 497 s at 10 years, with about 4.5 s of model load in each of its 62 processes, and one job idle for about 180 s of the fresh flow while o211ai_4 ran its passes in turn. The same work now takes 38% and 43% of that ngspice time, in 91 and 39 processes that each load the models in a tenth of a second. Merged fingers cut the o211ai_4 from 32 instances to 12 and the inv_8 from 16 to 2, and the arcs of one cell now share the two jobs. The fixed sample of the design, which applies past 40 minutes, is not used.