Design review
=============

The plan was reviewed before any code was written (findings 1 to 8), five cases were then read against the first release (section Cases read against the first release), the changed plan for the next releases was reviewed in a second round (findings 9 to 13), a third round reviewed power and the parts after it (findings 14 to 20), a fourth round reviewed the three-state load, the disable level and the grid cap (findings 21 to 25), a fifth round reviewed the three-state index, the CI budget and the twins' axes (findings 26 to 30), and a sixth round reviewed the storage cells, the process corners and the enable arc's history (findings 35 to 39, and the history of the output stage). Finding 40 came from timing whole nets with several receivers. Each table names, for each finding, the case that failed, the fix now in the design and the test or run that covers it. A row whose part is not built yet says so, and the part keeps its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The ebufn_2 disable arc measured with a 10 kOhm pull to the opposite rail never crosses its 10% threshold, because Z already sits at 1.03 V (driven high) before the edge, so every disable table is void.
     - high
     - Disable delay is the time for the current into a half-supply holding source to fall to a share of its value before the edge, 20% since finding 25. It does not depend on the load. Disable arcs now carry transition tables too, of the same current.
     - ``disable-two-loads`` in ``tests/threestate.test`` characterises the disable arcs at the second index slew and the lightest and heaviest index loads, and finds equal, positive delays. ``ebufn-disable-loads`` in ``tests/flow.test`` finds every row of the written disable tables flat across load. signoff arcs does not simulate disable arcs (its note says so), so these tests are the only judges of the measurement.
   * - 2
     - The edge-pair sense rule labels the ebufn_2 TE_B arcs non_unate, against the kit's negative_unate and positive_unate.
     - high
     - A three-state arc takes its sense from the enable edge in the ``three_state`` condition, and the data value picks cell_rise or cell_fall.
     - ``ebufn-senses`` in ``tests/switch.test`` reads the ebufn_2 arcs and finds enable negative_unate and disable positive_unate with their tables, and signoff liberty judges the senses of the written library.
   * - 3
     - The planted xnor2 wrong-sense fault made the kit comparison abort ``discover_arcs``, so no library was written and signoff never judged the fault.
     - high
     - The comparison only records and prints. A separate test fails on an unequal function or a missing kit arc.
     - The ``[[fault]]`` entry ``xnor2_wrong_sense``, run by signoff in CI: its build reruns ``discover_arcs`` and the writer through ``flows/rewrite.tcl``, and signoff liberty fails on the senses. ``kitdiff-unequal-function`` and ``kitdiff-wrong-sense`` in ``tests/switch.test`` show that a difference is recorded and not raised, and ``kitdiff-files`` in ``tests/flow.test`` judges the flow's files.
   * - 4
     - The exclusion list was read by ``write_liberty`` before the benches that write it had run.
     - medium
     - Benches run on the measured tables, the list is written before the one final write, and the writer fails when the list is missing.
     - ``checks/heldout.tcl`` runs in ``flows/fresh.tcl`` before the one final write. ``missing-exclusion-list`` in ``tests/heldout.test`` shows that ``write_liberty`` fails without the list, and ``exclusions-listed`` that every arc or cell it leaves out has its pending row. The run named in Results left inv_8 out this way.
   * - 5
     - Eq. (4) summed over 400 steps of 10 years leaves 6e-8 s, which an absolute 1e-9 s bound refuses.
     - medium
     - The bound is 1e-9 of the lifetime, in floating-point seconds.
     - ``steps-end-400`` in ``tests/stress.test`` finds t_N equal to a 10-year lifetime within 1e-9 of it at N = 400, and ``steps-just-past`` refuses a schedule 1.1e-9 past it and accepts one 0.9e-9 past.
   * - 6
     - The CI budget counted no model loads and 0.1 s a transient.
     - high
     - One run per cell, corner and pass, probes instead of every table, axes capped at 10, measured budget with a fixed-sample fallback.
     - The measured budget in Results, section Budget, from the CI run named there.
   * - 7
     - A maximum step set as a share of the input ramp gives inv_8 at 1.5 ns slew a delay far from its converged value, and a one-point test on delay alone accepts it.
     - high
     - The step is a share of the smaller of the ramp and the lighter load's output transition, and the share and ``reltol`` are fixed by a convergence test at the four grid corners on delay and transition.
     - ``convergence-corners`` in ``tests/convergence.test`` on delay, transition and every ECSM crossing, and signoff arcs at bends. The lightest load of a row is now bounded by the faster row's transition too, as Method, section Time step, explains.
   * - 8
     - Refinement that watched only delay and transition let inv_8's 10% ECSM crossing miss at a held-out point.
     - high
     - Refinement also checks every ECSM crossing at half the bound.
     - ``probe-ecsm-crossing`` in ``tests/char.test``, and the held-out bench on inv_8, which still misses at its 10% crossing with both axes at 10 points and is left out (Results, section Held-out bench).

