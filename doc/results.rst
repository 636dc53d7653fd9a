Results
=======

The figures below come from one run of ``JOBS=2 .ci/run`` on a clean clone of commit 51b2cce, on an 8-core machine that ran the 1-year run beside it (the 51b2cce run), unless a section names another run. That commit indexes a three-state output's tables by the total net capacitance and writes ebufn_2 at every corner, with the view of section Sign-off. The 1-year figures come from ``make all JOBS=4`` and then ``make signoff-1y`` (both signoff configurations with ``-D stamp=1y``, the chain at the three corners and both mappings at the three corners) on a second clean clone of 51b2cce (the 1-year run). The figures of the external-capacitor index that the one-stage cases and the kit comparison set beside the new ones come from ``make JOBS=6`` on a clean clone of ebce83e, the commit before (the ebce83e run). The sections Ageing, PBTI, Die-temperature loop, Convergence, Pin capacitance and Netlists and models keep the earlier runs they name, where their figures still stand. The sections SG13G2 twins and SG13G2 ageing come from a run of ``make signoff-all`` that they describe (the signoff-all run), and from the CI run of 254980c for the twins' fixed sample. The sections Storage cells and History of the enable arcs, the tables of signoff's enable decks and the first two paragraphs of Budget come from the later runs they name: the CI runs of 75fcb5a and 814680d, ``make signoff-all`` on a clean clone of 814680d, and ``make history`` and the deck runs on the signoff-all build of 6360ee2.

Sign-off
--------

In the e38cec8 run ``signoff run signoff/aged-sense.toml`` judged the nine cells that the sky130 libraries now write, with dfrtp_1 at ``tt``. Lock, logic (19 of 19), reference, arcs (735 of 735) and faults (all nine planted faults caught) passed, and liberty stood open on the rows of ebufn_2 at both corners and of dfrtp_1 at ``tt_bti_10y``, since those cells are not in the libraries. The rebuilt item failed, since the committed sample of xnor2_1 still held the old capacitances, and the commit after it writes the sample again. ``signoff run signoff/aged-sense-view.toml`` judged ebufn_2's tables in the view and stood open on the one enable slew item of its ``tool:`` row, with the capacitance items not compared under ``differs`` (section Pin capacitance). The figures of the rest of this section come from the 51b2cce run, which still wrote ebufn_2.

