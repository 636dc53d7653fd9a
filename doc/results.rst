Results
=======

The figures below come from one run of ``.ci/run`` on a clean clone of commit 97f1663, with ``JOBS=2`` on an 8-core machine that ran one other CI clone during its first minutes, unless a section names another run. That commit characterises the nine cells, each arc on its own axes under the cell judge, with disable transitions and held-out points at thirds and at centres, and ages them by NBTI alone (corner ``tt_nbti_10y``). The sections Sign-off, Playback, Path bench and PBTI come from a run of ``.ci/run`` on a clean clone of commit b9aafc8, which ages by both shifts (corner ``tt_bti_10y``), and from ``make study`` and ``make signoff-1y`` run afterwards on that clone, as each says. The section Netlists and models comes from a run of ``.ci/run`` on a clean clone of commit 4f6cd50, and the sections Ageing, Convergence and Pin capacitance from one on commit d951964. Measurements at a grid point do not depend on the axes around it, so those figures stand for 97f1663 where their points are still grid points, and the fresh figures of 97f1663 stand for b9aafc8, whose fresh flow is unchanged.

Sign-off
--------

In the b9aafc8 run ``signoff run signoff/aged-sense.toml`` judged the nine cells at ``tt`` and ``tt_bti_10y`` and ended SIGNOFF OPEN. Lock, rebuilt, logic (17 of 17 items), arcs (607 of 607 items), reference and faults (all seven planted faults caught, the PBTI fault included) passed. Liberty passed 59 of its 60 items, and OpenSTA read both libraries with no warning. The one open item stands in ``signoff/pending``.

================================================  ==============================================================
open item                                         reason
================================================  ==============================================================
``sky130_fd_sc_hd__inv_8/tt/present``             inv_8 is left out at ``tt`` by the cell judge (section Grid)
================================================  ==============================================================

signoff notes the ebufn_2 disable arc, which both libraries leave out (section Grid). ``make signoff-1y``, run afterwards on the b9aafc8 clone, judged ``tt`` and ``tt_bti_1y`` with the same items (arcs 607 of 607, faults 7 of 7) and ended SIGNOFF OPEN on the same item. The target then timed the chain at all three corners within 10% (section Path bench) and failed at its mapping step for the reason given in section Mapping.

=======================================  =========  =======
figure                                   value      limit
=======================================  =========  =======
``kit_median_error_tt_plain_pct``        10.52      25
=======================================  =========  =======

The reference check compares the fresh corner only. The aged corners carry ``unlike_kit``, because the kit has no ageing data.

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

The kit writes transition tables of zero for the ebufn_2 disable arcs, and we write the turn-off time of the driver (section Three-state arcs).

For each unate arc with several states, the run was searched for entries where the state with the largest delay is not the one with the largest transition. a21oi_1 B1 and o211ai_4 B1 and C1 take both from one state at every entry. mux2i_1 A0 and A1 take them from different states at all 100 entries of each edge, so their merged default groups are not any one run's. That is why each state also has its own ``when`` group, which alone carries the waveforms.

Grid
----

``tclsh flows/report.tcl CORNER`` printed each arc's final axes (slews by loads), why its refinement stopped, its cell judge and its worst held-out shares at the thirds and at the centres, each as a share of the full bound of 5% or 2 ps. A share above 1 is a miss, and a missed arc is left out. At ``tt``:

==========  ==============================  ======  ===========================  =====  =====  ======
cell        arc                             axes    stop                         judge  third  centre
==========  ==============================  ======  ===========================  =====  =====  ======
inv_8       A-Y-combinational               13x16   count of points              1.15   0.22   0.26
a21oi_1     A1-Y-combinational              12x12   within the refinement bound  0.86   0.28   0.14
a21oi_1     A2-Y-combinational              11x11   within the refinement bound  0.85   0.39   0.46
a21oi_1     B1-Y-combinational              13x15   within the refinement bound  0.84   0.31   0.43
mux2i_1     A0-Y-combinational              12x14   within the refinement bound  0.73   0.30   0.26
mux2i_1     A1-Y-combinational              12x14   within the refinement bound  0.72   0.30   0.27
mux2i_1     S-Y-combinational               11x11   within the refinement bound  0.83   0.39   0.46
xnor2_1     A-Y-combinational               11x11   within the refinement bound  0.82   0.42   0.45
xnor2_1     B-Y-combinational               12x13   within the refinement bound  0.88   0.27   0.31
ebufn_2     A-Z-combinational               9x7     within the refinement bound  0.50   0.28   0.25
ebufn_2     TE_B-Z-three_state_disable      14x7    count of passes              1.08   0.34   0.09
ebufn_2     TE_B-Z-three_state_enable       9x7     within the refinement bound  0.66   0.46   0.37
o211ai_4    A1-Y-combinational              11x10   within the refinement bound  0.80   0.35   0.39
o211ai_4    A2-Y-combinational              11x13   within the refinement bound  0.87   0.39   0.42
o211ai_4    B1-Y-combinational              12x13   within the refinement bound  0.81   0.37   0.07
o211ai_4    C1-Y-combinational              12x14   within the refinement bound  0.73   0.48   0.18
nand2_1     A-Y-combinational               12x16   count of points              0.81   0.31   0.18
nand2_1     B-Y-combinational               11x15   within the refinement bound  0.89   0.37   0.45
nor2_1      A-Y-combinational               12x13   within the refinement bound  0.80   0.29   0.17
nor2_1      B-Y-combinational               13x16   within the refinement bound  0.83   0.31   0.18
buf_2       A-X-combinational               9x7     within the refinement bound  0.63   0.38   0.40
==========  ==============================  ======  ===========================  =====  =====  ======

At ``tt_nbti_10y``:

==========  ==============================  ======  ===========================  =====  =====  ======
cell        arc                             axes    stop                         judge  third  centre
==========  ==============================  ======  ===========================  =====  =====  ======
inv_8       A-Y-combinational               13x20   within the refinement bound  0.82   0.19   0.26
a21oi_1     A1-Y-combinational              12x12   within the refinement bound  0.96   0.32   0.15
a21oi_1     A2-Y-combinational              11x11   within the refinement bound  0.93   0.39   0.46
a21oi_1     B1-Y-combinational              13x16   within the refinement bound  0.88   0.32   0.18
mux2i_1     A0-Y-combinational              12x15   within the refinement bound  0.73   0.27   0.28
mux2i_1     A1-Y-combinational              12x15   within the refinement bound  0.73   0.27   0.28
mux2i_1     S-Y-combinational               11x11   within the refinement bound  0.91   0.38   0.46
xnor2_1     A-Y-combinational               11x11   within the refinement bound  0.89   0.38   0.45
xnor2_1     B-Y-combinational               12x14   within the refinement bound  0.95   0.27   0.33
ebufn_2     A-Z-combinational               9x7     within the refinement bound  0.53   0.29   0.24
ebufn_2     TE_B-Z-three_state_disable      18x7    count of passes              1.60   0.40   0.11
ebufn_2     TE_B-Z-three_state_enable       9x7     within the refinement bound  0.58   0.40   0.33
o211ai_4    A1-Y-combinational              11x10   within the refinement bound  0.86   0.33   0.39
o211ai_4    A2-Y-combinational              11x13   within the refinement bound  0.92   0.39   0.39
o211ai_4    B1-Y-combinational              12x14   within the refinement bound  0.79   0.23   0.07
o211ai_4    C1-Y-combinational              12x15   within the refinement bound  0.77   0.48   0.19
nand2_1     A-Y-combinational               12x17   within the refinement bound  0.82   0.31   0.18
nand2_1     B-Y-combinational               11x16   within the refinement bound  0.93   0.37   0.46
nor2_1      A-Y-combinational               12x14   within the refinement bound  0.83   0.29   0.20
nor2_1      B-Y-combinational               13x16   within the refinement bound  0.87   0.32   0.18
buf_2       A-X-combinational               9x7     within the refinement bound  0.59   0.39   0.38
==========  ==============================  ======  ===========================  =====  =====  ======

At ``tt_nbti_1y``, from the run of ``make signoff-1y``:

==========  ==============================  ======  ===========================  =====  =====  ======
cell        arc                             axes    stop                         judge  third  centre
==========  ==============================  ======  ===========================  =====  =====  ======
inv_8       A-Y-combinational               13x20   within the refinement bound  0.81   0.19   0.25
a21oi_1     A1-Y-combinational              12x12   within the refinement bound  0.93   0.31   0.15
a21oi_1     A2-Y-combinational              11x11   within the refinement bound  0.90   0.39   0.46
a21oi_1     B1-Y-combinational              13x16   within the refinement bound  0.87   0.32   0.18
mux2i_1     A0-Y-combinational              12x14   within the refinement bound  0.75   0.31   0.27
mux2i_1     A1-Y-combinational              12x14   within the refinement bound  0.75   0.31   0.27
mux2i_1     S-Y-combinational               11x11   within the refinement bound  0.89   0.39   0.46
xnor2_1     A-Y-combinational               11x11   within the refinement bound  0.87   0.39   0.45
xnor2_1     B-Y-combinational               12x14   within the refinement bound  0.93   0.27   0.32
ebufn_2     A-Z-combinational               9x7     within the refinement bound  0.54   0.28   0.24
ebufn_2     TE_B-Z-three_state_disable      18x7    count of passes              1.27   0.37   0.11
ebufn_2     TE_B-Z-three_state_enable       9x7     within the refinement bound  0.59   0.42   0.34
o211ai_4    A1-Y-combinational              11x10   within the refinement bound  0.84   0.32   0.39
o211ai_4    A2-Y-combinational              11x13   within the refinement bound  0.91   0.40   0.39
o211ai_4    B1-Y-combinational              12x14   within the refinement bound  0.75   0.23   0.07
o211ai_4    C1-Y-combinational              12x15   within the refinement bound  0.73   0.48   0.18
nand2_1     A-Y-combinational               12x17   within the refinement bound  0.78   0.31   0.18
nand2_1     B-Y-combinational               11x16   within the refinement bound  0.91   0.37   0.46
nor2_1      A-Y-combinational               12x14   within the refinement bound  0.81   0.29   0.18
nor2_1      B-Y-combinational               13x16   within the refinement bound  0.86   0.31   0.18
buf_2       A-X-combinational               9x7     within the refinement bound  0.60   0.39   0.39
==========  ==============================  ======  ===========================  =====  =====  ======
inv_8 and the o211ai_4 C1 arc, which the first release left out at 10 years, are written at both aged corners. The nand2_1 A arc shows a count stop that passes: its load axis reached 16 points, and the probes of every line then judged it at 0.81.

Two arcs miss the cell judge, and both stand in ``signoff/pending`` with their errors.

* inv_8 at ``tt``: its load axis reached the hard cap of 16 points after three passes while the ecsm10 table still missed on the 1.5 ns slew line between 81 and 133 fF. The judge sums 1.49 ps on that load line and 0.81 ps on the slew line at 133 fF, against 2 ps, at the grid cell between 1.075 and 1.5 ns. The held-out points, which sit elsewhere, see at most 0.26. The aged corner may hold 20 loads and settles there at 0.82.
* ebufn_2 TE_B disable at every corner: its 1 to Z delay steps by 4.6 ps between 32.5 and 34.3 ps slew at ``tt`` (Method, section Three-state arcs), so after four passes the midpoint of the narrowest interval is still 2.15 ps off the table. After 1 and 10 years the step lies near 37 ps slew and misses the judge at 1.27 and 1.60 of the bound (3.10 ps at 10 years).

Playback
--------

In the b9aafc8 run every cell written at a corner drove the nand2_1 receiver at three held-out points. Each entry gives the worst share of the allowance of 5% or 2 ps with its error and the slew where it fell, for the delay from the driver's input and for the receiver's own delay. No delay missed, so the bench left nothing out. The ``tt`` figures equal those of the 065a8b8 run, which first ran the bench.