Cases read against the first release
------------------------------------

Each case was read against the plan and the code. Cases 1, 3 and the held-out half of 4 were built with ECSM, and cases 2 and 5 with ageing. The playback half of case 4 came with the playback bench, and the timed paths of case 5 with the path bench.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - case
     - rule
     - status
   * - 1
     - The benches read ``build/meas`` before the library is written, so a writer that swaps edges or indices in ``ecsm_waveform`` groups passes every check.
     - Read the groups back from the written file and repeat the held-out comparison on them.
     - Fixed. ``checks/ecsm_readback.tcl`` reads the written groups back and repeats the comparison, in the suite (``readback.test``) and as ``make readback`` for the planted faults ``ecsm_swapped_edges`` and ``ecsm_swapped_indices``, which signoff runs in CI.
   * - 2
     - The threshold sweep compares the netlist's shift with the shift that the stress model asked for, so a wrong temperature factor or the SP fault passes it.
     - Compare the measured shift with hand-calculated values at two stress temperatures and at an input probability of 0.1.
     - Fixed. ``hand-shifts`` in ``tests/vth.test`` sweeps xnor2_1 aged at 125 C and at 85 C with P(A) = 0.1 and compares the measured shifts of the PMOS gated by A (SP 0.9) and by the internal NAND net (SP 0.05) with values worked out in the test itself. ``prefactor-temperature`` in ``tests/stress.test`` checks the 36.1 mV of the case. The planted SP fault fails ``make stress-check`` on the hand-calculated SP.
   * - 3
     - A unate arc merged from several states has no single run behind its waveform, so ECSM and NLDM can disagree.
     - Keep the merged NLDM group without waveforms and write one ``when`` group per state with its own tables and waveform.
     - Fixed. The merged group keeps the NLDM tables without waveforms, and each state has its own ``when`` group with its waveforms. The writer refuses to merge waveforms. In the run named in Results the case holds for mux2i_1 A0 and A1, whose largest delay and largest transition come from different states at every entry. a21oi_1 B1 and o211ai_4 B1 and C1 take both from one state at every entry.
   * - 4
     - The playback bound is taken on driver plus receiver delay, which hides an error in the receiver's own delay, and the held-out bench lets the implied transition drift by 12%.
     - Hold the receiver's delay from its own input to 5% or 2 ps, and the 20% to 80% time of each held-out waveform to the crossings' bound.
     - Fixed. The held-out bench judges the 20% to 80% time of each waveform (``span-judged`` in ``tests/heldout.test``), and ``checks/playback.tcl`` holds the receiver's own delay, from its input's 50% crossing, to 5% or 2 ps beside the delay from the driver's input (``bound-just-past`` and ``flow-playback`` in ``tests/playback.test``).
   * - 5
     - The 1-year library is written by ``make`` but no signoff run or timed path judges it.
     - A separate configuration and make target for the 1-year corner, whose SIGNOFF PASS gates its release.
     - Fixed. ``make`` writes the 1-year library, and ``make signoff-1y`` runs ``signoff run signoff/aged-sense.toml -D stamp=1y`` on it, whose SIGNOFF PASS gates its release. CI judges the fresh and 10-year corners only. ``make signoff-1y`` also times the chain of ``checks/paths.tcl`` at all three corners and maps both designs with the 1-year library as a third corner.

Second round
------------