In the 51b2cce run ``signoff run signoff/aged-sense.toml`` judged the ten cells at ``tt`` and ``tt_bti_10y`` and ended SIGNOFF OPEN. Lock, rebuilt, logic (20 of 20 items), liberty (88 of 88, the 20 area items against the kit's LEF among them), reference and faults (all eight planted faults caught) passed. Arcs passed 720 of its 749 items, and the other 29 are ebufn_2's delay, slew and energy items at both corners, which stand under the ``tool:`` rows of ``signoff/pending``. signoff simulates a table's index as a capacitor outside Z, where the released library, OpenSTA and both kits count Z's own capacitance in it (Design, section Three-state index). Every capacitance and leakage item of ebufn_2 passed.

``signoff run signoff/aged-sense-view.toml`` judged the view of ebufn_2 at the capacitor outside Z at both corners and ended SIGNOFF OPEN. Lock, liberty (16 of 16) and logic (2 of 2) passed, and arcs passed 35 of its 36 items. The one open item is the enable slew between grid points at ``tt``.

================================================================  ==============================================
open item                                                         reason
================================================================  ==============================================
``sky130_fd_sc_hd__ebufn_2/tt/slew/TE_B-Z~neg/rise/between``      signoff's enable deck starts from an output
                                                                  stage that is not at rest (below)
================================================================  ==============================================

At 558.6 ps slew and 0.8775 fF outside Z, signoff's run gave a rising slew of 87.09 ps against 81.87 ps in the view's table (-6.0%, 4.35 ps allowed). Its generated deck for that point, taken from the ``make signoff-all`` build of 6360ee2 and run again here with one element changed at a time (the deck runs), gave the values below. In that deck A switches from 0 to 1 while the driver is disabled, 2.5 ns before the TE_B ramp, and the operating point is solved with Z floating. Either leaves the node between the TE_B pull-up pair and the A drive pair away from where it sits at rest, and the enable edge starts from that history. Releasing Z 0.5 ns before the ramp changes nothing here.

==============================================================  ==========  =========
deck                                                            delay (ps)  slew (ps)
==============================================================  ==========  =========
signoff's deck as written                                       160.06      87.09
the same at a 1 ps step                                         160.27      86.80
from rest, A high and Z pulled low from the operating point     165.84      82.09
A switching alone                                               160.74      86.46
the operating point with Z floating alone                       159.65      87.22
``arc.sp`` from rest                                            165.89      82.05
``arc.sp`` after the history bench's lead-in                    161.23      85.93
the view's table                                                164.73      81.87
==============================================================  ==========  =========

The item stands under a ``tool:`` row that gives these values, and ``view-enable-stand-in`` in ``tests/view.test`` runs our deck at that point and holds the table to it within 5% or 2 ps. Section Three-state arcs gives the history bench's largest differences.

The 1-year run ended both configurations SIGNOFF OPEN on the same rows, with arcs 721 of 752 on the released libraries, the view's 1-year items all passing, and faults 8 of 8. It then timed the chain and both mapped designs within 10% at all three corners (sections Path bench and Mapping).

=======================================  =========  =======
figure                                   value      limit
=======================================  =========  =======
``kit_median_error_tt_plain_pct``        10.65      25
=======================================  =========  =======

The reference check compares the fresh corner only. The aged corners carry ``unlike_kit``, because the kit has no ageing data.

In the run of ``.ci/run`` on a clean clone of commit c055072 (10-year stress at a fixed 125 C), signoff's arcs check found three leakage items of mux2i_1 at ``tt_bti_10y`` missing. signoff solves the three states it samples for a cell in one operating point, and in that corner the node pull_down_a1 floats between two off NMOS when S and A1 are low. ``mux2i-leakage-alone`` in ``tests/power.test`` runs each of those states alone in signoff's compatibility mode and compares them with the written values. With the loop's lower stress all those items pass, and the pending check no longer lets a ``tool:`` row stand on a leakage item.

Cells and arcs
--------------

Every cell mirrors the kit netlist with every device within 1%, inv_1 included. Every function and three-state condition equals the kit's, and every kit arc has its counterpart. These differences from the kit's tt Liberty are expected and stay in ``build/arcs/CELL.kitdiff`` as ``when`` lines. The kit writes the two senses of each non-unate arc without ``when``, and we write one group for each side state with its condition.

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

Storage cells
-------------

The figures of this section come from the CI run of 814680d (dfrtp_1) and from ``make signoff-all JOBS=4`` on a clean clone of 814680d, beside that CI run (the 814680d signoff-all run), which adds dfxtp_1 and dlxtp_1 at ``tt``. netgen matched each of the three netlists with the kit's uniquely, every W and L within 1%. Each form equals the kit's attribute by attribute, every delay arc of the kit has its counterpart, and the kit's constraint arcs stand under the ``unbuilt:constraints:`` rows.

===========  =====================================  ======  ======  =====================================
cell         form                                   states  known   changes in the confirming walk
===========  =====================================  ======  ======  =====================================
dfrtp_1      ff, clocked_on CLK, next_state D,      77      71      56
             clear !RESET_B
dfxtp_1      ff, clocked_on CLK, next_state D       24      18      26
dlxtp_1      latch, enable GATE, data_in D          16      12      17
===========  =====================================  ======  ======  =====================================

Every confirming walk agreed with the switch-level values at every step. Each arc stopped within the refinement bound, and none missed at a held-out point. The last two columns give the kit's median error of the arc's tables from signoff's CSV of the signoff-all run, the clear arc's default group and its four ``when`` groups taken together.

=============================  =====  ======  ==================  ===============  =================
arc                            axes   judge   held-out worst      kit median       kit median
                                              (third, centre)     delay            slew
=============================  =====  ======  ==================  ===============  =================
dfrtp_1 CLK-Q rising_edge      7x7    0.48    0.37, 0.44          36.2%            20.6%
dfrtp_1 RESET_B-Q clear        7x8    0.88    0.60, 0.57          17.3% to 17.8%   16.2% to 19.7%
dfxtp_1 CLK-Q rising_edge      7x7    0.48    0.39, 0.46          33.6%            13.8%
dlxtp_1 D-Q combinational      7x7    0.31    0.25, 0.30          20.3%            12.5%
dlxtp_1 GATE-Q rising_edge     7x7    0.48    0.38, 0.46          29.4%            12.6%
=============================  =====  ======  ==================  ===============  =================

Our clock to output delays are faster than the kit's at light loads (dfrtp_1 at 10 ps and 0.5 fF: 163 ps rising against the kit's 281 ps) and slower at the heaviest load, as a netlist without parasitics would be. The kit median of the whole library at ``tt`` was 10.94% with dfrtp_1 in the CI run and 11.13% with all three cells in the signoff-all run (10.65% without them in the review's run). Playback drove the receiver from each cell at its three held-out points within its bound, the worst at 0.33 of the allowance for dfrtp_1, 0.29 for dfxtp_1 and 0.29 for dlxtp_1, each on the receiver's own delay at 70.2 ps slew.

signoff passed logic, liberty and arcs on dfrtp_1 at ``tt`` in the CI run, and on all three cells at ``tt`` under ``aged-sense-all.toml`` in the signoff-all run (logic 3 of 3 items, arcs 62 of 62). Its liberty check notes the setup and hold arcs that the library leaves out. The three liberty items that stand open are the storage cells' presence at the aged corner, under their rows. ``flows/budget.tcl tt`` of the signoff-all run counted 352.4 s of ngspice for dfrtp_1, whose four clear tables cost most of it, 116.8 s for dfxtp_1 and 105.5 s for dlxtp_1, and ``flows/storage.tcl`` took 106.7 s at 4 jobs to add the two cells and run the benches of every cell again. Section Budget gives dfrtp_1's cost in CI.

The planted ``stored_after_falling_edge`` was caught by signoff's logic check in the CI run, where the faulted library said ``clocked_on : "!CLK"`` and 14 of 57 steps of dfrtp_1 differed in a trial on a scratch build, and its liberty check found both clock arcs against the function.

Grid
----

``tclsh flows/report.tcl CORNER`` printed each arc's final axes (slews by loads), why its refinement stopped, its cell judge, its worst held-out shares at the thirds and at the centres, each as a share of the full bound of 5% or 2 ps, and whether the library writes it. A share above 1 is a miss. At ``tt``:

==========  ==============================  ======  =============================  =====  =====  ======  =======
cell        arc                             axes    stop                           judge  third  centre  written
==========  ==============================  ======  =============================  =====  =====  ======  =======
inv_8       A-Y-combinational               13x20   within the refinement bound    0.77   0.22   0.26    yes
a21oi_1     A1-Y-combinational              12x12   within the refinement bound    0.86   0.28   0.14    yes
a21oi_1     A2-Y-combinational              11x11   within the refinement bound    0.85   0.39   0.46    yes
a21oi_1     B1-Y-combinational              13x15   within the refinement bound    0.84   0.31   0.43    yes
mux2i_1     A0-Y-combinational              12x14   within the refinement bound    0.73   0.30   0.26    yes
mux2i_1     A1-Y-combinational              12x14   within the refinement bound    0.72   0.30   0.27    yes
mux2i_1     S-Y-combinational               11x11   within the refinement bound    0.83   0.39   0.46    yes
xnor2_1     A-Y-combinational               11x11   within the refinement bound    0.82   0.42   0.45    yes
xnor2_1     B-Y-combinational               12x13   within the refinement bound    0.88   0.27   0.31    yes
ebufn_2     A-Z-combinational               9x7     within the refinement bound    0.52   0.32   0.34    yes
ebufn_2     TE_B-Z-three_state_enable       9x7     within the refinement bound    0.79   0.48   0.40    yes
ebufn_2     TE_B-Z-three_state_disable      10x7    within the refinement bound    0.39   0.39   0.36    yes
o211ai_4    A1-Y-combinational              11x10   within the refinement bound    0.80   0.35   0.39    yes
o211ai_4    A2-Y-combinational              11x13   within the refinement bound    0.87   0.39   0.42    yes
o211ai_4    B1-Y-combinational              12x13   within the refinement bound    0.81   0.37   0.07    yes
o211ai_4    C1-Y-combinational              12x14   within the refinement bound    0.73   0.48   0.18    yes
nand2_1     A-Y-combinational               12x17   within the refinement bound    0.71   0.31   0.18    yes
nand2_1     B-Y-combinational               11x15   within the refinement bound    0.89   0.37   0.45    yes
nor2_1      A-Y-combinational               12x13   within the refinement bound    0.80   0.29   0.17    yes
nor2_1      B-Y-combinational               13x16   within the refinement bound    0.83   0.31   0.18    yes
buf_2       A-X-combinational               9x7     within the refinement bound    0.63   0.38   0.40    yes
inv_1       A-Y-combinational               12x18   within the refinement bound    0.78   0.35   0.17    yes
==========  ==============================  ======  =============================  =====  =====  ======  =======

At ``tt_bti_10y``:

==========  ==============================  ======  =============================  =====  =====  ======  =======
cell        arc                             axes    stop                           judge  third  centre  written
==========  ==============================  ======  =============================  =====  =====  ======  =======
inv_8       A-Y-combinational               13x20   within the refinement bound    0.83   0.19   0.26    yes
a21oi_1     A1-Y-combinational              12x12   within the refinement bound    0.82   0.25   0.12    yes
a21oi_1     A2-Y-combinational              11x11   within the refinement bound    0.84   0.38   0.46    yes
a21oi_1     B1-Y-combinational              13x16   within the refinement bound    0.81   0.29   0.18    yes
mux2i_1     A0-Y-combinational              12x15   within the refinement bound    0.70   0.25   0.28    yes
mux2i_1     A1-Y-combinational              12x15   within the refinement bound    0.70   0.25   0.28    yes
mux2i_1     S-Y-combinational               11x11   within the refinement bound    0.81   0.38   0.45    yes
xnor2_1     A-Y-combinational               11x11   within the refinement bound    0.77   0.39   0.44    yes
xnor2_1     B-Y-combinational               12x13   within the refinement bound    0.85   0.27   0.29    yes
ebufn_2     A-Z-combinational               9x7     within the refinement bound    0.53   0.32   0.32    yes
ebufn_2     TE_B-Z-three_state_enable       9x7     within the refinement bound    0.70   0.44   0.36    yes
ebufn_2     TE_B-Z-three_state_disable      10x7    within the refinement bound    0.38   0.38   0.36    yes
o211ai_4    A1-Y-combinational              11x10   within the refinement bound    0.79   0.31   0.37    yes
o211ai_4    A2-Y-combinational              11x13   within the refinement bound    0.88   0.40   0.39    yes
o211ai_4    B1-Y-combinational              12x13   within the refinement bound    0.84   0.35   0.06    yes
o211ai_4    C1-Y-combinational              12x14   within the refinement bound    0.71   0.52   0.18    yes
nand2_1     A-Y-combinational               12x17   within the refinement bound    0.71   0.30   0.17    yes
nand2_1     B-Y-combinational               11x16   within the refinement bound    0.88   0.36   0.45    yes
nor2_1      A-Y-combinational               12x14   within the refinement bound    0.77   0.27   0.16    yes
nor2_1      B-Y-combinational               13x16   within the refinement bound    0.81   0.29   0.18    yes
buf_2       A-X-combinational               9x7     within the refinement bound    0.57   0.37   0.37    yes
inv_1       A-Y-combinational               12x18   within the refinement bound    0.79   0.33   0.17    yes
==========  ==============================  ======  =============================  =====  =====  ======  =======

At ``tt_bti_1y``, from the 1-year run:

==========  ==============================  ======  =============================  =====  =====  ======  =======
cell        arc                             axes    stop                           judge  third  centre  written
==========  ==============================  ======  =============================  =====  =====  ======  =======
inv_8       A-Y-combinational               13x20   within the refinement bound    0.81   0.19   0.25    yes
a21oi_1     A1-Y-combinational              12x12   within the refinement bound    0.84   0.26   0.12    yes
a21oi_1     A2-Y-combinational              11x11   within the refinement bound    0.84   0.39   0.46    yes
a21oi_1     B1-Y-combinational              13x16   within the refinement bound    0.82   0.30   0.18    yes
mux2i_1     A0-Y-combinational              12x14   within the refinement bound    0.75   0.31   0.28    yes
mux2i_1     A1-Y-combinational              12x14   within the refinement bound    0.75   0.31   0.28    yes
mux2i_1     S-Y-combinational               11x11   within the refinement bound    0.80   0.38   0.46    yes
xnor2_1     A-Y-combinational               11x11   within the refinement bound    0.78   0.41   0.45    yes
xnor2_1     B-Y-combinational               12x13   within the refinement bound    0.86   0.27   0.32    yes
ebufn_2     A-Z-combinational               9x7     within the refinement bound    0.51   0.32   0.33    yes
ebufn_2     TE_B-Z-three_state_enable       9x7     within the refinement bound    0.73   0.45   0.38    yes
ebufn_2     TE_B-Z-three_state_disable      10x7    within the refinement bound    0.39   0.39   0.36    yes
o211ai_4    A1-Y-combinational              11x10   within the refinement bound    0.79   0.32   0.37    yes
o211ai_4    A2-Y-combinational              11x13   within the refinement bound    0.88   0.41   0.40    yes
o211ai_4    B1-Y-combinational              12x13   within the refinement bound    0.83   0.36   0.06    yes
o211ai_4    C1-Y-combinational              12x14   within the refinement bound    0.72   0.50   0.18    yes
nand2_1     A-Y-combinational               12x17   within the refinement bound    0.70   0.31   0.18    yes
nand2_1     B-Y-combinational               11x16   within the refinement bound    0.87   0.36   0.45    yes
nor2_1      A-Y-combinational               12x14   within the refinement bound    0.77   0.28   0.16    yes
nor2_1      B-Y-combinational               13x16   within the refinement bound    0.82   0.30   0.18    yes
buf_2       A-X-combinational               9x7     within the refinement bound    0.59   0.38   0.38    yes
inv_1       A-Y-combinational               12x18   within the refinement bound    0.79   0.34   0.17    yes
==========  ==============================  ======  =============================  =====  =====  ======  =======

Every arc stopped within the refinement bound at every corner, so no arc is left out by the cell judge. inv_8 at ``tt`` ends with 20 loads, the new cap, and its judge is 0.77, where the review's run of 22e9fdc found 1.15 at the cap of 16. The ebufn_2 disable arc refines like the others with its delay at the 20% level (section Three-state arcs). ebufn_2's axes run on the capacitors outside Z, from 0.4997 fF to 125.437 fF, and it is written at every corner. Only its rows changed from the 750412a run, whose figures every other row repeats to the last digit.

Playback
--------

Every characterised cell drove the nand2_1 receiver at three held-out points at each corner. ebufn_2 drove at the capacitors one third into its external intervals, so its rows differ from the 750412a run, and the other rows repeat it. Each entry gives the worst share of the allowance of 5% or 2 ps with its error and the slew where it fell, for the delay from the driver's input and for the receiver's own delay. No delay missed, so the bench left nothing out.

============  ==========  ==============================  ==============================
corner        cell        worst driver-input delay        worst receiver delay
============  ==========  ==============================  ==============================
tt            inv_8       0.17 (0.98 ps at 0.07019 ns)    0.24 (1.08 ps at 0.07019 ns)
tt            a21oi_1     0.07 (0.45 ps at 0.01321 ns)    0.47 (2.64 ps at 0.07019 ns)
tt            mux2i_1     0.06 (0.42 ps at 0.01321 ns)    0.47 (2.65 ps at 0.07019 ns)
tt            xnor2_1     0.05 (1.69 ps at 0.8596 ns)     0.45 (2.53 ps at 0.07019 ns)
tt            ebufn_2     0.25 (2.00 ps at 0.01321 ns)    0.35 (1.70 ps at 0.07019 ns)
tt            o211ai_4    0.25 (2.16 ps at 0.07019 ns)    0.51 (2.56 ps at 0.01321 ns)
tt            nand2_1     0.14 (0.89 ps at 0.01321 ns)    0.46 (2.66 ps at 0.07019 ns)
tt            nor2_1      0.07 (0.41 ps at 0.01321 ns)    0.27 (1.23 ps at 0.01321 ns)
tt            buf_2       0.06 (0.61 ps at 0.07019 ns)    0.11 (0.46 ps at 0.07019 ns)
tt            inv_1       0.13 (0.73 ps at 0.01321 ns)    0.48 (6.43 ps at 0.8596 ns)
tt_bti_10y    inv_8       0.17 (1.05 ps at 0.07019 ns)    0.24 (1.15 ps at 0.07019 ns)
tt_bti_10y    a21oi_1     0.04 (0.42 ps at 0.07019 ns)    0.50 (2.92 ps at 0.07019 ns)
tt_bti_10y    mux2i_1     0.04 (0.41 ps at 0.07019 ns)    0.50 (2.93 ps at 0.07019 ns)
tt_bti_10y    xnor2_1     0.06 (2.24 ps at 0.8596 ns)     0.48 (2.83 ps at 0.07019 ns)
tt_bti_10y    ebufn_2     0.25 (2.11 ps at 0.01321 ns)    0.37 (1.85 ps at 0.07019 ns)
tt_bti_10y    o211ai_4    0.26 (2.40 ps at 0.07019 ns)    0.53 (2.78 ps at 0.01321 ns)
tt_bti_10y    nand2_1     0.12 (0.76 ps at 0.01321 ns)    0.49 (2.96 ps at 0.07019 ns)
tt_bti_10y    nor2_1      0.06 (2.11 ps at 0.8596 ns)     0.28 (1.33 ps at 0.01321 ns)
tt_bti_10y    buf_2       0.05 (0.53 ps at 0.07019 ns)    0.10 (0.44 ps at 0.07019 ns)
tt_bti_10y    inv_1       0.12 (0.66 ps at 0.01321 ns)    0.52 (7.39 ps at 0.8596 ns)
============  ==========  ==============================  ==============================

The receiver's own delay is the harder figure everywhere, because the driver's delay hides part of an error in the total. inv_1 driving at 0.86 ns slew, with 6.43 ps of 13.5 ps allowed at ``tt``, is the largest error in ps.

One-stage cases
---------------

Each cell's stage of the chain was timed alone at its lightest external load and 80 ps input slew, in OpenSTA on the library of the measured cells and in ngspice on the corner's netlist, before the final write. For ebufn_2 that load is 0.4997 fF outside Z, which OpenSTA adds to Z's written capacitance and so looks up at the first written index. The error is OpenSTA's against ngspice's path delay on each input edge. The 1-year column comes from the 1-year run.

==========  ===========  =================  =======================  ======================
cell        load (fF)    tt rise, fall      tt_bti_10y rise, fall    tt_bti_1y rise, fall
==========  ===========  =================  =======================  ======================
inv_8       0.5          -0.77%, -0.41%     -0.74%, -0.40%           -0.77%, -0.41%
a21oi_1     0.5          -0.57%, -0.11%     -0.55%, -0.08%           -0.55%, -0.09%
mux2i_1     0.5          -0.57%, -0.40%     -0.56%, +0.05%           -0.55%, -0.12%
xnor2_1     0.5          -1.54%, -0.14%     -1.48%, -0.14%           -1.50%, -0.14%
ebufn_2     0.4997       -1.13%, +0.09%     -1.03%, +0.09%           -1.08%, +0.09%
o211ai_4    0.5          -1.12%, -0.09%     -1.12%, -0.10%           -1.13%, -0.10%
nand2_1     0.5          -0.59%, -0.41%     -0.56%, -0.38%           -0.56%, -0.39%
nor2_1      0.5          -0.60%, -0.16%     -0.60%, -0.09%           -0.60%, -0.12%
buf_2       0.5          -1.37%, +0.10%     -1.21%, +0.11%           -1.28%, +0.11%
inv_1       0.5          -0.69%, -0.41%     -0.64%, -0.40%           -0.66%, -0.39%
==========  ===========  =================  =======================  ======================

Every cell is within 1.6% on both edges at every corner, and none is left out. In the ebce83e run, whose ebufn_2 tables took the index as the capacitor outside Z, the same case at the lightest index of 3.2537 fF timed much slower in OpenSTA than in ngspice, and ebufn_2 was left out at every corner.

==============  ====================================  ====================================
corner          external index (ebce83e run)          written index (51b2cce run)
==============  ====================================  ====================================
tt              +23.99% (0.1350 ns, 0.1089 ns),       -1.13% (0.0830 ns, 0.0839 ns),
                +9.06%                                +0.09%
tt_bti_10y      +24.13% (0.1403 ns, 0.1130 ns),       -1.03% (0.0857 ns, 0.0866 ns),
                +8.75%                                +0.09%
tt_bti_1y       +24.07% (0.1383 ns, 0.1114 ns),       -1.08% (0.0847 ns, 0.0856 ns),
                +8.87%                                +0.09%
==============  ====================================  ====================================

Each entry gives the rising and then the falling input edge, with OpenSTA's and ngspice's path delays of the rising edge. The rows of every other cell repeat the 750412a run.

Nets with several receivers
---------------------------

The rows of ``tests/cases/nets.tcl`` ran before the final write of the e38cec8 run. Each figure is the row's worst of its two slews and two input edges, OpenSTA against ngspice.

=================  ============================  ============================
row                tt                            tt_bti_10y
=================  ============================  ============================
fanout_4_inv_1     +5.28% (fall, 0.1 ns)         +5.04% (fall, 0.1 ns)
fanout_30_inv_1    -2.72% (fall, 0.1 ns)         -2.94% (fall, 0.1 ns)
fanout_30_nand2_1  -1.61% (fall, 0.1 ns)         -1.69% (fall, 0.1 ns)
fanout_8_o211ai_4  -0.88% (rise, 1.0 ns)         -0.77% (rise, 1.0 ns)
fanout_80_buf_2    -5.36% (rise, 0.1 ns)         -5.78% (rise, 0.1 ns)
fanout_40_dfxtp_1  not timed (not built in CI)   not timed (no aged dfxtp_1)
bus_3_a_low        +22.61% (fall, 0.1 ns)        +21.75% (fall, 0.1 ns)
bus_3_a_high       +45.08% (rise, 0.1 ns)        +46.31% (rise, 0.1 ns)
bus_7_a_low        +42.08% (fall, 0.1 ns)        +40.51% (fall, 0.1 ns)
bus_7_a_high       +78.74% (rise, 0.1 ns)        +80.87% (rise, 0.1 ns)
bus_15_a_low       +72.80% (fall, 0.1 ns)        +70.31% (fall, 0.1 ns)
bus_15_a_high      +114.90% (rise, 0.1 ns)       +118.12% (rise, 0.1 ns)
=================  ============================  ============================

``tclsh flows/storage.tcl 8`` on the build of the e38cec8 run timed the dfxtp_1 row at ``tt``, and its worst figure was +4.75% (fall, 0.1 ns).

The same bench on the tables and capacitances of 9bf72a2, charge over the whole swing, missed every row as the review found. Its worst figures at ``tt`` were +18.80% for fanout_4_inv_1, +19.61% for fanout_30_inv_1, +19.81% for fanout_30_nand2_1, +20.22% for fanout_8_o211ai_4, +14.92% for fanout_80_buf_2, +14.09% for fanout_40_dfxtp_1 and +100.03% for bus_15_a_high.

A disabled ebufn_2 takes a charge by the net's middle that depends on its A. Z reads 3.48 fF rising and 1.26 fF falling at A low and 1.12 fF and 4.42 fF at A high at ``tt`` (3.47, 1.22, 1.10 and 4.33 fF after 10 years), so no value per edge times the bus at both data states. Three values were tried in OpenSTA against the same ngspice runs, with Z's capacitance set in the library of the measured cells.

==============================================  =========================  =========================
Z capacitance                                   worst bus row, tt          worst bus row, tt_bti_10y
==============================================  =========================  =========================
the larger state, as the library writes it      +114.90%                   +118.12%
the mean of the two A states                    +53.6%                     +55.0%
the best single value tried                     -38.1% (1.92 / 2.28 fF)    +37.9% (1.96 / 2.30 fF)
==============================================  =========================  =========================

ebufn_2 is therefore left out of the sky130 libraries at every corner, under its rows ``aged-sense:liberty:sky130_fd_sc_hd__ebufn_2/tt/present`` and ``.../tt_bti_*/present``, and the chain is timed without it. Its tables stay in the view, which signoff judges. The twins' ``sg13g2_ebufn_2`` has no bus row, and its Z is measured the same way, so the same miss is to be expected there.

Path bench
----------

The figures of this section come from the 1-year run, which timed the chain at all three corners. The chain of ``tests/cases/chain.v`` was timed at an input slew of 80 ps and an output load of 8 fF. Every kind is in the chain at every corner, ebufn_2 included.

============  ======  ================  ================  ========
corner        input   OpenSTA (ns)      ngspice (ns)      error
============  ======  ================  ================  ========
tt            rise    0.8636            0.8694            -0.67%
tt            fall    0.8216            0.8244            -0.34%
tt_bti_10y    rise    0.9011            0.9070            -0.65%
tt_bti_10y    fall    0.8556            0.8583            -0.32%
tt_bti_1y     rise    0.8868            0.8927            -0.66%
tt_bti_1y     fall    0.8427            0.8453            -0.31%
============  ======  ================  ================  ========

Each stage's delay and output slew at ``tt_bti_10y`` with a rising input are given below, OpenSTA first. The bench prints the same for every path, corner and edge.

======================  ==============  ================  ================
stage                   output          delay (ps)        slew (ps)
======================  ==============  ================  ================
buf_2 A to X            rise            85.3 / 84.9       21.8 / 19.9
nand2_1 A to Y          fall            29.0 / 28.0       21.6 / 21.5
nor2_1 A to Y           rise            78.8 / 80.0       66.8 / 61.8
a21oi_1 A1 to Y         fall            62.4 / 62.5       43.3 / 48.1
xnor2_1 A to Y          rise            110.9 / 112.4     85.4 / 79.8
mux2i_1 A0 to Y         fall            94.0 / 88.2       74.8 / 75.5
o211ai_4 A1 to Y        rise            115.1 / 120.1     65.8 / 68.3
ebufn_2 A to Z          rise            221.5 / 224.7     204.4 / 221.3
inv_8 A to Y            fall            18.5 / 15.8       25.5 / 33.9
inv_1 A to Y            rise            85.6 / 90.5       94.2 / 95.2
======================  ==============  ================  ================

With ebufn_2 back in the chain, whose stage was 13% slow in OpenSTA on the external-capacitor index, every path agrees within 0.7%. ebufn_2 now sits between o211ai_4 and inv_8, so o211ai_4 drives Z's input A instead of inv_8's 16 fF input, which is why its stage is faster than in the 750412a chain. ``stage-slew-second-simulation`` in ``tests/paths.test`` times a one-stage path of inv_1 at 80 ps and 8 fF and compares the simulated stage slew with an ``arc.sp`` run of the same point. In the suite of the 51b2cce run the path deck gave 89.99 ps rising and 42.65 ps falling, and the arc deck 90.01 ps and 42.67 ps.

Mapping
-------

Yosys mapped both designs once with the cells that every judged corner writes whole, which are all ten, so no cell is ``dont_use``. ABC maps no logic to the three-state ebufn_2, and the mapped netlists hold the same cells as in the 750412a run. With inv_1 as the inverter, both designs map at every corner. OpenSTA timed each mapped netlist at an input slew of 0.1 ns and an output load of 10 fF (worst path), and the path bench then timed the worst true path at 80 ps and 8 fF on both edges, in OpenSTA and in ngspice. The figures come from the 1-year run, which mapped both designs once and timed them at all three corners, as ``make test`` does at two. They repeat those of the 750412a run.

====================  =====  ============================================  ============  ============  ============
design                cells  kinds                                         corner        worst (ns)    true path
====================  =====  ============================================  ============  ============  ============
``mapping.v``         13     inv_1, nand2_1, nor2_1                        tt            0.3415        d to w
``mapping.v``                                                              tt_bti_10y    0.3565        c to w
``mapping.v``                                                              tt_bti_1y     0.3508        d to w
``compare_add.v``     21     a21oi_1, inv_1, nand2_1, nor2_1, xnor2_1      tt            0.5955        a[0] to sum[1]
``compare_add.v``                                                          tt_bti_10y    0.6252        a[0] to sum[1]
``compare_add.v``                                                          tt_bti_1y     0.6139        a[0] to sum[1]
====================  =====  ============================================  ============  ============  ============

====================  ============  ======  ================  ================  ========
design                corner        input   OpenSTA (ns)      ngspice (ns)      error
====================  ============  ======  ================  ================  ========
``mapping.v``         tt            rise    0.3196            0.3130            +2.10%
``mapping.v``         tt            fall    0.2452            0.2357            +3.99%
``mapping.v``         tt_bti_10y    rise    0.3336            0.3275            +1.85%
``mapping.v``         tt_bti_10y    fall    0.2621            0.2532            +3.50%
``mapping.v``         tt_bti_1y     rise    0.3283            0.3215            +2.09%
``mapping.v``         tt_bti_1y     fall    0.2502            0.2405            +4.03%
``compare_add.v``     tt            rise    0.5577            0.5557            +0.36%
``compare_add.v``     tt            fall    0.4224            0.4237            -0.29%
``compare_add.v``     tt_bti_10y    rise    0.5852            0.5829            +0.39%
``compare_add.v``     tt_bti_10y    fall    0.4384            0.4400            -0.37%
``compare_add.v``     tt_bti_1y     rise    0.5747            0.5725            +0.38%
``compare_add.v``     tt_bti_1y     fall    0.4323            0.4338            -0.35%
====================  ============  ======  ================  ================  ========

OpenSTA's longest path was true in both designs at every corner, so no false path was skipped. The worst true path of ``mapping.v`` starts at d at ``tt`` and after 1 year and at c after 10 years, where two paths through the same stages swap order. ``compare_add.v`` runs from a[0] through inv_1, xnor2_1, a21oi_1 and xnor2_1 to sum[1] with a[1], b[1] and b[0] low and c high.

Histograms
----------

``scripts/histograms.py`` drew the kit error histograms from signoff's ``models/reference.tt.csv`` and from the disable rows that ``checks/disable_kit.tcl`` wrote, into ``build/checks/tt/histograms/``. ``hand-count`` in ``tests/histograms.test`` counted the non-unate delay median again from the CSV and found it equal, and ``disable-row-hand`` read one disable row's values from the kit's text and from the measured table.

=====================  ========  =========  ========
class                  figure    entries    median
=====================  ========  =========  ========
combinational unate    delay     5416       9.30%
combinational unate    slew      5416       8.69%
non-unate              delay     1592       11.17%
non-unate              slew      1592       7.79%
enable                 delay     126        14.15%
enable                 slew      126        14.15%
disable                delay     98         49.12%
disable                slew      0          none
=====================  ========  =========  ========

signoff's reference check does not compare disable arcs, so the disable rows are our own, from the measured tables of ebufn_2, and delays only. Each kit point of a disable table is taken at the capacitor outside Z, the kit's index less its Z capacitance of 2.754 fF, which does not matter for these load-independent delays. The kit's disable transitions are zero and are not compared. The disable class has the largest median, because our 0 to Z delay stays below 41 ps where the kit's rises to 157 ps at slow ramps, and our 1 to Z delay falls to -246 ps at 1.5 ns where the kit's falls to -104 ps (section Three-state arcs).

The ebufn_2 rows of signoff's CSV, before and after the index moved to the total net capacitance, give these medians. The ebce83e run wrote no ebufn_2, so its rows come from ``signoff run --only reference`` on that build with its one-stage library, which holds ebufn_2 on the external-capacitor index, in the place of the ``tt`` library.

=======================  ========  =========  ==================  =================
ebufn_2 arc class        figure    entries    external index      written index
=======================  ========  =========  ==================  =================
combinational (A to Z)   delay     126        6.60%               13.79%
combinational (A to Z)   slew      126        5.59%               17.50%
enable                   delay     126        6.86%               14.15%
enable                   slew      126        5.76%               14.15%
=======================  ========  =========  ==================  =================

Our ebufn_2 is faster than the kit's at every kit grid load. The median signed delay error of both classes runs from -25.4% at the kit's lightest load to -8.7% at its heaviest on the written index, and from -3.9% to -7.6% on the external index, which looked our tables up 2.754 fF heavier than the kit's point means. The kit's cells come from extracted layout and ours have no parasitics, which makes ours faster throughout the set. At the kit's lightest load of 3.2537 fF the written index lies below our first point of 3.67 fF rising (3.45 fF falling), so signoff extrapolates there.

Three-state arcs
----------------

The ebufn_2 disable delays and transitions at the lightest load (0.4997 fF outside Z) are listed below from the measured tables, beside the kit's delays at the same points. The delay runs from TE_B's 50% crossing to the moment the holding current falls to 20% of its value before the edge. Every row of both tables is flat across load within the convergence bound (``ebufn-disable-loads`` in ``tests/flow.test``).

============  =========  ======  ==========  ===============  ==============
corner        slew (ns)  edge    delay (ps)  transition (ps)  kit delay (ps)
============  =========  ======  ==========  ===============  ==============
tt            0.01       0 to Z  24.6        8.2              46.7
tt            1.5        0 to Z  40.6        85.1             157.1
tt            0.01       1 to Z  21.4        15.1             37.4
tt            1.5        1 to Z  -245.9      592.3            -103.7
tt_bti_10y    0.01       0 to Z  24.9        8.4
tt_bti_10y    1.5        0 to Z  48.8        86.4
tt_bti_10y    0.01       1 to Z  21.9        15.4
tt_bti_10y    1.5        1 to Z  -285.9      573.9
============  =========  ======  ==========  ===============  ==============

At slow ramps the pull-up current falls to 20% before TE_B reaches half the supply, so the 1 to Z delay is negative, as the kit's is. signoff does not simulate disable arcs, so the held-out bench, the cell judge and ``disable-second-simulation`` are their judges. In the suite of the 51b2cce run the second simulation, through a 10 Ohm resistor in series with the holding source at 53 ps slew, gave 38.39 ps and 11.37 ps for 0 to Z and 12.49 ps and 29.46 ps for 1 to Z, against 38.41 ps, 11.48 ps, 12.45 ps and 29.49 ps from the table decks, within 0.11 ps.

History of the enable arcs
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make history JOBS=6`` with the history bench of 75fcb5a ran every enable grid point of both kits' three-state cells again on the build of ``make signoff-all JOBS=6`` on a clean clone of 6360ee2 (the history run). The data input ramped from its other value at the start of the transient, and the enable ramp started 2.5 ns after that ramp ended. The ``tt`` and ``tt_bti_10y`` libraries of that build equal those that the CI run of 75fcb5a wrote, but for the line that dates them. Each row gives the largest difference from the table at the corner, after the data switched, at the point where it lies.

==================  ==================  =====================================  =====================================
corner              cell                delay                                  slew
==================  ==================  =====================================  =====================================
tt                  ebufn_2             -10.82 ps (226.89 to 216.07), rise,    +10.91 ps (168.23 to 179.15), rise,
                                        1.5 ns, 0.4997 fF                      1.5 ns, 0.4997 fF
tt_bti_10y          ebufn_2             -10.49 ps (280.86 to 270.37), rise,    +10.30 ps (162.56 to 172.86), rise,
                                        1.5 ns, 0.4997 fF                      1.5 ns, 0.4997 fF
tt_bti_1y           ebufn_2             -10.73 ps (261.07 to 250.34), rise,    +10.65 ps (164.47 to 175.13), rise,
                                        1.5 ns, 0.4997 fF                      1.5 ns, 0.4997 fF
sg13g2_typ          sg13g2_ebufn_2      -9.78 ps (213.82 to 204.04), fall,     +4.02 ps (52.02 to 56.03), rise,
                                        2.5074 ns, 1 fF                        0.3294 ns, 1 fF
sg13g2_typ_bti_10y  sg13g2_ebufn_2      -10.87 ps (277.27 to 266.40), fall,    +6.32 ps (67.14 to 73.45), rise,
                                        2.5074 ns, 1 fF                        0.4851 ns, 1 fF
sg13g2_typ_bti_1y   sg13g2_ebufn_2      -10.45 ps (253.17 to 242.72), fall,    +5.31 ps (68.08 to 73.40), rise,
                                        2.5074 ns, 1 fF                        0.4851 ns, 1 fF
==================  ==================  =====================================  =====================================

After the data switched, every largest difference makes the enable faster and its slew slower, by about 4.8% of the delay at sky130's slowest slew and lightest load. The tables keep the rest state, and the bench gates nothing. ``history-second-simulation`` in ``tests/history.test`` ran one point of each ebufn_2 enable table at 282.3 ps and the lightest load through a deck written by hand in the CI run of 75fcb5a, and the bench and that deck agreed within 0.01 ps (rise 110.50 ps and 50.35 ps, fall 147.80 ps and 16.16 ps, against 113.72 ps, 48.12 ps, 150.58 ps and 15.68 ps from rest).

Power
-----

Leakage per cell is the mean over the cell's input vectors, with the least and greatest vector. A Z-state vector of ebufn_2 is the mean of its output held at either rail. The aged cells leak more than the fresh ones (inv_8 with A high: 25.96 pW against 21.82 pW), although a raised threshold lowers the subthreshold current. Which current grows was not looked into. The shift is applied as a gate source, so an off device also sees a larger gate-to-drain voltage.

==========  ==============  ===============  ======================  =======================
cell        tt mean (pW)    tt range (pW)    tt_bti_10y mean (pW)    tt_bti_10y range (pW)
==========  ==============  ===============  ======================  =======================
inv_8       11.81           1.80 to 21.82    13.62                   1.29 to 25.96
a21oi_1     1.55            0.29 to 2.73     1.77                    0.22 to 3.24
mux2i_1     3.75            0.51 to 8.18     4.32                    0.38 to 9.73
xnor2_1     3.73            0.45 to 5.68     4.27                    0.34 to 6.65
ebufn_2     4.89            3.13 to 5.61     5.71                    3.47 to 6.61
o211ai_4    6.05            0.24 to 32.73    6.96                    0.22 to 38.94
nand2_1     1.49            0.06 to 5.46     1.72                    0.06 to 6.49
nor2_1      1.52            0.18 to 2.73     1.75                    0.17 to 3.24
buf_2       4.29            3.05 to 5.53     4.98                    3.42 to 6.55
inv_1       1.48            0.23 to 2.73     1.70                    0.16 to 3.25
==========  ==============  ===============  ======================  =======================

The internal energy at the middle grid point of each arc's axes (the middle slew and the middle load) is given per arc class and output edge, as the median over the tables of the class with its range, in the 51b2cce run. ebufn_2's rising outputs now leave Z's own C VDD^2 out of the energy (about 10 fJ), which moves its enable rise from 20.20 fJ in the 750412a run to 10.40 fJ and its A to Z rise, the least of the combinational unate class, to -1.92 fJ. A falling output of a combinational arc often has a negative energy, because the input's edge couples charge back into VPWR through the pull-up gates.

=====================  ========  ========  =========================  ===============================
class                  output    tables    tt median (range), fJ      tt_bti_10y median (range), fJ
=====================  ========  ========  =========================  ===============================
combinational unate    rise      25        7.96 (-1.92 to 48.50)      7.88 (-1.82 to 47.87)
combinational unate    fall      25        -1.34 (-15.32 to 11.81)    -1.30 (-15.13 to 11.69)
non-unate              rise      6         7.19 (0.58 to 17.54)       7.05 (0.62 to 17.25)
non-unate              fall      6         6.96 (-2.48 to 15.90)      6.82 (-2.44 to 15.69)
enable                 rise      1         10.40 (10.40 to 10.40)     10.26 (10.26 to 10.26)
enable                 fall      1         19.80 (19.80 to 19.80)     19.39 (19.39 to 19.39)
disable                rise      1         -5.98 (-5.98 to -5.98)     -5.92 (-5.92 to -5.92)
disable                fall      1         -6.43 (-6.43 to -6.43)     -6.36 (-6.36 to -6.36)
=====================  ========  ========  =========================  ===============================

``checks/power_kit.tcl`` compared the fresh leakage with the kit's at each of its states, and the internal energy with the kit's rise plus fall energy per arc class at the kit's power grid points, where our tables are looked up bilinearly, in the 51b2cce run. The kit's ebufn_2 power tables start at 0.5 fF, which ebufn_2's axes now reach, so the three-state classes gained entries. These are figures and not gates. signoff's factor of 1.35 and our own tests are the bounds (Design, section Power).

=====================  =========  ==============
what                   entries    median error
=====================  =========  ==============
leakage                54         42.3%
combinational unate    819        33.1%
non-unate              147        49.0%
enable                 84         63.9%
disable                84         123.5%
=====================  =========  ==============

The kit's definition of internal energy may differ from ours. Its rise and fall tables of an output split the load's C VDD^2 between them (nand2_1 A: -0.267 pJ falling and +0.273 pJ rising at its heaviest load), so only their sum can be compared, and the kit states neither its window nor whether it subtracts leakage. The kit does not say how it took its three-state energies, and the enable and disable classes differ most. Its leakage differs from ours state by state in a pattern that fits a count of the VPWR pin alone. Where an off PMOS has its gate at VDD and its drain at 0 V, we and signoff also count the current that the n-well (VPB) gives its drain, about 1.5 pA for a 1 um device, and there the kit's value is far lower (nor2_1 with A and B high: 2.73 pW against 0.30 pW, a21oi_1 with every input high: 2.73 pW against 0.29 pW). Where the PMOS of a stack float apart instead, ours is lower (nor2_1 with A high and B low: 0.18 pW against 2.77 pW).

``disable-energy-held`` in ``tests/power.test`` ran one ebufn_2 1 to Z point at 0.28 ns slew and the lightest load with only the load on Z (-6.85 fJ, equal to the written value) and in the table deck that holds Z at half the supply (22.52 fJ), 29 fJ apart. ``ebufn-energy-hand`` ran ebufn_2's A to Z point with a rising output at 10 ps and 0.4997 fF outside Z again. VPWR gave 9.11 fJ beyond leakage, the load term (0.4997 fF + 3.1742 fF) VDD dV was 11.31 fJ, 9.77 fJ of it Z's own, and the hand value of -2.20 fJ equalled the written ``rise_power``. ``leakage-readback`` found inv_8's written leakage with A high equal to the eight PMOS off-currents of the threshold sweep's deck (21.82 pW, where the written value with A low is 1.80 pW), and ``energy-hand`` found inv_8's rising energy at 10 ps and 1.0355 pF plus C VDD^2 = 3.3549 pJ at 3.3980 pJ, 1.3% from the hand value, and its falling energy at -0.0106 pJ.

The leakage, input-pin and three-state energy runs took 62.2 s of ngspice time at ``tt`` and 57.7 s at ``tt_bti_10y`` in the 750412a run, 18 runs at each corner. The table transients of the combinational arcs also save and integrate the VPWR current, which adds no run and is counted in the budget below.

Ageing
------

The runs of this section and the next stressed the cells at a fixed 125 C. The default flow now takes the stress temperature of each interval from the die-temperature loop, which lowers the largest 10-year shifts to 36.27 mV and 15.73 mV (section Die-temperature loop). ``flows/aged.tcl`` assumed the stress inputs given in Method, section Ageing. The kit has no ageing data, so these are assumptions, and the stress files and aged library headers say so. With every input at 0.5, each PMOS gated by an input has SP 0.5. The xnor2_1 PMOS gated by the internal NAND net has SP 0.25.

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

``make study`` on the same clone characterised the nine cells of that release at 10 years once more with the PMOS shift alone, from the NBTI inputs of the flow's stress file, and compared every table of the fresh corner at its grid points with both aged corners. The medians are over all grid points of the class and edge, and the worst is the largest change in magnitude. The measured tables of left-out arcs are included.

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

The run bears out the expectation for inverting arcs. With NBTI alone a falling output of a negative_unate arc does not slow, since its NMOS pull-down is untouched and its input comes from a source, and PBTI moves its median from -0.28% to +3.38%, while the rising output hardly changes. Positive_unate arcs (buf_2, ebufn_2 A and the xnor2_1 and mux2i_1 states) have an inverting first stage, so NBTI already slows their falling output through the first stage's rise, and PBTI slows both edges further, the rising output most (median +4.01% to +7.36%), through the first stage's fall. The three-state enable arcs gain about one point on the falling output with PBTI and nothing on the rising output. The worst disable changes, -58.65 ps on the 1 to Z edge, lay on the step of that delay near 35 ps slew, which moves with ageing. That run still ended the disable delay at the 10% level, which has since moved to 20% (section Three-state arcs), and the study was not run again.

Die-temperature loop
--------------------

In the 750412a run ``flows/aged.tcl`` took the stress temperature of every interval from the loop of the die in ``flows/die.tcl``: ``compare_add.v`` mapped to 21 cells (8 nand2_1, 4 inv_1, 4 xnor2_1, 3 nor2_1 and 2 a21oi_1), each scaled by 50000, every input toggling 5e7 times a second, at 45 C ambient behind 40 K/W. These are assumed inputs, and the aged libraries say so. The die's dynamic power from the fresh energies is 1.0122 W and its static power falls from 9.15 uW to 6.80 uW over the ten years, so the die sits 40.49 K above the ambient at every interval, between 85.4878 C and 85.4879 C. The hottest interval is the first. Our cells leak pW each, so at this size the leakage hardly moves the die temperature, and the loop matters through the dynamic power that it turns into a stress temperature.

``make thermal``, run on the working tree at commit 750412a after its CI run, ran the loop again at 45 C and 85 C ambient, and ``scripts/thermal_plot.py`` drew the die temperature and power against time into ``doc/thermal_loop.png`` (generated, not edited).

.. image:: thermal_loop.png

At 45 C ambient the die sits at 85.49 C and at 85 C ambient at 125.49 C through all ten years. The static power falls as the shifts grow, from 9.2 uW to 6.8 uW at 45 C and from 76.1 uW to 37.4 uW at 85 C, against a dynamic power of 1.0122 W, so the die temperature moves by 0.0016 K at most.

==========  ==============================  ==============================
kind        largest shift at 10 years,      largest shift at 10 years,
            fixed 125 C                     the loop's die temperature
==========  ==============================  ==============================
PMOS        50.00 mV (inv_8 Xp0)            36.27 mV (inv_8 Xp0)
NMOS        21.69 mV (xnor2_1 Xn_nand)      15.73 mV (xnor2_1 Xn_nand)
==========  ==============================  ==============================

The fixed-temperature figures come from ``set_stress`` with the same inputs without the loop, and a characterisation of the 10-year corner from it, in a scratch build of the working tree at commit 750412a. ``flows/loop_change.tcl`` then compared those 10-year tables with the loop's tables of the 1-year run's build at every fresh grid point. The change is the loop's table less the fixed one, the median over the grid points of the class and edge, and the worst is the largest in magnitude.

====================================  ========  ========  ===================  ===========
arc class                             output    points    median               worst
====================================  ========  ========  ===================  ===========
combinational negative_unate          fall      4354      -1.72 ps (-0.91%)    -11.28 ps
combinational negative_unate          rise      4354      -7.40 ps (-2.10%)    -45.05 ps
combinational positive_unate          fall      524       -4.21 ps (-1.56%)    -19.39 ps
combinational positive_unate          rise      524       -4.90 ps (-1.97%)    -32.50 ps
three_state_disable positive_unate    fall      70        +2.26 ps (+5.26%)    +15.12 ps
three_state_disable positive_unate    rise      70        -0.97 ps (-1.52%)    -3.64 ps
three_state_enable negative_unate     fall      63        -4.17 ps (-1.59%)    -17.09 ps
three_state_enable negative_unate     rise      63        -8.98 ps (-2.23%)    -37.39 ps
====================================  ========  ========  ===================  ===========

The loop lowers every stress, since the die runs about 40 K below the fixed 125 C, so the 10-year delays of every class but one edge fall. The exception is the 1 to Z disable delay, which ageing lowers, so less ageing raises it.

``dynamic-second-simulation`` in ``tests/thermal.test`` toggled each kind of the die through 24 pseudo-random input edges per input at 2 ns spacing. The die's dynamic power from the fresh energies, 1.0122 W, was 1.6% below the 1.0287 W of the toggled fresh cells and 1.4% below the 1.0270 W of the toggled 10-year cells, so taking the energies from the fresh corner moves the die power by about 0.2%.

The loop ran in 304 s of wall time in the 750412a run, two ngspice runs an interval, each confirming run beside the next interval's table run, and once more in the build of the planted fault ``shift_on_nmos``, which since 51b2cce takes the copied build's temperatures instead (section Budget).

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

In the 750412a run the test ran all 3080 moves of the ten cells, which add the internal energy of every combinational table at the same four corners within 0.5% or 1 fJ, and every move passed.

Pin capacitance
---------------

The written values come from the e38cec8 run at ``tt``, each the charge by the pin's middle at a 0.4286 ns ramp over half the supply, in the state that gives the larger value, beside the charge over the whole swing in that state over the supply.

==========  =======  ==============  ==============  =====================
cell        pin      rise / fall     over the swing  states (rise / fall)
==========  =======  ==============  ==============  =====================
inv_8       A        17.62 / 13.18   16.49 / 16.45
inv_1       A        2.12 / 1.65     2.05 / 2.06
buf_2       A        1.29 / 1.07     1.33 / 1.33
nand2_1     A        2.04 / 1.65     2.06 / 2.06     B=1 / B=1
nand2_1     B        2.07 / 1.67     2.02 / 1.80     A=1 / A=0
nor2_1      A        2.03 / 1.63     2.03 / 2.04     B=0 / B=0
nor2_1      B        2.10 / 1.63     2.05 / 2.06     A=0 / A=0
a21oi_1     A1       1.99 / 1.67     2.03 / 1.80     A2=1,B1=0 / A2=0,B1=1
a21oi_1     A2       2.04 / 1.67     1.99 / 1.80     A1=1,B1=0 / A1=0,B1=0
a21oi_1     B1       2.10 / 1.64     2.05 / 2.05     A1=0,A2=0 / A1=0,A2=0
mux2i_1     A0       2.03 / 1.63     2.06 / 2.06     A1=1,S=0 / A1=0,S=0
mux2i_1     A1       2.03 / 1.63     2.06 / 2.06     A0=1,S=1 / A0=0,S=1
mux2i_1     S        4.09 / 3.31     4.04 / 3.86     A0=0,A1=1 / A0=0,A1=0
xnor2_1     A        4.00 / 3.30     3.83 / 3.78     B=1 / B=0
xnor2_1     B        3.84 / 3.26     3.44 / 3.27     A=0 / A=1
o211ai_4    A1       8.06 / 6.67     7.95 / 7.23     A2=0,B1=1,C1=1 / A2=0,B1=0,C1=0
o211ai_4    A2       8.00 / 6.67     8.09 / 7.23     A1=0,B1=1,C1=1 / A1=0,B1=0,C1=0
o211ai_4    B1       8.20 / 6.67     8.08 / 7.20     A1=1,A2=1,C1=1 / A1=1,A2=1,C1=0
o211ai_4    C1       8.13 / 6.58     8.24 / 8.24     A1=1,A2=1,B1=1
ebufn_2     A        1.30 / 1.07     1.33 / 1.33     TE_B=1
ebufn_2     TE_B     3.71 / 2.33     3.21 / 3.26     A=1
ebufn_2     Z        3.48 / 4.42     2.54 / 2.97     A=0,TE_B=1 / A=1,TE_B=1
dfrtp_1     CLK      1.30 / 1.07     1.33 / 1.33     D=0,RESET_B=1
dfrtp_1     D        1.08 / 0.92     1.09 / 1.09     CLK=1,RESET_B=0
dfrtp_1     RESET_B  1.95 / 1.84     1.91 / 1.94     CLK=1,D=0 / CLK=0,D=0
==========  =======  ==============  ==============  =====================

Values are in fF. A receiver that switches before its input's middle moves its gate-to-drain charge early, so rising values lie up to 16% over the charge over the swing (ebufn_2 TE_B) and falling ones up to 20% under it (inv_1 A, inv_8 A, nand2_1 A, mux2i_1 A0 and A1, o211ai_4 C1). The inv_8 A charge over the swing is 1.2% above gate area times the oxide capacitance of each model bin, 16.29 fF (8 x 0.65 x 0.15 um² at 4.148 nm and 8 x 1.0 x 0.15 um² at 4.23 nm), within the 10% of ``pincap-hand``. In ``pincap-driver-match`` an inv_1 reached the middle of 30 inv_1 A pins in 540.73 ps with the pins rising and 202.42 ps with them falling, and 30 times the written value gave -2.72% and +0.08%, where the other edge's value gave -22.02% and +22.55%. signoff's capacitance item compares the charge over the swing within a factor of 1.35, and ebufn_2 TE_B falling is 1.36 to 1.40 times under it at both corners, which ``signoff/aged-sense-view.toml`` states under ``differs``. Every pin of the released library lies within the factor.

Netlists and models
-------------------

``tclsh flows/fresh.tcl 3`` ran on a clone of 77be762, which simulates the kit's fingers with the whole ``.lib`` section in one process per cell and pass. Its ``build/meas/tt`` was compared value by value with that of the 4f6cd50 run. Both have the same axes for every cell, and all 55,824 delays, transitions, ECSM crossings and holding-current fall times agree to 0.1 fs or closer (o211ai_4 A2 falling, A1=0 and B1=C1=1, ecsm80 0.1090189 ns against 0.1090188 ns). Every pin capacitance is equal, and the held-out bench left out the same arcs. The libraries differ only in the last written digit of five values.

In the suite of the 4f6cd50 run, ``tests/equivalence.test`` ran each way over the kit's grid.

=========================================  =======  ============================================================
what                                       figures  largest difference
=========================================  =======  ============================================================
o211ai_4 C1, A1=0, A2=B1=1, both edges     1078     none
ebufn_2 enable and disable, all states     1274     0.01 fs, 0.00003 of the convergence bound
pin capacitance, both cells                14       none in the six digits of the 76 charges
threshold shift at 10 years, 44 fingers    44       0.0001 mV
=========================================  =======  ============================================================

In the 97f1663 run the same test compared 1372 ebufn_2 figures, the disable transitions included, and the largest differences were unchanged. It now compares 1274, since the holding current's 90% to 10% fall time is no longer measured.

SG13G2 twins
------------

The figures of this section come from ``make signoff-all JOBS=7`` on a clean clone of b439115 with the twins' die scale of 16000 (the signoff-all run). Its first aged twin step ended with the runaway error, since at the earlier scale of 50000 the twins' die drew 3.1 W and Ta + P Rthermal stood at 169.61 C at 150 C. With the scale changed, the two aged twin flows and every later step of the target ran one by one on the same build. ``tests/twins.test`` first failed on the flow record, whose list of cells ``flows/sg13g2.tcl`` wrote across lines. That record was written again as a one-line list, and the test then passed all 20 cases. The view's 1-year sign-off was run again after its four ``tool:`` rows were added. The CI figures of the fixed sample come from ``JOBS=2 .ci/run`` on a clean clone of 254980c (the 254980c run). Since b439115 the view configuration names the 10-year twin corner, which CI does not build, and the CI run of 9519427 failed on that sign-off alone. CI has signed off the fresh twin view under ``aged-sense-sg13g2-view-sample.toml`` since f08f02b, and the CI run of that commit on a clean clone (the f08f02b run) gave the sample's two rows below.

==============================================  ==========================  ===========  ==================================
configuration                                   corners                     verdict      arcs passed
==============================================  ==========================  ===========  ==================================
``aged-sense-sg13g2.toml``                      sg13g2_typ, 10 years        OPEN         734 of 752
``aged-sense-sg13g2.toml -D stamp=1y``          sg13g2_typ, 1 year          OPEN         730 of 750
``aged-sense-sg13g2-view.toml``                 sg13g2_typ, 10 years        PASS         36 of 36
``aged-sense-sg13g2-view.toml -D stamp=1y``     sg13g2_typ, 1 year          OPEN         32 of 36
``aged-sense-sg13g2-sample.toml``               sg13g2_typ (f08f02b run)    OPEN         99 of 112
``aged-sense-sg13g2-view-sample.toml``          sg13g2_typ (f08f02b run)    PASS         18 of 18
==============================================  ==========================  ===========  ==================================

Lock, liberty (84 of 84 items, the areas of the kit twins against the kit's LEF among them), logic (20 of 20), reference and faults (the planted ``shift_on_nmos_twins`` caught) passed in both runs of ``aged-sense-sg13g2.toml``. Every arcs item that did not pass is a delay, slew or energy item of ``sg13g2_ebufn_2`` under the ``tool:`` rows on signoff's index, as for sky130's ebufn_2. The four open items of the view's 1-year run are the enable arc rising at 951.9 ps and 12.45 fF outside Z and between grid points at 1107 ps and 18.17 fF. signoff's generated deck, from the ``make signoff-all`` build of 6360ee2 and run again here one element at a time (the deck runs), gave the values below. Two things set it apart from ``arc.sp``. It has the history of sky130's deck, A switching while the driver is disabled and an operating point with Z floating. It also lets Z float from 0.86 ns before the TE_B ramp, so Z rises with the driver's first current, where ``arc.sp`` holds it at 0 V through 1 Ohm until TE_B crosses half the supply, as the kits characterise an enable from rest. signoff's own 4 kOhm pull held until that crossing gave 214.45 ps and 189.03 ps, and its simulator options moved no figure by more than 0.02 ps.

=========================================================================  ===================  ===================
deck                                                                       951.9 ps, 12.45 fF   1107 ps, 18.17 fF
=========================================================================  ===================  ===================
signoff's deck as written (delay, slew in ps)                              205.4, 198.3         263.0, 246.7
the same at a 1 ps step                                                    205.51, 197.87       263.10, 246.22
from rest, Z pulled from the operating point and released before the ramp  212.22, 191.16       269.27, 240.02
from rest, Z held through 1 Ohm until TE_B crosses half the supply         220.18, 183.79       281.08, 229.10
``arc.sp``                                                                 220.15, 183.83       280.99, 229.07
the view's table                                                           220.15, 183.83       276.67, 226.62
=========================================================================  ===================  ===================

``checks/point.tcl`` holds the table to our deck at both points. The items stand under ``tool:`` rows that give these values, and the 1-year twin view is not signed off.

===========================================  =========  =======
figure                                       value      limit
===========================================  =========  =======
``kit_median_error_sg13g2_typ_plain_pct``    4.03       25
===========================================  =========  =======

signoff compared the eight kit twins with IHP's tables and left ``sg13g2_mux2i_1`` and ``sg13g2_o211ai_4``, our own twins, out for want of a kit table. Their areas of 18.144 um² and 36.288 um² are estimates, the LEF areas of ``sg13g2_mux2_1`` and of four ``sg13g2_o21ai_1``, which the library's header states and nothing compares. ``scripts/histograms.py`` drew the classes from signoff's CSV and ``checks/disable_kit.tcl`` wrote the disable rows of the twin at ``sg13g2_typ``. That script first refused the twin, since IHP's index points, printed to six digits, less Z's capacitance fell 2.3 parts per million off our axis. It now rounds each point as the grid does, and ``disable-six-digits`` in ``tests/histograms.test`` holds it to that.

=====================  ========  =========  ========
class                  figure    entries    median
=====================  ========  =========  ========
combinational unate    delay     2547       4.43%
combinational unate    slew      2547       4.60%
non-unate              delay     840        1.84%
non-unate              slew      840        1.55%
enable                 delay     252        10.77%
enable                 slew      252        3.83%
disable                delay     98         31.27%
=====================  ========  =========  ========

``scripts/histograms.py`` drew one histogram per class and figure from the signoff-all run's CSV and disable rows into ``build/checks/sg13g2_typ/histograms/``, and those images are committed unedited in ``doc/sg13g2_histograms/``.

.. image:: sg13g2_histograms/combinational_unate_delay.png


Every twin arc at every twin corner ended within the refinement bound and was written. The columns are those of section Grid, from ``tclsh flows/report.tcl CORNER``.

At ``sg13g2_typ``:

==========  ==============================  ======  =============================  =====  =====  ======  =======
cell        arc                             axes    stop                           judge  third  centre  written
==========  ==============================  ======  =============================  =====  =====  ======  =======
inv_8       A-Y-combinational               11x15   within the refinement bound    0.69   0.48   0.54    yes
a21oi_1     A1-Y-combinational              11x10   within the refinement bound    0.94   0.42   0.44    yes
a21oi_1     A2-Y-combinational              10x10   within the refinement bound    0.70   0.40   0.34    yes
a21oi_1     B1-Y-combinational              11x12   within the refinement bound    0.77   0.45   0.50    yes
mux2i_1     A0-Y-combinational              11x11   within the refinement bound    0.75   0.46   0.46    yes
mux2i_1     A1-Y-combinational              11x11   within the refinement bound    0.75   0.46   0.46    yes
mux2i_1     S-Y-combinational               9x10    within the refinement bound    0.77   0.58   0.66    yes
xnor2_1     A-Y-combinational               10x10   within the refinement bound    0.69   0.39   0.33    yes
xnor2_1     B-Y-combinational               11x10   within the refinement bound    0.81   0.41   0.46    yes
ebufn_2     A-Z-combinational               7x10    within the refinement bound    0.58   0.38   0.35    yes
ebufn_2     TE_B-Z-three_state_enable       12x11   within the refinement bound    0.67   0.50   0.55    yes
ebufn_2     TE_B-Z-three_state_disable      8x7     within the refinement bound    0.48   0.36   0.29    yes
o211ai_4    A1-Y-combinational              11x10   within the refinement bound    0.90   0.40   0.29    yes
o211ai_4    A2-Y-combinational              12x13   within the refinement bound    0.74   0.38   0.39    yes
o211ai_4    B1-Y-combinational              10x12   within the refinement bound    0.90   0.44   0.49    yes
o211ai_4    C1-Y-combinational              10x13   within the refinement bound    0.75   0.45   0.50    yes
nand2_1     A-Y-combinational               11x12   within the refinement bound    0.74   0.48   0.53    yes
nand2_1     B-Y-combinational               11x11   within the refinement bound    0.65   0.46   0.52    yes
nor2_1      A-Y-combinational               12x11   within the refinement bound    0.80   0.44   0.48    yes
nor2_1      B-Y-combinational               11x12   within the refinement bound    0.77   0.45   0.50    yes
buf_2       A-X-combinational               7x9     within the refinement bound    0.82   0.51   0.37    yes
inv_1       A-Y-combinational               10x12   within the refinement bound    0.95   0.48   0.53    yes
==========  ==============================  ======  =============================  =====  =====  ======  =======

At ``sg13g2_typ_bti_10y``:

==========  ==============================  ======  =============================  =====  =====  ======  =======
cell        arc                             axes    stop                           judge  third  centre  written
==========  ==============================  ======  =============================  =====  =====  ======  =======
inv_8       A-Y-combinational               11x15   within the refinement bound    0.71   0.45   0.50    yes
a21oi_1     A1-Y-combinational              12x10   within the refinement bound    0.81   0.45   0.43    yes
a21oi_1     A2-Y-combinational              11x10   within the refinement bound    0.68   0.39   0.33    yes
a21oi_1     B1-Y-combinational              11x13   within the refinement bound    0.67   0.44   0.49    yes
mux2i_1     A0-Y-combinational              12x13   within the refinement bound    0.66   0.40   0.45    yes
mux2i_1     A1-Y-combinational              11x13   within the refinement bound    0.65   0.40   0.45    yes
mux2i_1     S-Y-combinational               10x10   within the refinement bound    0.81   0.59   0.67    yes
xnor2_1     A-Y-combinational               11x10   within the refinement bound    0.68   0.37   0.32    yes
xnor2_1     B-Y-combinational               12x10   within the refinement bound    0.88   0.41   0.41    yes
ebufn_2     A-Z-combinational               7x10    within the refinement bound    0.55   0.39   0.33    yes
ebufn_2     TE_B-Z-three_state_enable       13x11   within the refinement bound    0.69   0.51   0.57    yes
ebufn_2     TE_B-Z-three_state_disable      8x7     within the refinement bound    0.35   0.31   0.35    yes
o211ai_4    A1-Y-combinational              11x10   within the refinement bound    0.87   0.44   0.28    yes
o211ai_4    A2-Y-combinational              12x13   within the refinement bound    0.77   0.37   0.33    yes
o211ai_4    B1-Y-combinational              10x13   within the refinement bound    0.74   0.43   0.46    yes
o211ai_4    C1-Y-combinational              10x13   within the refinement bound    0.86   0.50   0.47    yes
nand2_1     A-Y-combinational               11x13   within the refinement bound    0.58   0.44   0.49    yes
nand2_1     B-Y-combinational               12x11   within the refinement bound    0.85   0.43   0.48    yes
nor2_1      A-Y-combinational               12x11   within the refinement bound    0.81   0.49   0.47    yes
nor2_1      B-Y-combinational               12x13   within the refinement bound    0.64   0.44   0.49    yes
buf_2       A-X-combinational               7x9     within the refinement bound    0.72   0.52   0.37    yes
inv_1       A-Y-combinational               11x13   within the refinement bound    0.63   0.45   0.50    yes
==========  ==============================  ======  =============================  =====  =====  ======  =======

At ``sg13g2_typ_bti_1y``:

==========  ==============================  ======  =============================  =====  =====  ======  =======
cell        arc                             axes    stop                           judge  third  centre  written
==========  ==============================  ======  =============================  =====  =====  ======  =======
inv_8       A-Y-combinational               11x15   within the refinement bound    0.67   0.46   0.51    yes
a21oi_1     A1-Y-combinational              12x10   within the refinement bound    0.83   0.41   0.43    yes
a21oi_1     A2-Y-combinational              10x10   within the refinement bound    0.72   0.40   0.33    yes
a21oi_1     B1-Y-combinational              11x13   within the refinement bound    0.67   0.44   0.49    yes
mux2i_1     A0-Y-combinational              11x13   within the refinement bound    0.65   0.40   0.45    yes
mux2i_1     A1-Y-combinational              11x13   within the refinement bound    0.65   0.40   0.45    yes
mux2i_1     S-Y-combinational               10x10   within the refinement bound    0.79   0.59   0.66    yes
xnor2_1     A-Y-combinational               11x10   within the refinement bound    0.68   0.38   0.33    yes
xnor2_1     B-Y-combinational               12x10   within the refinement bound    0.83   0.41   0.43    yes
ebufn_2     A-Z-combinational               7x10    within the refinement bound    0.55   0.37   0.34    yes
ebufn_2     TE_B-Z-three_state_enable       13x11   within the refinement bound    0.68   0.51   0.57    yes
ebufn_2     TE_B-Z-three_state_disable      8x7     within the refinement bound    0.44   0.33   0.33    yes
o211ai_4    A1-Y-combinational              11x11   within the refinement bound    0.69   0.39   0.29    yes
o211ai_4    A2-Y-combinational              12x13   within the refinement bound    0.73   0.37   0.35    yes
o211ai_4    B1-Y-combinational              10x13   within the refinement bound    0.71   0.43   0.47    yes
o211ai_4    C1-Y-combinational              10x13   within the refinement bound    0.83   0.47   0.49    yes
nand2_1     A-Y-combinational               11x13   within the refinement bound    0.60   0.45   0.51    yes
nand2_1     B-Y-combinational               12x11   within the refinement bound    0.82   0.44   0.49    yes
nor2_1      A-Y-combinational               12x11   within the refinement bound    0.83   0.47   0.48    yes
nor2_1      B-Y-combinational               11x13   within the refinement bound    0.67   0.44   0.49    yes
buf_2       A-X-combinational               7x9     within the refinement bound    0.74   0.51   0.36    yes
inv_1       A-Y-combinational               11x13   within the refinement bound    0.62   0.45   0.51    yes
==========  ==============================  ======  =============================  =====  =====  ======  =======

Every twin drove the ``sg13g2_nand2_1`` receiver at three held-out points at each corner, and no delay missed. The columns are those of section Playback.

==================  ==========  ==============================  ==============================
corner              twin        worst driver-input delay        worst receiver delay
==================  ==========  ==============================  ==============================
sg13g2_typ          inv_8       0.25 (5.93 ps at 0.2152 ns)     0.43 (10.46 ps at 1.587 ns)
sg13g2_typ          a21oi_1     0.13 (1.84 ps at 0.03221 ns)    0.26 (2.94 ps at 0.03221 ns)
sg13g2_typ          mux2i_1     0.14 (2.09 ps at 0.03221 ns)    0.24 (2.65 ps at 0.03221 ns)
sg13g2_typ          xnor2_1     0.11 (1.64 ps at 0.03221 ns)    0.24 (2.72 ps at 0.03221 ns)
sg13g2_typ          ebufn_2     0.08 (1.64 ps at 0.03221 ns)    0.11 (4.72 ps at 1.587 ns)
sg13g2_typ          o211ai_4    0.14 (2.08 ps at 0.03221 ns)    0.31 (3.39 ps at 0.03221 ns)
sg13g2_typ          nand2_1     0.21 (2.90 ps at 0.03221 ns)    0.22 (3.79 ps at 0.2152 ns)
sg13g2_typ          nor2_1      0.14 (3.60 ps at 0.2152 ns)     0.43 (10.53 ps at 1.587 ns)
sg13g2_typ          buf_2       0.24 (7.69 ps at 0.2152 ns)     0.39 (7.69 ps at 0.2152 ns)
sg13g2_typ          inv_1       0.16 (1.93 ps at 0.03221 ns)    0.43 (10.62 ps at 1.587 ns)
sg13g2_typ_bti_10y  inv_8       0.26 (6.57 ps at 0.2152 ns)     0.44 (6.50 ps at 0.2152 ns)
sg13g2_typ_bti_10y  a21oi_1     0.11 (1.72 ps at 0.03221 ns)    0.31 (5.85 ps at 0.2152 ns)
sg13g2_typ_bti_10y  mux2i_1     0.13 (1.99 ps at 0.03221 ns)    0.31 (5.75 ps at 0.2152 ns)
sg13g2_typ_bti_10y  xnor2_1     0.10 (1.54 ps at 0.03221 ns)    0.31 (5.76 ps at 0.2152 ns)
sg13g2_typ_bti_10y  ebufn_2     0.09 (1.88 ps at 0.03221 ns)    0.10 (4.84 ps at 1.587 ns)
sg13g2_typ_bti_10y  o211ai_4    0.15 (2.32 ps at 0.03221 ns)    0.31 (3.70 ps at 0.03221 ns)
sg13g2_typ_bti_10y  nand2_1     0.20 (2.87 ps at 0.03221 ns)    0.32 (5.98 ps at 0.2152 ns)
sg13g2_typ_bti_10y  nor2_1      0.16 (4.27 ps at 0.2152 ns)     0.44 (6.59 ps at 0.2152 ns)
sg13g2_typ_bti_10y  buf_2       0.24 (8.14 ps at 0.2152 ns)     0.40 (8.16 ps at 0.2152 ns)
sg13g2_typ_bti_10y  inv_1       0.16 (4.10 ps at 0.2152 ns)     0.44 (11.89 ps at 1.587 ns)
sg13g2_typ_bti_1y   inv_8       0.26 (6.33 ps at 0.2152 ns)     0.44 (11.29 ps at 1.587 ns)
sg13g2_typ_bti_1y   a21oi_1     0.12 (1.77 ps at 0.03221 ns)    0.27 (5.00 ps at 0.2152 ns)
sg13g2_typ_bti_1y   mux2i_1     0.14 (2.03 ps at 0.03221 ns)    0.27 (4.89 ps at 0.2152 ns)
sg13g2_typ_bti_1y   xnor2_1     0.10 (1.58 ps at 0.03221 ns)    0.27 (4.91 ps at 0.2152 ns)
sg13g2_typ_bti_1y   ebufn_2     0.09 (1.79 ps at 0.03221 ns)    0.10 (4.79 ps at 1.587 ns)
sg13g2_typ_bti_1y   o211ai_4    0.15 (2.23 ps at 0.03221 ns)    0.31 (3.58 ps at 0.03221 ns)
sg13g2_typ_bti_1y   nand2_1     0.20 (2.88 ps at 0.03221 ns)    0.29 (5.15 ps at 0.2152 ns)
sg13g2_typ_bti_1y   nor2_1      0.16 (4.02 ps at 0.2152 ns)     0.43 (11.37 ps at 1.587 ns)
sg13g2_typ_bti_1y   buf_2       0.24 (7.97 ps at 0.2152 ns)     0.40 (7.98 ps at 0.2152 ns)
sg13g2_typ_bti_1y   inv_1       0.15 (1.93 ps at 0.03221 ns)    0.44 (11.50 ps at 1.587 ns)
==================  ==========  ==============================  ==============================


Each twin's stage of ``chain_sg13g2.v`` timed alone at 1 fF and 80 ps, IHP's lightest load, agrees with ngspice within 1.03% on both edges at every corner.

==========  ==================  ========================  =======================
twin        sg13g2_typ          sg13g2_typ_bti_10y        sg13g2_typ_bti_1y
            rise, fall          rise, fall                rise, fall
==========  ==================  ========================  =======================
inv_8       -0.82%, -0.81%      -0.90%, -0.85%            -0.86%, -0.85%
a21oi_1     -0.75%, -0.76%      -0.70%, -0.29%            -0.72%, -0.45%
mux2i_1     -0.87%, -1.03%      -0.81%, -0.45%            -0.83%, -0.75%
xnor2_1     -0.36%, -0.11%      -0.22%, -0.10%            -0.27%, -0.10%
ebufn_2     -0.54%, -0.32%      -0.41%, -0.14%            -0.46%, -0.20%
o211ai_4    -0.29%, -0.05%      -0.18%, -0.08%            -0.20%, -0.07%
nand2_1     -0.72%, -0.87%      -0.73%, -0.84%            -0.73%, -0.84%
nor2_1      -0.84%, -0.94%      -0.82%, -0.63%            -0.83%, -0.83%
buf_2       -0.58%, -0.31%      -0.35%, -0.09%            -0.42%, -0.15%
inv_1       -0.83%, -0.87%      -0.86%, -0.86%            -0.86%, -0.87%
==========  ==================  ========================  =======================

The whole chain of ten twins and the two mapped designs were timed in OpenSTA and ngspice at the three corners, each within the bound of 10%.

======================  ==================  ======  ================  ================  ======
design                  corner              input   OpenSTA (ns)      ngspice (ns)      error
======================  ==================  ======  ================  ================  ======
``chain_sg13g2.v``      sg13g2_typ          rise    0.7640            0.7539            +1.35%
``chain_sg13g2.v``      sg13g2_typ          fall    0.7257            0.7196            +0.85%
``chain_sg13g2.v``      sg13g2_typ_bti_10y  rise    0.8124            0.8016            +1.34%
``chain_sg13g2.v``      sg13g2_typ_bti_10y  fall    0.7715            0.7651            +0.83%
``chain_sg13g2.v``      sg13g2_typ_bti_1y   rise    0.7939            0.7833            +1.35%
``chain_sg13g2.v``      sg13g2_typ_bti_1y   fall    0.7541            0.7477            +0.85%
``mapping.v``           sg13g2_typ          rise    0.3037            0.2902            +4.64%
``mapping.v``           sg13g2_typ_bti_10y  rise    0.3224            0.3088            +4.42%
``mapping.v``           sg13g2_typ_bti_1y   rise    0.3153            0.3017            +4.50%
``compare_add.v``       sg13g2_typ          fall    0.4444            0.4215            +5.43%
``compare_add.v``       sg13g2_typ_bti_10y  rise    0.4901            0.4665            +5.06%
``compare_add.v``       sg13g2_typ_bti_1y   fall    0.4587            0.4361            +5.18%
======================  ==================  ======  ================  ================  ======

The rows of the mapped designs give the edge with the larger error. ``mapping.v`` mapped to 13 cells of ``sg13g2_inv_1``, ``sg13g2_nand2_1`` and ``sg13g2_nor2_1``, and ``compare_add.v`` to 19 cells of those and ``sg13g2_a21oi_1`` and ``sg13g2_xnor2_1``.

SG13G2 ageing
-------------

The twins' die is ``compare_add.v`` as mapped above, 4 ``sg13g2_inv_1``, 6 ``sg13g2_nand2_1``, 5 ``sg13g2_xnor2_1``, 2 ``sg13g2_nor2_1`` and 2 ``sg13g2_a21oi_1``, each scaled by 16000, with the sky130 die's assumed ambient, thermal resistance and toggle rates. Its dynamic power is 0.9943 W and its static power falls from 244.5 uW to 135.3 uW over the ten years, so the die runs at 84.7801 C in the first interval, 84.7770 C at the 1-year stamp (interval 126) and 84.7757 C at the 10-year stamp (interval 400), against 85.49 C for the sky130 die. ``checks/vth.tcl`` swept the 58 devices of each aged twin corner, and each moved by its requested shift within 1 mV or 2%.

==========  ===================================  ===================================  ===================================
kind        twins at 1 year                      twins at 10 years                    sky130 at 10 years (750412a run)
==========  ===================================  ===================================  ===================================
PMOS        22.73 mV (inv_8 Xp_a)                36.03 mV (inv_8 Xp_a)                36.27 mV (inv_8 Xp0)
NMOS        9.86 mV (xnor2_1 Xn_nand)            15.63 mV (xnor2_1 Xn_nand)           15.73 mV (xnor2_1 Xn_nand)
==========  ===================================  ===================================  ===================================

Both kits age under the same assumed NBTI and PBTI coefficients, since neither kit has ageing data, so the comparison shows how each kit's devices respond to one assumed stress and not how either ages in silicon. ``tclsh flows/twin_ageing.tcl`` compared the 10-year delay change of each twin table at the middle point of its fresh axes with that of the sky130 table it twins at that table's own middle point. Over the 64 tables other than the disable ones, the twins' median change is +6.73% against +4.38% for sky130, +7.39% against +4.93% on rising outputs and +3.29% against +2.78% on falling ones, and the twin's change is the larger in 62 of the 64. The shifts are almost equal, so we read the difference as the supply's. A shift of 36 mV takes a larger share of the gate overdrive at 1.2 V than at 1.8 V. The disable arc of ``sg13g2_ebufn_2`` with A at 1 goes from -6.56 ps to -18.23 ps at its middle point, which is +177.7% of a delay near zero, where sky130's goes from -30.46 ps to -37.51 ps (+23.2%).

Budget
------

``tclsh flows/budget.tcl CORNER`` read every run folder of the 750412a run and counted the points of each deck (its leakage points count as points although each is an operating point). Confirmation, table, probe, pin capacitance, held-out, playback, one-stage, leakage, input-pin and three-state energy runs are all counted.

============  ==============  ======  ============  =========  =============
corner        cell            runs    transients    seconds    s/transient
============  ==============  ======  ============  =========  =============
tt            ``inv_8``       17      1120          32.4       0.027
tt            ``a21oi_1``     30      3712          171.1      0.045
tt            ``mux2i_1``     30      4152          334.2      0.079
tt            ``xnor2_1``     22      2556          238.8      0.092
tt            ``ebufn_2``     27      1278          137.8      0.105
tt            ``o211ai_4``    37      5780          435.8      0.074
tt            ``nand2_1``     23      1562          69.8       0.043
tt            ``nor2_1``      23      1540          57.9       0.035
tt            ``buf_2``       13      324           24.7       0.070
tt            ``inv_1``       15      846           22.9       0.024
tt_bti_10y    ``inv_8``       10      746           22.1       0.028
tt_bti_10y    ``a21oi_1``     19      3294          155.2      0.047
tt_bti_10y    ``mux2i_1``     21      3672          287.9      0.078
tt_bti_10y    ``xnor2_1``     13      1780          181.1      0.101
tt_bti_10y    ``ebufn_2``     20      1056          120.8      0.113
tt_bti_10y    ``o211ai_4``    20      4246          324.5      0.076
tt_bti_10y    ``nand2_1``     16      1328          56.8       0.042
tt_bti_10y    ``nor2_1``      16      1308          50.6       0.038
tt_bti_10y    ``buf_2``       10      250           21.4       0.082
tt_bti_10y    ``inv_1``       10      640           16.3       0.024
============  ==============  ======  ============  =========  =============

Each flow records its own wall time, and the flows print each corner's ngspice time at their end.

===========  ==================  ===========  ====  ==========================================
run          corner              ngspice      jobs  wall time of the flow
===========  ==================  ===========  ====  ==========================================
signoff-all  sg13g2_typ          3297.3 s     7     557 s, every twin
signoff-all  sg13g2_typ_bti_10y  2695.7 s     7     448 s, after the loop
signoff-all  sg13g2_typ_bti_1y   2537.7 s     7     424 s
254980c      tt                  1105.6 s     2     579 s
254980c      tt_bti_10y          924.8 s      2     496 s, after the loop
254980c      sg13g2_typ          1216.7 s     2     653 s, the sample
51b2cce      tt                  1832.4 s     2     959 s
51b2cce      tt_bti_10y          1338.8 s     2     706 s, after the loop
750412a      tt                  1525.4 s     2     794 s
750412a      tt_bti_10y          1236.8 s     2     653 s, after 304 s of the loop
c055072      tt                  1422.9 s     2     744 s
c055072      tt_bti_10y          1056.2 s     2     561 s
7a0edba      tt                  1309.3 s     2     685 s
7a0edba      tt_bti_10y          975.6 s      2     526 s
===========  ==================  ===========  ====  ==========================================

``JOBS=7 .ci/run`` took 710 s (11.8 minutes) on a clean clone of e38cec8, beside another build for its first eight minutes, and 390 cases passed and 3 failed, which the next commit mends (the e38cec8 run). Its flows spent 968.1 s of ngspice at ``tt`` and 474.0 s at ``tt_bti_10y``. The nets of the path bench took 44 runs and 48.8 s of ngspice at ``tt_bti_10y``, and the dfxtp_1 row, which CI does not run, took 101.5 s of ngspice at ``tt`` in the storage flow on that build. No run at 2 jobs was made for this commit.

``JOBS=2 .ci/run`` took 1517 s (25.3 minutes) on a clean clone of 814680d, beside a ``make signoff-all JOBS=4`` run for its whole length, and 381 cases passed (the 814680d run). Its flows spent 1106.0 s of ngspice in 579.2 s at ``tt``, 662.4 s in 350.3 s at ``tt_bti_10y`` and 140.7 s in 73.2 s at ``sg13g2_typ``, now the sample of four twins. ``flows/budget.tcl tt`` counted 342.1 s of ngspice for dfrtp_1 there, 826 transients in 27 runs at 0.41 s a transient, where the design expected a flip-flop to cost about as much as o211ai_4 (229.3 s in the same run). A first build whose lead-in ramped at each point's own slew cost 888.8 s, since the step bound of a slow point's fast output edge then held over a lead-in of up to 30 ns. The same machine ran ``JOBS=2 .ci/run`` on a clean clone of 75fcb5a in 1630 s with other builds beside it (the 75fcb5a run), 353 cases passing, with 851.7 s of ngspice in 444.4 s at ``tt`` and 747.9 s in 406.0 s at the five-twin sample. The review's CI of 6360ee2 took 2967 s at 2 jobs on its own machine, about 1.8 times as long as this one takes for the same flows, which would put the 814680d run at about 46 minutes there, inside the 50 minutes that the budget keeps for noise.

The suite alone (``JOBS=2 tclsh tests/all.tcl`` with an empty HOME) took 306 s on the build of the 75fcb5a run and 304 s for the suite of 6360ee2 on the same build, each beside other work. At 2 jobs both files that the review named are bound by their ngspice time. ``convergence.test`` spent 217 s of ngspice of the ten cells in 112 s to 116 s either way, run alone beside other work. Its runs are now one a table, which shortened its longest run of those cells from 15.6 s to 3.3 s in the 814680d run, for a gain where more jobs are given. In the 814680d run it spent 285.4 s of ngspice with dfrtp_1, whose longest table took 20.1 s. ``equivalence.test`` now hands every deck of its four cases to the pool at once and took 46 s where it took 65 s.

``JOBS=2 .ci/run`` took 2876 s (47.9 minutes) on a clean clone of f08f02b with nothing beside it, and 342 cases passed. Its flows spent 1401.1 s of ngspice in 739.8 s at ``tt``, 989.0 s in 522.6 s at ``tt_bti_10y`` and 1300.2 s in 695.3 s at ``sg13g2_typ``. The CI run of 9519427 took 2726 s and passed 342 cases, and failed only on the twin view's sign-off named in section SG13G2 twins.

``JOBS=2 .ci/run`` took 2494 s (41.6 minutes) on a clean clone of 254980c with nothing beside it, and 332 cases passed. Its twin sample of five cells took 653 s of the flow. In the signoff-all run ``flows/budget.tcl sg13g2_typ`` counted 303 runs for the ten twins, from 0.040 s a transient for ``sg13g2_inv_1`` to 0.210 s for ``sg13g2_ebufn_2`` on 7 jobs. The whole twin corner on 2 jobs would add about half of its 3297 s of ngspice to CI, which is why CI builds the sample.

``JOBS=2 .ci/run`` took 2659 s (44.3 minutes) on a clean clone of 51b2cce, with the 1-year run on four jobs beside it for its first 35 minutes, and 320 cases passed. The build of the planted fault ``shift_on_nmos`` now takes each interval's die temperature from the copied build's stress file, and signoff's fault check took 17 s where it took 333 s with the loop in the dc1d052 run. The runs and transients of each cell in the first table were not counted again for 51b2cce. ``.ci/run`` now passes ``JOBS`` from the number of cores, and the budget is held at 2 jobs.

``.ci/run`` took 2763 s in the 750412a run on two jobs, while other work ran beside it for most of it (the fixed-temperature scratch build and ``make thermal`` of section Die-temperature loop). On a clean clone of dc1d052, which only shares a helper between the stress inputs and the loop and adds tests, it took 2794 s (46.6 minutes), with another CI clone beside it for its first 8 minutes, and 300 cases passed. Its aged flow includes the loop (316 s), which also runs in the build of the planted fault ``shift_on_nmos`` that signoff's fault check makes (the fault check took 333 s). The run of 7a0edba, with the one-stage cases and before power, took 1696 s, and the run of c055072, with power and before the loop, 1755 s, each beside a build on five jobs for part of it. CI then passed the 40 minutes past which the design's fixed sample applies. The design has since dropped the sky130 sample while the fault build reuses the loop's temperatures, so CI still characterises every cell at both corners within the 60 minutes that CI allows.