============  ============  ==============================  ===============================
corner        cell          worst driver-input delay        worst receiver delay
============  ============  ==============================  ===============================
tt            inv_8         not written                     
tt            a21oi_1       0.07 (0.45 ps at 0.01321 ns)    0.47 (2.64 ps at 0.07019 ns)
tt            mux2i_1       0.06 (0.42 ps at 0.01321 ns)    0.47 (2.65 ps at 0.07019 ns)
tt            xnor2_1       0.05 (1.69 ps at 0.8596 ns)     0.45 (2.53 ps at 0.07019 ns)
tt            ebufn_2       0.31 (3.04 ps at 0.01321 ns)    0.33 (1.78 ps at 0.07019 ns)
tt            o211ai_4      0.25 (2.16 ps at 0.07019 ns)    0.51 (2.56 ps at 0.01321 ns)
tt            nand2_1       0.14 (0.89 ps at 0.01321 ns)    0.46 (2.66 ps at 0.07019 ns)
tt            nor2_1        0.07 (0.41 ps at 0.01321 ns)    0.27 (1.23 ps at 0.01321 ns)
tt            buf_2         0.06 (0.61 ps at 0.07019 ns)    0.11 (0.46 ps at 0.07019 ns)
tt_bti_10y    inv_8         0.17 (1.08 ps at 0.07019 ns)    0.24 (1.17 ps at 0.07019 ns)
tt_bti_10y    a21oi_1       0.05 (0.52 ps at 0.07019 ns)    0.51 (3.04 ps at 0.07019 ns)
tt_bti_10y    mux2i_1       0.05 (0.51 ps at 0.07019 ns)    0.51 (3.04 ps at 0.07019 ns)
tt_bti_10y    xnor2_1       0.06 (2.47 ps at 0.8596 ns)     0.49 (2.95 ps at 0.07019 ns)
tt_bti_10y    ebufn_2       0.31 (3.27 ps at 0.01321 ns)    0.36 (1.77 ps at 0.01321 ns)
tt_bti_10y    o211ai_4      0.27 (2.50 ps at 0.07019 ns)    0.54 (2.87 ps at 0.01321 ns)
tt_bti_10y    nand2_1       0.11 (0.71 ps at 0.01321 ns)    0.50 (3.08 ps at 0.07019 ns)
tt_bti_10y    nor2_1        0.06 (2.15 ps at 0.8596 ns)     0.28 (1.37 ps at 0.01321 ns)
tt_bti_10y    buf_2         0.05 (0.36 ps at 0.01321 ns)    0.10 (0.43 ps at 0.07019 ns)
============  ============  ==============================  ===============================

The receiver's own delay is the harder figure everywhere, as the review expected, because the driver's delay hides part of an error in the total. inv_8 is not written at ``tt``, so it drives nothing there.

Path bench
----------

The figures of this section come from a run of ``.ci/run`` on a clean clone of commit b9aafc8, which adds PBTI to the path bench of c52a33c, with ``JOBS=2`` beside one other CI clone. The chain of ``tests/cases/chain.v`` was timed at an input slew of 80 ps and an output load of 8 fF. inv_8 is not written at ``tt``, so the bench took it out of the chain there and named its row ``aged-sense:liberty:sky130_fd_sc_hd__inv_8/tt/present``. Every other kind is in the chain at both corners.

============  ======  ================  ================  ========
corner        input   OpenSTA (ns)      ngspice (ns)      error
============  ======  ================  ================  ========
tt            rise    0.7233            0.6986            +3.53%
tt            fall    0.7306            0.7302            +0.04%
tt_bti_10y    rise    0.8703            0.8434            +3.19%
tt_bti_10y    fall    0.8527            0.8409            +1.40%
tt_bti_1y     rise    0.8512            0.8253            +3.14%
tt_bti_1y     fall    0.8344            0.8227            +1.42%
============  ======  ================  ================  ========

The 1-year rows come from ``make signoff-1y`` run afterwards on the same clone, which timed the chain at all three corners. Each stage's delay and output slew at ``tt_bti_10y`` with a rising input are given below, OpenSTA first. The bench prints the same for every path, corner and edge.

======================  ==============  ================  ================
stage                   output          delay (ps)        slew (ps)
======================  ==============  ================  ================
buf_2 A to X            rise            86.3 / 85.7       22.1 / 20.1
nand2_1 A to Y          fall            29.2 / 28.2       21.6 / 21.5
nor2_1 A to Y           rise            80.3 / 81.6       67.8 / 62.6
a21oi_1 A1 to Y         fall            63.0 / 63.0       43.4 / 48.1
xnor2_1 A to Y          rise            113.1 / 114.7     86.7 / 80.9
mux2i_1 A0 to Y         fall            94.8 / 88.8       75.0 / 75.6
o211ai_4 A1 to Y        rise            117.4 / 122.6     66.6 / 69.2
ebufn_2 A to Z          rise            252.7 / 223.3     243.8 / 225.9
inv_8 A to Y            fall            33.5 / 35.3       38.0 / 41.1
======================  ==============  ================  ================