The second round reviewed the changed plan: axes per arc that grow to a hard cap, aged refinement, disable transitions, three added cells, playback on the receiver's own delay, paths on one mapped netlist, and PBTI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 9
     - The changed refinement projects CI at 40 to 64 minutes on 2 jobs, and the old fallback sample cannot be mapped or chained.
     - high
     - A hard cap of 16 points per axis with the worst intervals first, and a fixed sample that keeps the mapping cells. Merged fingers, a generated model include and runs per arc cut the cost first.
     - The cap is 20 since finding 24's round. ``axis-cap`` in ``tests/grid.test`` stops an axis at 20 with the worst interval when a pass wants 22. The CI time in Results, section Budget, stays under 40 minutes, so the sample is not used. ``tests/equivalence.test`` shows that the three cost measures move no figure.
   * - 10
     - With PBTI, the sweep reads the expected shift from the aged netlist's own gate source, so a wrong NMOS shift passes.
     - high
     - The expected shift comes from the stress file, signed by device kind.
     - ``checks/vth.tcl`` reads each requested shift from ``build/stress/CORNER.tcl`` with the sign of its device kind. ``hand-edited-source`` in ``tests/vth.test`` edits one NMOS source of an aged xnor2_1 netlist and the sweep fails it. In CI, signoff runs the planted faults ``sp_n_probability_low`` (caught by ``pbti-hand-shift`` in ``tests/stress.test``) and ``shift_on_nmos`` (caught by ``make vth``, where each NMOS is held to its own PBTI shift).
   * - 11
     - Final probes on three lines judged at the full bound pass a grid whose cell centres miss, because slew and load errors add there.
     - high
     - Probes at arithmetic midpoints, each grid cell judged by the sum of its bordering slew-line and load-line misses, and held-out points at interval centres too.
     - ``judge-sum`` and ``judge-bordering`` in ``tests/grid.test`` (5.1% summed excludes and 4.9% keeps, with unequal line misses in both orders), ``positions-centre`` and ``flow-report`` in ``tests/heldout.test``, and the judge and centre shares of every arc in Results, section Grid.
   * - 12
     - An arc left out at one corner lets OpenSTA time a shorter worst path with no warning, and a cell left out at one corner stops the chain.
     - medium
     - One mapping with the cells that every judged corner writes whole, and a path bench that fails on an instance input without an arc.
     - ``dont-use`` and ``dont-use-honoured`` in ``tests/mapping.test`` keep a cell that a corner does not write whole out of the one mapping, and ``left-out-arc`` fails the path report of a netlist whose library lacks an arc of one of its cells. ``make test`` maps both test designs once and times their worst true paths at ``tt`` and ``tt_bti_10y`` as gates (finding 24). ``unarced-input`` and ``missing-kind-row`` in ``tests/paths.test`` fail an input without an arc and a missing kind without a row.
   * - 13
     - An aged corner starting from fresh axes that already hold 16 points cannot refine.
     - medium
     - Aged axes may hold 4 points per axis more than the fresh ones, 24 at most since the cap became 20.
     - ``aged-cap`` in ``tests/grid.test``, and the aged held-out bench on o211ai_4 C1 in Results, section Grid.

The second round also found that a disable transition checked against an output decaying through a pull resistor compares a load-dependent decay with a load-independent current. ``disable-second-simulation`` in ``tests/threestate.test`` measures the same holding current a second way instead, as the voltage across a series resistor.

Third round
-----------

The third round reviewed power, the die-temperature loop and the SG13G2 twins. Findings 15, 17 and 18 bear on the power groups, finding 16 on the die-temperature loop and finding 20 on the path bench. Findings 14 and 19 belong to the SG13G2 twins.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - The twins' fresh library would land in ``build/lib/tt/``, which the sky130 configuration reads, and the twins' aged flow would overwrite sky130's stress file and exclusion list.
     - high
     - Corner names unique across kits (``sg13g2_typ`` and its aged corners), every build file keyed by corner, the stress files included, and a test that each configuration's globs match only its own kit.
     - ``configuration-globs`` in ``tests/twins.test`` reads every library that each configuration's globs match and requires its corner to be of that configuration's kit, and ``corner-kits`` maps every corner to its kit. Both kits' configurations run in CI.
   * - 15
     - ebufn_2 energies integrated in the decks that hold its output take in the current that the driver feeds into the holding source, 10 fJ to 0.24 pJ beside an internal energy of a few fJ.
     - high
     - Three-state energies come from runs of their own with only C_load on the output, which starts at its rail.
     - ``disable-energy-held`` in ``tests/power.test`` runs one ebufn_2 1 to Z point both ways and finds the written energy equal to the run with only the load, and the held deck's energy more than 10 fJ and twice the energy away from it.
   * - 16
     - The loop by repeated substitution needs 26 iterations at a loop gain of 0.82 (Ta 85 C), so a count of 20 refuses a stable die, cannot tell a slow approach from runaway, and drives a runaway case to 1000 C, where ngspice stops on a BSIM4 parameter check.
     - medium
     - Leakage at 16 temperatures up to 150 C in one run per interval, the lowest root of the fixed-point equation by bisection, a confirming run at three temperatures, and the runaway error where no root exists.
     - ``loop-gain-0p82`` (settles at 107.14 C), ``runaway-just-past`` (1% past the limit, the error and its text), ``fixed-point-hand``, ``rthermal-zero`` and ``confirm-bound`` in ``tests/thermal.test``, and ``flow-loop``, which reads the 400 intervals of the default flow's 10-year stress file.
   * - 17
     - A leakage check against the VGND current of the same operating point is Kirchhoff's law, and a Z-state leakage depends on an unstated output bias.
     - medium
     - A Z-state vector is measured with the output held at each rail and the mean is written. One written value is read back with its ``when`` and compared with an independent deck.
     - ``leakage-readback`` in ``tests/power.test`` compares inv_8's written leakage with A high with the off-currents of its eight PMOS fingers in the threshold sweep's deck, and ``leakage-vectors`` lists ebufn_2's Z-state vectors at both rails. signoff's arcs check compares three leakage states of every written cell.
   * - 18
     - An input pin that every side state sensitises has no state for its internal power, and the largest of nothing stops the writer.
     - low
     - No input-pin group for such a pin, as in the kit.
     - ``holding-states`` and ``inv8-no-input-group`` in ``tests/power.test``.
   * - 19
     - Eight one-finger SG13G2 instances pass a W-and-L mirror of the kit's one eight-finger instance, with 79% more drain area from the models' formulas.
     - low
     - The mirror compares ``ng`` too, and the twins are written with ``ng`` as the kit writes them, without diffusion values.
     - ``mirror-fingers`` in ``tests/twins.test`` changes ``ng`` of one ebufn_2 twin device from 2 to 1 at the same W and fails the mirror, and ``twins-mirror`` mirrors every twin.
   * - 20
     - OpenSTA adds ebufn_2's own Z capacitance to the net and times a one-stage path at the lightest load 15.3% slow on one edge, while the tables were run with the capacitor equal to the index.
     - medium
     - None to the tables. The fourth round (finding 21) made the one-stage path a case that decides which cells are written.
     - The fifth round (finding 26) moved the tables of an output with a capacitance to the total net capacitance. ``flow-cases`` in ``tests/onestage.test`` times ebufn_2 alone at its lightest external capacitor within 10% at ``tt`` and ``tt_bti_10y`` (Results, section One-stage cases).

Fourth round
------------