The ebufn_2 stage is the slowest against ngspice on every path, 13% on this edge and 17% at ``tt``, where it drives the 8 fF output. OpenSTA adds Z's own 3.17 fF to its net (Design, section Path bench), and the other stages take some of it back, so each path stays within 4%.

The one-stage ebufn_2 path of ``tests/pin_capacitance.test``, at the lightest index load of 3.2537 fF and 80 ps slew, shows the double count alone. It misses 10% on the rising edge and is the listed miss ``pin_capacitance.test:ebufn-one-stage``.

============  ======  ================  ================  ========  ===============================
corner        input   OpenSTA (ns)      ngspice (ns)      error     ngspice at 3.2537 + 3.17 fF
============  ======  ================  ================  ========  ===============================
tt            rise    0.1350            0.1089            +23.99%   0.1358 (-0.62%)
tt            fall    0.1398            0.1281            +9.06%    0.1405 (-0.55%)
tt_bti_10y    rise    0.1424            0.1147            +24.19%   0.1432 (-0.53%)
tt_bti_10y    fall    0.1465            0.1348            +8.63%    0.1472 (-0.53%)
============  ======  ================  ================  ========  ===============================

No design could be mapped with the cells that both corners write whole (section Mapping), so no worst path of a mapped design was timed in CI. ``mapped-worst-path`` in ``tests/paths.test`` mapped ``compare_add.v`` with the 10-year library alone and timed its worst true path at ``tt_bti_10y``. OpenSTA's worst path, 0.4518 ns from ``a[0]`` to ``sum[2]``, is false, because no levels of the other inputs let it switch. The next, from ``a[0]`` through an xnor2_1, two nand2_1 and an xnor2_1 to ``sum[1]``, is true with b[0] = 0, b[1] = 1, a[1] = 0 and c = 1 (levels printed by a rerun of the test's steps on the same clone), and took 0.3305 ns in OpenSTA against 0.3086 ns in ngspice with a rising input (+7.09%) and 0.4377 ns against 0.4360 ns with a falling one (+0.40%). On the rising edge OpenSTA gives the first xnor2_1 output a slew of 131.5 ps where ngspice shows 48.1 ps, and the next nand2_1 is 17.5 ps slower in OpenSTA than in ngspice for that reason. This is the slew merging that the issue describes: OpenSTA 3.1 takes the worst slew over every arc into the pin, including the state that the held inputs exclude. The path still agrees within 10%, so the library is unchanged.

Histograms
----------

``scripts/histograms.py`` drew the kit error histograms from signoff's ``models/reference.tt.csv`` into ``build/checks/tt/histograms/``. ``hand-count`` in ``tests/histograms.test`` counted the non-unate delay median again from the CSV and found it equal.

====================  ======  =======  =========
class                 figure  entries  median
====================  ======  =======  =========
combinational unate   delay   4440     8.63%
combinational unate   slew    4440     8.10%
non-unate             delay   1592     11.17%
non-unate             slew    1592     7.79%
enable                delay   126      6.86%
enable                slew    126      5.76%
disable               both    0        none
====================  ======  =======  =========

signoff's reference check does not compare disable arcs, so that class has no entries.

Mapping
-------

Yosys could not map ``tests/cases/mapping.v`` or ``tests/cases/compare_add.v`` with the cells that both judged corners write whole. inv_8 is left out at ``tt`` and the ebufn_2 disable arc at both corners, so both cells are ``dont_use``, and without an inverter ABC's ``&nf`` ends with status B. Both cases stay as the listed misses ``mapping.test:flow-library`` and ``mapping.test:second-design``.

The mapping bench now also times each design's worst true path from transistors (Design, section Path bench), which has not run in CI for this reason. The 10-year library writes inv_8. ``tclsh checks/mapping.tcl DESIGN tt_nbti_10y``, run afterwards on the 97f1663 clone, mapped with it alone (ebufn_2 ``dont_use``), and OpenSTA timed the result at an input slew of 0.1 ns and an output load of 10 fF.