The fourth round reviewed the three-state load, the disable level and the grid cap, after the grid repair left inv_8 out at ``tt`` with its load axis at 16 points and the ebufn_2 disable arc out at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 21
     - A ``[[cell]]`` bench for ebufn_2 makes signoff's whole arcs check N/A for the cell, pin capacitances included, and its stand-in rows can stand on the pending list.
     - high
     - No bench route. The index stays the external capacitor, and a one-stage path of every cell at its lightest index load runs before the final write. A cell that misses 10% there is left out and listed with its error.
     - ``checks/onestage.tcl`` runs before the final write at every corner, and ``flow-cases`` in ``tests/onestage.test`` finds every cell within 10% at ``tt`` and ``tt_bti_10y``, none left out. ``bound-just-past``, ``worse-edge``, ``failed-case`` and ``unarced-case`` cover the verdict, and ``onestage-miss`` in ``tests/pending.test`` refuses a ``miss:`` row of a one-stage case. signoff's arcs check judges every written cell's pin capacitances, and the view of finding 26 its three-state tables.
   * - 22
     - Under the kit's convention the playback bench would look a three-state driver up 3.17 fF light and leave ebufn_2 out for a bench error.
     - high
     - Playback looks a driver's measured tables up at the capacitor plus the receiver's capacitance, which is the written index less the driver's own capacitance of that edge, so it finds the entry OpenSTA finds.
     - The playback bench, which keeps ebufn_2 as a driver at every corner (Results, section Playback).
   * - 23
     - OpenSTA adds the rise and fall capacitance per edge, so one subtracted value is wrong on one edge.
     - high
     - Each edge's tables carry the external capacitor plus that edge's written capacitance, and each edge's kit points lose the kit's capacitance of that edge before the edges are joined (finding 30).
     - ``written-index-edges`` in ``tests/view.test`` reads every ebufn_2 table at ``tt`` and ``tt_bti_10y``, whose rise and fall capacitances differ, and ``twin-union-after-subtraction`` in ``tests/twins.test`` takes the twin's points per edge. signoff's arcs check of the twin view passes at the external index.
   * - 24
     - inv_8 is the set's only inverter, so inv_8 left out at one corner stops every mapping, and the two mapping rows passed the pending check.
     - medium
     - ``sky130_fd_sc_hd__inv_1`` joins the set, and the pending check refuses rows of the mapping bench's timed paths.
     - The mapping of both designs in ``make test`` at ``tt`` and ``tt_bti_10y``, and at the 1-year corner in ``make signoff-1y``, each a gate. ``mapping-path`` in ``tests/pending.test`` refuses a row of the mapping bench and keeps a left-out cell's row. ``mirror-inv1-plus-1p2`` in ``tests/netlist.test`` refuses an inv_1 netlist with one width 1.2% off.
   * - 25
     - A disable delay at the current's 50% level is continuous but far from the kit at slow ramps.
     - medium
     - The delay ends at the library's lower slew threshold, 20% of the current, above the plateau near 10%.
     - ``disable-last-crossing`` and ``disable-second-simulation`` in ``tests/threestate.test``, the cell judge on the disable tables and the kit histogram of the disable class (Results, sections Grid, Three-state arcs and Histograms).

The round also raised the axis cap to 20, and where a pass wants points on a full axis, the other axis's bordering intervals are split instead. ``axis-cap``, ``full-axis-splits-other`` and ``aged-cap`` in ``tests/grid.test`` cover the caps and the split.

The review also planted eight one-line faults drawn at random in ``tcl/``, ``decks/`` and ``cells/``. Four survived CI. Two of them only moved leading white space in the written Liberty, which no reader sees, so no check pins them. The other two changed behaviour that no test saw. A disable edge computed as ``rise`` for both senses of the enable left the libraries as they were, because ebufn_2 enables on a falling edge. ``einvp-senses`` in ``tests/switch.test`` now analyses the kit's einvp_1, enabled by TE high, from a netlist written for the tests, and expects the disable arc on the falling edge with the kit's senses. A load capacitor hung from a floating node in the confirmation deck made ngspice warn of a singular matrix and moved the crossings, while every arc still confirmed. Every run log with an ngspice warning is now void, as a failed measure is, and ``floating-node-voids`` in ``tests/char.test`` runs a deck with a floating node and one without it.

Fifth round
-----------