====================  =====  ===================================================  ================
design                cells  kinds                                                worst path (ns)
====================  =====  ===================================================  ================
``mapping.v``         13     inv_8, nand2_1, nor2_1                               0.6356
``compare_add.v``     19     a21oi_1, inv_8, nand2_1, nor2_1, xnor2_1             0.4790
====================  =====  ===================================================  ================

Three-state arcs
----------------

The ebufn_2 disable delays and transitions at the lightest load are listed below, from the measured tables, although the library leaves the arc out. Every row of both tables is flat across load within the convergence bound.

==============  ==================  ==================  ==================  ==================
slew (ns)       0 to Z delay (ps)   0 to Z trans (ps)   1 to Z delay (ps)   1 to Z trans (ps)
==============  ==================  ==================  ==================  ==================
0.01            29.6                8.2                 34.4                15.1
0.0531          44.6                11.4                28.7                29.5
0.1225          56.8                17.3                18.4                53.8
0.2823          69.2                28.7                1.9                 115.6
0.6507          76.7                49.0                -31.8               259.8
1.5             56.1                85.1                -108.6              592.3
==============  ==================  ==================  ==================  ==================

At slow ramps the pull-up current falls to 10% before TE_B reaches half the supply, so the 1 to Z delay is negative. The kit's own table for that edge falls the same way, to -104 ps at 1.5 ns. Its 0 to Z table rises to 157 ps where ours stays below 77 ps. signoff does not simulate disable arcs, so the held-out bench, the cell judge and ``disable-second-simulation`` are their judges. At 53 ps slew the second simulation gave 44.67 ps and 11.37 ps for 0 to Z and 28.79 ps and 29.46 ps for 1 to Z, within 0.11 ps of the tables.

Ageing
------

``flows/aged.tcl`` assumed the stress inputs given in Method, section Ageing. The kit has no ageing data, so these are assumptions, and the stress files and aged library headers say so. With every input at 0.5, each PMOS gated by an input has SP 0.5. The xnor2_1 PMOS gated by the internal NAND net has SP 0.25.

===============  =====  ==============  ===============  ==================
device           SP     shift at 1y     shift at 10y     swept at 10y
===============  =====  ==============  ===============  ==================
xnor2 Xp_a       0.5    31.53 mV        50.00 mV         50.000 mV
xnor2 Xp_nand    0.25   27.45 mV        43.53 mV         43.527 mV
===============  =====  ==============  ===============  ==================

In the d951964 run the sweep found all 86 devices of the 10-year netlists as requested, every PMOS within 0.00003 mV of its shift and every NMOS unmoved. In the 97f1663 run ``flow-10y`` swept the 60 devices of the nine merged netlists within the same bounds. ``hand-shifts`` in ``tests/vth.test`` found the shifts at 125 C and 85 C with P(A) = 0.1 equal to the hand values.

In the d951964 run, at 122 ps slew and 4.0 fF, the a21oi_1 A1 arc with a rising output takes 149.7 ps fresh and 161.0 ps after 10 years, 7.5% more, and its transition grows from 106.6 ps to 113.7 ps. The second simulation of ``alter-second-simulation``, which lowers the ``delvto`` of each PMOS of the fresh netlist by its shift instead, gives 161.3 ps, 0.2% from the aged table.

PBTI
----

In the b9aafc8 run ``flows/aged.tcl`` shifted every NMOS as well, with the assumed PBTI inputs of Method, section Ageing. With every input at 0.5, each NMOS gated by an input has SP_n 0.5. The xnor2_1 NMOS gated by the internal NAND net has SP_n 0.75, since that net is high unless both inputs are.

===============  ======  =====  ==============  ===============
device           kind    SP     shift at 1y     shift at 10y
===============  ======  =====  ==============  ===============
xnor2 Xp_a       PMOS    0.5    31.53 mV        50.00 mV
xnor2 Xp_nand    PMOS    0.25   27.45 mV        43.53 mV
xnor2 Xn_a       NMOS    0.5    12.61 mV        20.00 mV
xnor2 Xn_nand    NMOS    0.75   13.68 mV        21.69 mV
===============  ======  =====  ==============  ===============