The fifth round reviewed the move of three-state tables to the total net capacitance that OpenSTA and both kits use, the CI budget and the twins' axes, with signoff runs on a scratch copy and one OpenSTA power run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 26
     - A stand-in that compares ``arc.sp`` with ``arc.sp`` passes a deck fault, for example an enable pull released at TE_B's 90% crossing, while signoff's failing items already stand under the row.
     - high
     - signoff itself stands in. Every corner also gets a view library of the cells whose output carries a capacitance, indexed by the external capacitor with no power groups, signed off whole under ``signoff/aged-sense-view.toml``. A test requires equal tables and index_2 apart by each edge's written capacitance, and ``tool:`` rows on the released library's arcs items are accepted only for the view's cells.
     - The view's sign-off in ``make test`` and ``make signoff-1y`` (Results, section Sign-off, which gives the one item that stands under a ``tool:`` row). ``view-equal`` and ``view-other-edge`` in ``tests/view.test``, the ``[[fault]]`` entry ``index_without_own_capacitance`` through ``make view-check``, and ``view-tool``, ``view-rows`` and ``view-cells`` in ``tests/pending.test``.
   * - 27
     - A sample configuration that includes the locked limits inherits the locked ``tt`` corner and its whole library, and CI needed no sample at 2,794 s less the loop of the fault build.
     - high
     - No sky130 sample now. The build of ``shift_on_nmos`` takes each interval's die temperature from the copied build's 10-year stress file.
     - ``set_stress -temperatures`` and the ``temperatures-*`` tests in ``tests/stress.test``, and the CI wall time in Results, section Budget.
   * - 28
     - The ECSM read-back interpolated the written waveforms at the held-out run's external load, so a three-state cell reads 3.17 fF light.
     - medium
     - The read-back looks the written waveforms up at the external capacitor plus the output pin's written capacitance of that edge.
     - ``pin-capacitance-index`` and ``written-capacitance`` in ``tests/readback.test``, and ``flow-library-waveforms``, which reads ebufn_2 back at both corners.
   * - 29
     - OpenSTA's switching power counts the driver's own pin, so an energy that subtracts only the external charge counts the own capacitance twice.
     - medium
     - A pin with its own capacitance subtracts (external + own) VDD^2 on a rising output, and the die-temperature loop adds back the load energy at the written index.
     - ``ebufn-energy-hand`` in ``tests/power.test``, where the own term is about 10 fJ against a bound of 1 fJ. The OpenSTA power run of the review was not repeated here.
   * - 30
     - Taking the union of the rise and fall index points before subtracting each edge's capacitance gives a negative external capacitor on one edge.
     - low
     - Subtract per edge, then join, and refuse a point that is not positive with an error that names the cell and edge.
     - ``external-hand``, ``external-just-past`` and ``kit-axes-ebufn`` in ``tests/view.test``, and ``twin-union-after-subtraction`` in ``tests/twins.test``, which finds the twin's external axis from 1 fF to 600 fF on both edges and -1.90 fF where the union is taken first.

The round also drew six one-line faults at random (seed 20261223) from ``tcl/``, ``checks/``, ``decks/`` and ``cells/``, and two survived CI. A simulated stage slew computed as ``abs(high - high)`` made every simulated slew of the path, one-stage and mapping reports read 0.0. ``stage-slew-hand`` in ``tests/paths.test`` reads a hand-written run log, and ``stage-slew-second-simulation`` compares one stage slew of inv_1 with an ``arc.sp`` run of the same point on both edges within 2% or 1 ps. A ``driver_spec`` that took the pin of a table key as its output never matched an exclusion entry. ``driver-spec-excluded`` in ``tests/playback.test`` gives it exclusion lists in both orders and checks which arc it picks.

The same round worked cases through the plan's own twins, with ngspice runs of the derived netlists and signoff runs on a hand-written library.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 31
     - Without a LEF signoff writes no area item, and a library-wide IHP LEF fails the liberty check on a twin the kit lacks.
     - medium
     - ``lef`` on the ``[[cell]]`` entry of each kit twin, none on the own twins, whose estimated areas no check compares, and ``[library] lef`` on sky130.
     - The area items of signoff's liberty check on both kits (Results, sections Sign-off and SG13G2 twins).
   * - 32
     - "C1 in series with B1" leaves the stack order open, and swapped drains on four-finger devices pass a W, L and ``ng`` mirror.
     - medium
     - The o211ai_4 twin written out in the sky130 cell's order with drains on the output side, and a mirror that checks stack order and drain side against the record derived from ``sg13g2_o21ai_1``.
     - ``own-twin-stack-order`` and ``own-twin-drain-side`` in ``tests/twins.test``, each of which fails the mirror, and ``own-twins-mirror``.
   * - 33
     - The o211ai_4 twin on o21ai_1's load axis, to 0.3 pF, covers a quarter of its range.
     - medium
     - Load axis and ``max_capacitance`` of the kit's four-finger inverter, to 1.2 pF.
     - ``own-twin-axes`` in ``tests/twins.test``, and the twin's axes in Results, section SG13G2 twins.
   * - 34
     - Starting axes looked up by related pin and output find no ``sg13g2_mux2_1`` Y and no ``sg13g2_o21ai_1`` C1.
     - low
     - The kit table's ``own`` entry names the source cell whose index points the twin starts from, taken by cell as for every cell.
     - ``own-twin-axes`` in ``tests/twins.test``.

Sixth round
-----------