``make vth`` and ``tests/vth.test`` at commit 25f1380, which only adds prints to that test, were run on the b9aafc8 clone after its CI. The sweep found all 60 devices of the nine 10-year netlists at their requested shifts, the 28 PMOS and the 32 NMOS each within 0.001 mV. The largest shifts are 50.00 mV (inv_8 Xp0) and 21.69 mV (xnor2_1 Xn_nand), measured as requested. ``hand-shifts`` aged xnor2_1 with P(A) = 0.1 and P(B) = 0.5, A_ref 0.00075 and A_n,ref 0.0003, and swept it.

=============  ======  ==============================  ==============================
device         SP      125 C, measured and by hand     85 C, measured and by hand
=============  ======  ==============================  ==============================
Xp_a           0.9     97.79 mV, 97.79 mV              70.62 mV, 70.62 mV
Xp_nand        0.05    54.86 mV, 54.86 mV              39.61 mV, 39.61 mV
Xn_a           0.1     25.21 mV, 25.21 mV              18.20 mV, 18.20 mV
Xn_nand        0.95    39.54 mV, 39.54 mV              28.55 mV, 28.55 mV
=============  ======  ==============================  ==============================

``alter-second-simulation`` in the b9aafc8 run shifted the ``delvto`` of every a21oi_1 device on the fresh netlist, at the fourth slew and load of the A1 arc. The rising output took 153.4 ps against 152.8 ps in the 10-year table, and the falling output, which PBTI slows, 74.2 ps against 73.9 ps, both within 0.4%.

``make study`` on the same clone characterised the nine cells at 10 years once more with the PMOS shift alone, from the NBTI inputs of the flow's stress file, and compared every table of the fresh corner at its grid points with both aged corners. The medians are over all grid points of the class and edge, and the worst is the largest change in magnitude. The measured tables of left-out arcs are included.

====================================  ======  ======  ==============================  ==============================
arc class                             output  points  NBTI alone: median, worst       both shifts: median, worst
====================================  ======  ======  ==============================  ==============================
combinational negative_unate          fall    4074    -0.46 ps (-0.28%), -18.74 ps    +6.12 ps (+3.38%), +40.59 ps
combinational negative_unate          rise    4074    +27.15 ps (+8.00%), +157.31 ps  +26.34 ps (+7.95%), +157.25 ps
combinational positive_unate          fall    524     +11.74 ps (+4.87%), +58.15 ps   +15.02 ps (+5.92%), +68.63 ps
combinational positive_unate          rise    524     +6.31 ps (+4.01%), +95.60 ps    +16.82 ps (+7.36%), +111.13 ps
three_state_disable positive_unate    fall    98      -0.90 ps (-3.75%), -58.65 ps    -0.88 ps (-3.66%), -58.65 ps
three_state_disable positive_unate    rise    98      -0.09 ps (-0.22%), -9.71 ps     +1.39 ps (+2.84%), +12.36 ps
three_state_enable negative_unate     fall    63      +12.53 ps (+4.98%), +53.67 ps   +14.93 ps (+5.96%), +59.17 ps
three_state_enable negative_unate     rise    63      +32.62 ps (+8.40%), +131.24 ps  +32.63 ps (+8.40%), +131.25 ps
====================================  ======  ======  ==============================  ==============================

The run bears out the expectation for inverting arcs. With NBTI alone a falling output of a negative_unate arc does not slow, since its NMOS pull-down is untouched and its input comes from a source, and PBTI moves its median from -0.28% to +3.38%, while the rising output hardly changes. Positive_unate arcs (buf_2, ebufn_2 A and the xnor2_1 and mux2i_1 states) have an inverting first stage, so NBTI already slows their falling output through the first stage's rise, and PBTI slows both edges further, the rising output most (median +4.01% to +7.36%), through the first stage's fall. The three-state enable arcs gain about one point on the falling output with PBTI and nothing on the rising output. The worst disable changes, -58.65 ps on the 1 to Z edge, lie on the step of that delay near 35 ps slew (section Grid), which moves with ageing.

Convergence
-----------

``tests/convergence.test`` ran every table of the cells at a step share of 0.02 and ``reltol`` 1e-3 against half of each, on delay, transition and every ECSM crossing, at the four corners of the kit's grid. All moves of the six cells were below the 0.2 ps or 0.5% of the test in the d951964 run, listed below, and all 2744 moves of the nine cells were again in the 97f1663 run, which adds the disable transitions.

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

In the d951964 run, the inv_8 A capacitance is 16.44 fF rising and 16.45 fF falling, 0.9% above gate area times the oxide capacitance of each model bin, 16.29 fF (8 x 0.65 x 0.15 um² at 4.148 nm and 8 x 1.0 x 0.15 um² at 4.23 nm). ``pincap-hand`` in ``tests/flow.test`` allows 10%. The ebufn_2 Z capacitance with TE_B high is 3.17 fF rising and 2.95 fF falling, from the run at commit 429cca8.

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

In the 97f1663 run the same test compared 1372 ebufn_2 figures, the disable transitions included, and the largest differences were unchanged.

Budget
------

``tclsh flows/budget.tcl CORNER`` read every run folder of the 97f1663 run and counted the points of each deck. Confirmation, table, probe, pin capacitance and held-out runs are all counted. It also times the model load with one run of the arc deck that holds only an operating point, which took 0.06 to 0.09 s in repeated budget runs, 1% to 2% of the ngspice time of a corner.

============  ==========================  ====  ==========  ===========  ===========
corner        cell                        runs  transients  seconds      s/transient
============  ==========================  ====  ==========  ===========  ===========
tt            ``inv_8``                   10    1590        20.4         0.012
tt            ``a21oi_1``                 23    3606        107.6        0.029
tt            ``mux2i_1``                 23    4060        195.3        0.048
tt            ``xnor2_1``                 16    2552        141.3        0.055
tt            ``ebufn_2``                 24    1614        82.1         0.050
tt            ``o211ai_4``                30    5428        238.3        0.044
tt            ``nand2_1``                 17    2212        45.6         0.020
tt            ``nor2_1``                  16    1508        32.5         0.021
tt            ``buf_2``                   7     322         12.0         0.036
tt_nbti_10y   ``inv_8``                   6     906         11.0         0.012
tt_nbti_10y   ``a21oi_1``                 12    3188        77.1         0.024
tt_nbti_10y   ``mux2i_1``                 14    3580        138.7        0.038
tt_nbti_10y   ``xnor2_1``                 9     2112        107.5        0.051
tt_nbti_10y   ``ebufn_2``                 19    1738        104.4        0.059
tt_nbti_10y   ``o211ai_4``                17    4920        196.4        0.040
tt_nbti_10y   ``nand2_1``                 11    1452        31.7         0.021
tt_nbti_10y   ``nor2_1``                  9     1276        24.5         0.019
tt_nbti_10y   ``buf_2``                   4     248         9.4          0.037
============  ==========================  ====  ==========  ===========  ===========

Each flow records its own wall time in ``build/checks/CORNER/flow.tcl``, and the budget compares it with the summed ngspice time of the corner. The fresh wall time counts ``define_cell``, ``discover_arcs``, ``char_cell``, the held-out bench and the writer, and the aged one ``char_cell``, the held-out bench and the writer.

==============  ==========  ===========  ====  ====================================
corner          ngspice     flow wall    jobs  wall times jobs over ngspice time
==============  ==========  ===========  ====  ====================================
tt              875.2 s     450 s        2     1.03
tt_nbti_10y     700.7 s     369 s        2     1.05
==============  ==========  ===========  ====  ====================================

``.ci/run`` took 1046 s in all, 17.4 minutes on two jobs. The run of d1ddc4a, with six cells, took 1014 s with the same refinement, and the 4f6cd50 run, with shared axes of at most 10 points and no aged refinement, 539 s. The three added cells cost about 90 s of ngspice at ``tt`` and 66 s at 10 years.

The b9aafc8 run, with the playback and path benches and both shifts at 10 years, took 1279 s, 21.3 minutes on two jobs, while another CI clone ran beside it for its first 6 minutes. Its fresh flow took 528 s and its aged flow 429 s of wall time, and the path bench about 9 s for both corners. That is below the 40 minutes past which the design's fixed sample applies, so CI characterises every cell at both corners.