The sixth round reviewed the storage cells, the slow and fast process corners and the history of ebufn_2's output stage, with a ternary evaluator of the storage rules on the kit's dfxtp_1, ngspice runs of the kit's dlxtp_1 and ebufn_2, and Yosys on s27. Findings 35 and 37 came with the storage cells' arcs. Findings 36, 38 and 39 bear on parts that are not built yet, and each keeps its ``unbuilt:`` row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 35
     - Taking every input change through X leaves dfxtp_1's master, slave and Q at X through four clock cycles.
     - high
     - A binary change of one input, with the changed input's loop-free fan-out settled before the storage loops, and races judged by the confirming transient.
     - ``form-dfxtp``, ``form-falling-clock``, ``form-dfrtp-dlxtp`` and ``never-leaves-x`` in ``tests/storage.test``, and the confirming walk of every storage cell in ``discover_arcs``.
   * - 36
     - The process corners as corners of the main configuration fail signoff on the files that CI does not build, and a mapping with the cells every corner writes stops Yosys on s27.
     - high
     - The process corners under a configuration of their own in ``make signoff-all``, and CI's slow-corner sample under its own with no mapping.
     - Not built yet (``unbuilt:corners:process``).
   * - 37
     - Two flip-flops at both CI corners take CI past the 50 minutes kept for noise.
     - high
     - The first storage cell measures its cost first, and CI keeps dfrtp_1 alone and drops the xnor2_1 and ebufn_2 twins from its sample.
     - dfrtp_1's cost and the CI time at 2 jobs in Results, section Budget.
   * - 38
     - A latch's closing-edge delay moves one for one with the separation, and most of the kit's hold values are negative.
     - medium
     - Latch constraints on the D to Q delay, signed separations, and a bracket that spans both ramps and the neighbour's value.
     - Not built yet (the ``unbuilt:constraints:`` rows of the three cells).
   * - 39
     - At a clock duty of 0.5 the planted duty fault changes no SP.
     - medium
     - The fault's hand calculation runs at a duty of 0.25.
     - Not built yet (``unbuilt:faults:storage``).
   * - 40
     - Nets with several receivers, and a bus of disabled ebufn_2, timed up to 100% off.
     - high
     - Pin capacitance as the charge by the pin's middle; ebufn_2 left out, since one value fits neither data state.
     - ``flow-rows`` in ``tests/nets.test``, and ``pincap-driver-match``.

The history of the output stage was found outside the round, by running signoff's enable deck for the open item of the view at ``tt`` (558.6 ps, 0.8775 fF, Z rising) and changing one element at a time. The node between the TE_B pull-up pair and the A drive pair is isolated while the driver is disabled, so after A switches while TE_B is high, or after an operating point solved with Z floating, the enable edge starts away from rest. The row's earlier cause, Z released 0.5 ns before the ramp, changes nothing. The design keeps the kits' rest state in the tables, states the mechanism and both decks' values in the ``tool:`` rows of the sky130 view at ``tt`` and of the twins' view at ``sg13g2_typ_bti_1y``, and measures the spread with the history bench. ``history-second-simulation`` in ``tests/history.test`` holds one history point of each enable table to a deck written by hand, and the ``make signoff-all`` run of Results, section Three-state arcs, gives the largest differences at all six corners.

The review of 6360ee2 also drew six one-line faults at random (seed 20261224) from ``tcl/``, ``checks/``, ``decks/`` and ``cells/``, and one survived CI. It moved the lower limit of ``set_stress -ambient`` from -273.15 C to -409.725 C, and the libraries stayed byte for byte the same. ``ambient-absolute-zero`` in ``tests/thermal.test`` refuses an ambient of -273.15 C and takes -273.14 C, which catches it.

Two conventions of the previous release were set right at the same time, though no figure moved. ``slew_derate_from_library`` was applied inverted from Liberty's definition, where the threshold-to-threshold time is the library value times the derate. Both kits write 1.0, and ``derate-written`` and ``derate-ramp`` in ``tests/char.test`` now set 0.5. The path deck already took each net's last crossing on its edge, but nothing failed a net whose last crossing of the middle goes the other way, and no test had a waveform that crosses more than once. ``last-crossing`` in ``tests/paths.test`` runs a net through the middle three times, ending on each side.
