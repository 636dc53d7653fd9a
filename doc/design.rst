Design
======

aged-sense turns a cell's transistor netlist into Liberty timing models. Five commands make up a flow, and each is a thin layer over one part of the ``aged_sense`` package in ``tcl/``. Every step writes its result under ``build/`` as a plain Tcl dict, so a later step can be rerun alone and a planted fault can be built without simulating again.

This release builds the fresh ``tt`` corner of the thirteen cells below, three of which hold state, and corners of the ten that hold none aged by NBTI and PBTI after 1 and 10 years, with NLDM tables and ECSM voltage waveforms on axes that each arc refines for itself. It judges every final grid cell by cell, checks the waveforms at held-out points and again as written, checks the threshold shifts with a device sweep, and leaves out what misses. The parts that are not built yet are named at the end, with the rules they must follow.

Flow
----

============  ==================  ===========================================  =============================================
step          command             reads                                        writes
============  ==================  ===========================================  =============================================
1             ``define_cell``     ``cells/CELL.spice``, kit netlist, kit       ``build/cells/CELL.tcl``, ``.mirror``,
                                  model library                                ``build/netlist/tt/CELL.spice``,
                                                                               ``build/models/tt.spice``
2             ``discover_arcs``   cell record, kit tt Liberty                  ``build/arcs/CELL.tcl``, ``.kitdiff``,
                                                                               ``build/runs/tt/CELL/confirm/``
3             ``char_cell``       arcs, corner netlist, kit index points       ``build/meas/CORNER/CELL.tcl``,
                                                                               ``build/runs/CORNER/CELL/RUN/``
4             held-out bench      measurements, corner netlist                 ``build/checks/CORNER/heldout.tcl``,
                                                                               ``build/checks/CORNER/excluded.tcl``
5             one-stage cases     measurements, exclusion list, corner         ``build/checks/CORNER/onestage.tcl``,
                                  netlist                                      ``build/checks/CORNER/excluded.tcl``
6             ``write_liberty``   measurements, exclusion list, kit header,    ``build/lib/CORNER/aged_sense_CORNER.lib``,
                                  kit LEF                                      with ``-view``
                                                                               ``build/view/CORNER/aged_sense_view_CORNER.lib``
============  ==================  ===========================================  =============================================

``flows/fresh.tcl`` calls these for the cells in ``flows/cells.tcl``, with the playback bench after the held-out bench and the one-stage cases of the path bench after both, and also writes the one-cell sample that ``lib/`` holds. ``flows/aged.tcl STAMP`` then calls ``set_stress`` and the same steps for the aged corner ``tt_bti_STAMP``, starting from the fresh axes of each arc. ``flows/rewrite.tcl`` reruns discovery and the writer on the stored records and measurements, and ``flows/write.tcl`` the writer alone.

Package
-------

=================  =====================================================================
file               contents
=================  =====================================================================
``kit.tcl``        the kit table, one entry a kit, and readers for the kit netlist, Liberty and LEF
``netlist.tcl``    subcircuit reader, the mirror comparison and the corner netlists
``models.tcl``     the model include cut from the kit's model section
``switch.tcl``     channel-connected partition, switch-level evaluation, function, arcs
``storage.tcl``    charge on isolated nets, the state graph, the form finder and the lead-ins
``lvs.tcl``        the netgen mirror of a cell that holds state
``deck.tcl``       simulator settings, template filling and the run pool
``measure.tcl``    ``.measure`` lines of each point and the reader of run logs
``grid.tcl``       axes per arc, refinement probes, the points they add and the cell judge
``char.tcl``       table runs of each arc, pin capacitance, confirmation, convergence
``stress.tcl``     signal probabilities, Eq. (4) time steps, shifts and aged netlists
``table.tcl``      the one bilinear lookup
``liberty.tcl``    the writer
``commands.tcl``   the user commands and the kit comparison
=================  =====================================================================

Cells and the mirror
--------------------

=============================  ===============================  =======  =====================================
cell                           function                         devices  arcs (states)
=============================  ===============================  =======  =====================================
``sky130_fd_sc_hd__inv_8``     Y = !A                           16       A 1
``sky130_fd_sc_hd__a21oi_1``   Y = !((A1&A2) | B1)              6        A1 1, A2 1, B1 3
``sky130_fd_sc_hd__mux2i_1``   Y = !(S ? A1 : A0)               10       A0 2, A1 2, S 2 (non-unate)
``sky130_fd_sc_hd__xnor2_1``   Y = !(A ^ B)                     10       A 2, B 2 (non-unate)
``sky130_fd_sc_hd__ebufn_2``   Z = A while TE_B is low          12       A 1, TE_B enable 2, TE_B disable 2
``sky130_fd_sc_hd__o211ai_4``  Y = !((A1|A2) & B1 & C1)         32       A1 1, A2 1, B1 3, C1 3
``sky130_fd_sc_hd__nand2_1``   Y = !(A&B)                       4        A 1, B 1
``sky130_fd_sc_hd__nor2_1``    Y = !(A|B)                       4        A 1, B 1
``sky130_fd_sc_hd__buf_2``     X = A, two stages                6        A 1
``sky130_fd_sc_hd__inv_1``     Y = !A                           2        A 1
``sky130_fd_sc_hd__dfrtp_1``   Q takes D at the rising edge of  28       CLK rising_edge 2, RESET_B clear 4
                               CLK, cleared while RESET_B is
                               low
``sky130_fd_sc_hd__dfxtp_1``   Q takes D at the rising edge of  24       CLK rising_edge 2
                               CLK
``sky130_fd_sc_hd__dlxtp_1``   Q follows D while GATE is high   18       D 1 (GATE high), GATE rising_edge 2
=============================  ===============================  =======  =====================================

ABC, behind Yosys, cannot map a design with the first six cells alone, because it needs a two-input NAND or NOR to match both phases of an AND node. nand2_1 and nor2_1 close that gap, and buf_2 gives the timed paths a buffer. Its first stage drives the internal net ``a_bar``, which the switch-level analysis evaluates like any other gate net. ABC also needs an inverter. While inv_8 was the only one, inv_8 left out at one corner stopped every mapping (status B), so inv_1 is a second inverter.

Each netlist in ``cells/`` is written by us from ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8_hvt`` instances, and the storage cells' pass devices from ``sky130_fd_pr__special_nfet_01v8``, with the kit's cell name and port order, readable internal nets and no parasitics. Sizes are in um, as the kit's models take them. Each cell keeps the kit's fingers, so every device falls in the same model bin as the kit's. The kit's o211ai_4 has 32 devices, four fingers on each of its eight transistor positions, and ours has the same.

``define_cell`` writes the corner netlist ``build/netlist/tt/CELL.spice`` from the cell netlist with its parallel fingers merged. Devices of one model on the same drain, gate, source and bulk with the same W and L become one instance with ``m=N``, named after the first finger, so every finger keeps its width and its model bin. The o211ai_4 has 12 instances there instead of 32, and inv_8 has 2 instead of 16. Fingers whose drain and source are swapped are not merged, although they are parallel. signoff simulates these corner netlists, so it judges what we characterised, while ``cells/`` keeps the kit's fingers device by device for the mirror. A cell netlist with ``m`` on a device is refused.

``define_cell -mirror`` reads the kit netlist of the same cell and groups the devices of both by kind, gate signal and stack position. The gate signal is a port name, or the truth table of the internal net that drives the gate. The stack position is the number of devices between a device and its rail. Parallel devices (same kind, gate, channel nets and length) are merged by adding their widths. Every width and length must agree within 1%. A difference names our device, its value, the kit's device and its value, and the command fails after writing the report. A missing file, a missing subcircuit, an unknown device model and a garbled line each end with an error that names the file and line.

A storage node has no function of the inputs to group by, so a cell whose components form a loop is mirrored by netgen instead (``tcl/lvs.tcl``). ``define_cell -mirror`` runs ``netgen -batch`` on our netlist and the kit's in ``build/cells/CELL.lvs/``, with the kit's setup file ``sky130A_setup.tcl`` and a property tolerance on W and L set after it. Every device must match uniquely, and every W or L listed must lie within 1% of the kit's value, as for the other cells. netgen takes its tolerance as a share of the mean of the two values, so it is given 2 x 0.01 / 2.01, which lists every pair more than 1% apart, and the listed pairs are then held to 1% of the kit's value. The kit's setup file lets netgen merge parallel devices, so the count of devices of each model is compared as well. A difference of size, count, port order or topology ends the command with every difference named, and a netgen that is missing, fails or prints a result that cannot be read is a failure.

Switch-level analysis
---------------------

Devices that share a source or drain net other than a rail form a channel-connected component. Components are evaluated in the order of their gate dependencies, and a cell whose components form a loop holds state (section Storage cells). For every input vector a net is 1 when conducting devices join it to VPWR, 0 when they join it to VGND, Z when neither does and X when both do. An X on a gate or an output stops the command with the vector named.

The output's truth table gives the Liberty ``function`` as a cover of prime implicants, with Z vectors as don't cares, and the ``three_state`` condition as the cover of the Z vectors. An input is sensitised in a side state when toggling it changes the output.

======================================  ==========================================================================
arc                                     Liberty groups written
======================================  ==========================================================================
unate, one state                        one ``timing`` group
unate, several states                   one ``timing`` group holding, entry by entry, the largest delay and the
                                        largest transition of its states
non-unate                               one ``timing`` group per state, with ``when`` for that state and the sense
                                        it has there
output goes from Z to driven            ``three_state_enable``, cell_rise where the data makes the output 1,
                                        cell_fall where it makes it 0
output goes from driven to Z            ``three_state_disable``, cell_rise for 0 to Z and cell_fall for 1 to Z,
                                        with transition tables of the driver's turn-off
======================================  ==========================================================================

A state's sense is positive_unate when a rising input gives a rising output, and negative_unate otherwise. An arc whose states all share one sense has that sense, and non_unate otherwise. A three-state arc takes its sense from the enable edge alone (for ebufn_2, TE_B falling enables Z, so enable is negative_unate and disable positive_unate, as in the kit), while the data value picks the table. The stimulus of each table is the sensitising vector and input edge, and measurements are keyed by pin, output, state, output edge and arc type, never by sense. A wrong sense label therefore changes only what the writer says.

Every sensitisation is confirmed by one transient at the middle point of the kit's grid, all of a cell's in one run. The output must cross 10% and 90% of the supply in the predicted direction. A disable arc is confirmed when the current into a source holding the output at half the supply ends below 1% of its value before the edge. A sensitisation that does not confirm stops ``discover_arcs`` with the arc, state and edges named, and no arc file is written for that cell.

``discover_arcs`` compares the function and the ``three_state`` condition by truth table and the arcs by related pin, timing type and sense with the kit's typical Liberty, before the confirmation runs. Each line of ``build/arcs/CELL.kitdiff`` reads ``function PIN equal|unequal ...``, ``three_state PIN equal|unequal ...``, ``arc both|ours|kit|states OUTPUT PIN TYPE SENSE`` or ``when OUTPUT PIN SENSE ours CONDITION kit none``. The comparison never stops the flow. The test ``kitdiff-files`` fails on an unequal function or condition and on an ``arc kit`` line, a kit arc that we lack.

Storage cells
-------------

A cell whose components form a loop is evaluated with charge storage (``tcl/storage.tcl``). A net joined to a rail by conducting devices takes its value, and X where it is joined to both. A net that no conducting path joins to a rail keeps its charge. Nets joined only to each other share their charge when they agree and become X when they do not, and the charge of a net that drives a gate or leaves the cell outweighs that of a node inside a stack. A device whose gate is X may conduct, so a value holds only where it holds whether that device conducts or not. An input change is binary. The loop-free fan-out of the inputs, the clock's inverters among them, settles first, and the loops and what they drive are then evaluated in turn until no net changes. A cell that has not settled after as many rounds as it has nets is refused. Taking the clock through X instead joins master and slave at once and leaves every storage net X (design review, finding 35).

From power-up, every net X, each input vector and then every single-input change builds the cell's state graph, up to 4096 states. A state is known when every net that drives a gate or leaves the cell holds 0 or 1. A cell with no known state is refused with the longest sequence searched, and one whose storage nets go back to X after a change from a known state is refused with the sequence that does it. The form is found from the changes between known states. An input that holds the output at one value in every known state with the input at one level is a clear or a preset. The cell is an ``ff`` when the output moves only on one edge of one input, to a function of the others that takes both values, and a ``latch`` when the output follows a function of the others while one input sits at one level and holds at the other. ``next_state``, ``data_in``, ``clear`` and ``preset`` are written as covers of prime implicants, the output's function is ``IQ``, and a cell that fits neither form is refused with its state graph in ``build/arcs/CELL.graph``. ``discover_arcs`` compares the form attribute by attribute over every input vector with the kit's ``ff`` or ``latch`` group, in lines ``form KIND equal|unequal`` and ``KIND ATTRIBUTE equal|unequal``, and the kit's constraint arcs, which stand under its input pins, as ``arc kit PIN RELATED TYPE``.

=================================  ==========================================================================
arc                                states and tables
=================================  ==========================================================================
clock to output, ``rising_edge``   one state for each stored value, the side inputs at the values that make the
(``falling_edge``), non_unate      clock edge change it; one ``timing`` group, cell_rise from the state that
                                   stores 1 and cell_fall from the one that stores 0
``clear`` or ``preset``            one state for each level of the other inputs that leaves the output at the
                                   other value; unate, so written like a unate arc of several states
latch data to output,              the states with the enable at its open level; written like any
``combinational``                  combinational arc
=================================  ==========================================================================

The timing type follows the edge that moved the output in the state graph, not the form. Every edge-triggered or asynchronous state also holds the value stored before its edge and the lead-in that reaches it, the shortest path of changes from power-up to a known state with that value and the side inputs. Such points run in ``decks/seq.sp``, where every input is a PWL source that follows the lead-in, one change a step, and then the measured edge, and the deck checks the output at the edge against the stored value before anything else is read (Method, section Sequential arcs). A latch's data arc needs no lead-in, since the open latch has one operating point, and runs in ``arc.sp``. Each table of a sequential arc is a run of its own, so the four clear tables of dfrtp_1 run side by side.

Confirmation walks the state graph in one transient at the middle slew and load of the kit's grid: from power-up to the first known state and then through every change out of every known state, taking the shortest way to the nearest state with a change not yet taken, with states that differ only in the charge inside a stack taken as one. The output must lie within 10% of the supply of the switch-level value at the end of every step. This captures both values on the clock edge, clears, opens and closes the latch and moves the data while the clock holds.

The writer gives a storage cell its ``ff`` or ``latch`` group and ``clock : true`` on the clock or enable pin. Its arc energies come from the table transients, from the measured edge to the end, less the load's charge on a rising output, like a combinational arc's. A storage cell's leakage and input-pin energies depend on the stored value, which the operating points of ``char::power`` cannot set. They are not measured yet, so the cell has no leakage groups, and its arc energies leave out the leakage over the window (``unbuilt:storage:power-ageing``). The held-out bench runs its tables with their lead-ins, and playback drives the receiver from the first clock-to-output table of a cell that has no combinational one, the driver's inputs following its lead-in and its capacitor joining its output half a step before the edge, as in ``seq.sp``. A storage cell has no stage in the chain, so the one-stage cases leave it to the register path, which is not built yet (``unbuilt:storage:benches``).

CI characterises dfrtp_1 at ``tt`` with the other cells (``flows/fresh.tcl``), and ``make signoff-all`` adds dfxtp_1 and dlxtp_1 there with ``flows/storage.tcl``, which runs the held-out, playback and one-stage benches of every cell again, since the held-out bench writes the corner's exclusion list anew, and writes the ``tt`` library once more. No aged corner holds a storage cell until their stress is summed over the stored value, and each stands in ``signoff/pending`` under its presence row at ``tt_bti_*``. Their constraint arcs stand there under ``unbuilt:constraints:CELL`` rows that name them, which ``kitdiff-files`` reads.

Runs
----

``decks/arc.sp``, ``decks/seq.sp``, ``decks/confirm.sp`` and ``decks/pincap.sp`` are ngspice templates with ``@NAME@`` placeholders filled by ``string map``. Each deck includes ``build/models/tt.spice``, which ``define_cell`` cuts from section ``tt`` of the kit's combined model library. It holds the subcircuits of the device models that the cell records of the build use, with the ``.option`` lines of the section and the ``.param`` statements those subcircuits reach, directly or through other parameters, in the kit's order. Its first lines name the generator, the section and every file read. The whole section takes about 4.5 s to load and the include 0.1 s. A device that the section does not define, a file that the section includes and the kit lacks, and a card other than a model, subcircuit, parameter, option or include end the generation with an error naming them. A deck whose cell uses a device model that the include lacks fails with the device named. The cell is instantiated once, every input is a ``PULSE`` source, and the load is one capacitor. A three-state cell's decks also hold a switched pull from the output to a rail and a switched source holding the output at half the supply. Each point of a run changes the sources, the load and the switches with ``alter`` and runs one transient, so the models load once per run. One run holds every state and edge of one arc (related pin, output and timing type) for one corner and pass. It lives in ``build/runs/CORNER/CELL/PASS/PIN-OUTPUT-TYPE/`` with its deck, its log and the wall time of its ngspice process, and pin capacitance has runs of its own beside them.

The runner keeps at most ``-jobs N`` ngspice processes going, each on one thread. A cell's confirmation and characterisation are coroutines that hand their runs to the pool and wait for them, so several cells given to one ``discover_arcs`` or ``char_cell`` share the pool. A pass hands all of its arc runs over at once, so the arcs of one large cell run side by side instead of one after the other. A failed ``.measure`` voids the arc, and the error names the arc and the deck. So does any ngspice warning in the run log, such as a singular matrix at a floating node, except the refused breakpoint of a transient that has already stopped on its condition. No measurement file is then written for that cell.

The pool prints one line for each run that ends, with the corner, cell, arc and pass of its folder and the count of runs ended out of the runs handed over so far, so a slow run can be told from a hung one. The flows end each corner with its summed ngspice time and its wall time. The test suite turns these lines off.

Grid
----

Axes belong to an arc, that is its related pin, output and timing type, and its states and edges share them. Each arc refines its own axes, so a point that one arc needs is not simulated for the others, and ``char_cell`` runs the arcs of every cell it is given side by side in the pool, with the pin capacitance as one more part of each cell. ``grid.tcl`` holds the rule below and ``build/meas/CORNER/CELL.tcl`` holds the final axes of each arc, its refinement passes and its cell judge.

An arc starts from the kit's grid of its cell, on the capacitors that the decks place outside the output (section Three-state index). After a pass, every table of the arc, the disable tables included, is probed at the arithmetic midpoint of each interval of each axis along the first, middle and last line of the other axis. The arithmetic midpoint is where the error of linear interpolation peaks. A probe misses when its delay, its transition or any ECSM crossing is off the bilinear value of the table by more than the refinement bound, 2.5% or 1 ps, whichever is larger. Each interval with a miss adds its midpoint, rounded to four significant digits, and every table of the arc is run at the new points. When a pass wants more points than an axis has room for, the intervals whose worst miss is largest against its allowance come first. A miss that finds its axis full splits instead the intervals of the other axis that border the grid cells of its line (the probe's load line for a slew-line probe, and the other way round), ranked with that axis's own misses and within its cap. This lowers the other half of the cell judge's sum where the full axis cannot move.

==================================  =====================================================
limit                               value
==================================  =====================================================
refinement passes                   6
points on an axis, fresh corner     20, a hard cap
points on an axis, aged corner      the arc's fresh count plus 4, and 24 at most
==================================  =====================================================

Refinement stops when every probe of a pass lies within the refinement bound, or at a count (six passes, or both axes full). The count was four until the SG13G2 twins, whose kit grid starts with a far wider load interval than sky130's (inv_8 from 1 fF to 187 fF): halved once a pass, that interval left both twin inverters at the count with a judge of 1.09 and 1.01, and with six passes both stop within the bound. Every sky130 arc stops within the bound before its fourth pass, so the count moves no sky130 figure. The final grid is then judged cell by cell. For each table, figure and grid cell, the worst miss of the slew-line probes bordering the cell (on its lighter and heavier load line) plus the worst miss of the load-line probes bordering it, each as a share of the full bound of 5% or 2 ps, must stay within 1. A line error seen on one axis adds to one seen on the other at the centre of a grid cell, which is why they are summed. Where refinement stopped within its bound, the last probes serve the judge, and a grid cell without a bordering probe on an axis takes the worst probe of its interval on that axis. Where it stopped at a count, the final grid's midpoints are probed once more along every line of the other axis, so every grid cell has its bordering probes. An arc whose judge passes 1 is left out of the library like a held-out miss.

The cell's ``lu_table_template`` holds the kit's grid, and each table carries the ``index_1`` and ``index_2`` of its arc. An arc whose axes differ from the kit's grid also gets a template of its own axes, which its tables name, because ABC refuses a table whose index has another length than its template's (an assertion in its Liberty reader, seen when Yosys first mapped with the refined library).

ECSM waveforms
--------------

Every point of a table with an output edge also records the times from the input's 50% crossing to the output's crossings of 10%, 20%, ... 90% of the swing, counted from the starting rail. Each is the last crossing of its level before the output settles, because a fast input can push the output past its 10% point and back through the coupling of the gates. They are written as ``ecsm_waveform`` groups, one per slew and load with ``index_1``, ``index_2`` and ``values``, inside ``rise_transition`` and ``fall_transition``. Each cell has a three-variable ``lu_table_template`` whose ``index_3`` holds the normalized voltages.

A waveform is never merged from several runs. A unate arc with several states is written as one default group, whose NLDM tables hold the slowest state entry by entry and which carries no waveforms, and one group per state with its ``when``, its own tables and its waveforms.

Held-out bench and exclusions
-----------------------------

``checks/heldout.tcl`` runs after ``char_cell`` on the measured tables. Its points are fixed by the kit's grid and refinement never uses them. Nine of each table sit at one third, in log space, of the first, middle and last interval of each axis, and nine more at the arithmetic centre of the same intervals in both axes at once, where bilinear error peaks. One run for each arc simulates its tables at these points. Each ECSM crossing, and the 20% to 80% time that the crossings imply, is interpolated bilinearly from the tables and compared with the run. A disable arc has no waveform, so its delay and transition are compared instead. The worst error must be within 5% or 2 ps, whichever is larger, and the report keeps the worst of each table at the thirds and at the centres apart.

An arc with a table past that bound, or whose final grid misses the cell judge, goes to ``build/checks/CORNER/excluded.tcl`` with its error and its source, and a cell whose every arc is there is left out whole. ``write_liberty`` fails when the list is missing and leaves out what it names. Each left-out cell needs its row ``aged-sense:liberty:CELL/CORNER/present`` in ``signoff/pending``, and each left-out arc its row ``miss:heldout:CELL/CORNER/PIN-OUTPUT/TYPE`` or ``miss:grid:CELL/CORNER/PIN-OUTPUT/TYPE``. One pending list serves every stamp of the aged corner, so a row that must hold at each of them names the corner ``tt_bti_*``. ``exclusions-listed`` in ``tests/heldout.test`` fails when an exclusion has no row.

Playback bench
--------------

``checks/playback.tcl`` runs after the held-out bench, on the measured tables, and adds its misses to the same exclusion list with the source ``playback``. Each cell written at the corner drives once, through its first combinational table of an arc that the corner writes, at three held-out points: the slew and the capacitor at one third of the first, middle and last interval of the kit's axes, taken in pairs. The receiver is nand2_1 input A with B high, loaded by its middle index load.

At each point the driver's ECSM crossings are looked up at the capacitor plus the receiver's measured input capacitance for that edge. They become a PWL source on the receiver's input, timed from the threshold crossing of a virtual driver input and joined to the rails before the first crossing and after the last by the slope of the nearest segment. The same deck also holds the driver's transistors with the same input ramp, side state and capacitor, driving the same receiver. Two delays must each agree within 5% or 2 ps, whichever is larger: the receiver's output from the driver input's threshold crossing, and the receiver's own delay from its input's 50% crossing, which a long driver delay cannot hide. One run a point holds both circuits, and a cell's three runs go to the pool together.

Path bench
----------

``checks/paths.tcl`` times whole paths twice, once in OpenSTA from the written library and once in ngspice from the corner's transistor netlists (``decks/path.sp``), and the two path delays must agree within 10% on both input edges. It runs on the written libraries as a gate, at ``tt`` and ``tt_bti_10y`` in ``make test`` and at all three corners in ``make signoff-1y``.

The chain in ``tests/cases/chain.v`` holds every cell kind, one stage each, with side inputs tied to the constants that sensitise it. A kind that a corner does not write is taken out of the chain there, its input net joined to its output net, and the results name it with its pending row. A kind missing without a row fails the bench, and so does an instance input with no arc in the corner's library. The netlist that is timed is written to ``build/checks/CORNER/paths/chain/chain.v``.

=====================  ===========================================================
setting                value
=====================  ===========================================================
input slew             80 ps, on every input port
output load            8 fF, on every output port
bound                  10% of the ngspice path delay, on each input edge
=====================  ===========================================================

OpenSTA is given the slew with ``set_input_transition`` and the load with ``set_load``, and ``report_checks -unconstrained`` reports the path from the input port on each edge with the slew and capacitance of every pin. The deck holds the whole netlist with the same input ramp, constants tied to the rails and the same capacitor on every output. It measures the last 50%, 20% and 80% crossings of every net on the path on the edge that OpenSTA gives it, as the arc deck takes its ECSM crossings, and the last crossing of the 50% level either way. A net that switches the other way fails its measure, and one whose last crossing goes against its edge ends on the wrong side and fails the run (``last-crossing`` in ``tests/paths.test``). A stage's slew is its 20% to 80% time divided by ``slew_derate_from_library``, as the arc deck writes it. The results give each stage's delay and slew from both tools. The maximum step is 2% of the smallest slew on the path, and the stop time allows twice OpenSTA's path delay.

The mapping bench times the worst true path of each mapped design with the same procedure. OpenSTA's longest paths are taken in order of arrival, and a path is true when some levels of the other inputs let the start input switch every net of the path on the edge OpenSTA gives it, evaluated with the functions that ``discover_arcs`` found. Levels that hold every side input of the path still are preferred, counting up; a reconverging path may need a side input that switches with it, and that net is named. OpenSTA then times the path under those levels with ``set_case_analysis``, and ngspice holds the other inputs at them. OpenSTA's worst path can be false, because it times every arc whatever the side inputs do, so the number of false paths skipped is reported.

``checks/verilog.tcl`` reads the structural Verilog that both benches time (ports, instances and assigns of one module) and writes the netlists they hand to OpenSTA.

One-stage cases
~~~~~~~~~~~~~~~

``checks/onestage.tcl`` runs after the playback bench and before the final write, at every corner that the flow writes. It writes the measured cells that the exclusion list keeps into a library of their own (``build/checks/CORNER/onestage/measured.lib``), and times each cell's stage of the chain alone, between an input and an output port with the chain's constants on its side inputs. The stage sees the chain's input slew of 80 ps and the cell's lightest external capacitor (the first load of section Three-state index) as the load OpenSTA is given and ngspice places, on both edges, in OpenSTA from that library and in ngspice from the corner's netlist, with the same procedure as the chain. Its runs lie in ``build/runs/CORNER/CELL/onestage/``. A cell whose worse edge misses 10% is left out whole. Every arc of it goes to the exclusion list with the source ``onestage`` and the error, and it needs its row ``aged-sense:liberty:CELL/CORNER/present``. A case that cannot be timed, because a report or a measure is missing, stops the flow, and the exclusion list stays as the benches before left it, so the cell is neither kept nor dropped. No cell is left out this way today.

``checks/nets.tcl`` runs after the one-stage cases, on the same library of the measured cells, at every corner that the flow writes. It times the nets of ``tests/cases/nets.tcl``. Each row drives a net from an input port through one driver, with several receivers on the net, and the net is the output port with no load of its own. The receivers' other inputs are tied, and each receiver's output carries the cell that the row names, or nothing.

==============================================  ================================================
driver                                          receivers on the net
==============================================  ================================================
inv_1                                           4 and 30 inv_1, each loaded by an inv_1
inv_1                                           30 nand2_1 A (B high), each loaded by an inv_1
inv_1                                           8 o211ai_4 C1 (A1 high, A2 low, B1 high), each loaded by an inv_1
inv_1                                           40 dfxtp_1 D (CLK low)
buf_2                                           80 inv_1, each loaded by an inv_1
ebufn_2 enabled (TE_B low)                      3, 7 and 15 disabled ebufn_2 (TE_B high) at A low and at A high, and one inv_1
==============================================  ================================================

Each row is timed on both edges at 0.1 ns and 1.0 ns input slew, in OpenSTA and in ngspice with the chain's procedure, from the input's middle to the net's last middle crossing, and held to 10%. Only the driver needs an arc, since a receiver's pin adds its capacitance and is no part of the path. A row names the cell whose pin capacitance it judges, and a row that misses leaves that cell out whole with the source ``nets``, under its row ``aged-sense:liberty:CELL/CORNER/present``. A row that needs a cell the corner does not characterise is named as not timed. In CI that is the dfxtp_1 row, which ``flows/storage.tcl`` times at ``tt`` in ``make signoff-all``. The report is ``build/checks/CORNER/nets.tcl``, and ``flow-rows`` in ``tests/nets.test`` reads it. The library of the measured cells (``write_liberty -measured``) and the view keep a cell that only these rows leave out, since they judge its pin capacitance on a net and not its tables. The bus rows leave ebufn_2 out at every sky130 corner (section Three-state index).

After the library is written, ``checks/ecsm_readback.tcl`` reads the ``ecsm_waveform`` groups back from the file, interpolates them at the held-out points and repeats the comparison with the stored direct runs, so a writer that swaps edges or indices fails CI. It looks a waveform up where OpenSTA would, at the held-out run's capacitor plus the output pin's written capacitance of that edge.

Three-state index
-----------------

OpenSTA adds the Liberty capacitance of every pin on a net to its load, the driver's own pin included, per edge from ``rise_capacitance`` and ``fall_capacitance``. ebufn_2's Z carries a capacitance, measured with its driver off (3.48 fF rising and 4.42 fF falling at ``tt``, each the larger of its two A states), and both kits index such an output by the total net capacitance. A disabled ebufn_2 on a bus takes a charge by the net's middle that depends on its A (1.12 fF rising and 4.42 fF falling at A high, 3.48 fF and 1.26 fF at A low), so one value per edge cannot time a bus at both data states. The bus rows of the path bench's nets miss 10% with the larger state, with the mean of the two and with the best single value tried, so ebufn_2 is left out of the sky130 libraries at every corner and listed with those figures (Results, section Nets with several receivers). Its tables stay in the view, which signoff judges. The kit's ebufn_2 timing tables start at 3.2537 fF, its power tables' 0.5 fF plus its Z capacitance of 2.754 fF, and IHP's ``sg13g2_ebufn_2`` starts each edge at 1 fF plus that edge's capacitance. We index the same way.

An arc of such a cell is characterised, refined and judged, and its held-out points are run, on an axis of capacitors outside the pin. That axis starts from the kit's load points of each edge less the kit's capacitance of the pin for that edge (``rise_capacitance`` or ``fall_capacitance`` where the kit writes one, ``capacitance`` otherwise), and the edges' points are joined after the subtraction. A point that is not positive ends ``char_cell`` with an error naming the cell and the edge. For ebufn_2 the axis runs from 0.4997 fF to 125.437 fF. The writer gives each edge's tables the index ``external + written capacitance of that edge``: ``cell_rise``, ``rise_transition`` with its waveforms and ``rise_power`` take ``rise_capacitance``, and the fall tables ``fall_capacitance``. A disable table follows the edge it names. OpenSTA then finds at a set load C exactly the run made with C outside the pin. The released library's header names the cells indexed this way.

Every bench that simulates a point (the cell judge, the held-out bench, the ngspice side of every path) places the external capacitor. Every bench that reads the written library the way OpenSTA does (the ECSM read-back, and the path bench through OpenSTA itself) looks up at the written index. The playback bench reads the measured tables at the capacitor plus the receiver's capacitance, which is the written index less the driver's own capacitance, so it finds the same entry. The one-stage case of ebufn_2 at 0.4997 fF outside the pin agrees with ngspice within 1.2% at every corner, where the external-capacitor index of the earlier release timed 24% slow (Results, section One-stage cases).

signoff's arcs check simulates a table's index as the capacitor outside the pin, so on the released library it finds ebufn_2's enabled tables fast at light loads, and its energy item about one own C VDD^2 apart. That is a fault of the check for an output that carries a capacitance, and where a released library holds such a cell, as the twins' library holds ``sg13g2_ebufn_2`` in ``make signoff-all``, those delay, slew and energy items stand open under ``tool:`` rows per corner. The sky130 libraries leave ebufn_2 out (above), so no such row stands for them. ``write_liberty -view`` therefore also writes, for every corner, a view library of the cells whose output carries a capacitance (``build/view/CORNER/aged_sense_view_CORNER.lib``), with the same timing groups and pin capacitances, the external capacitor as index and no power groups. ``signoff/aged-sense-view.toml`` signs the view off whole at the same corners, with the locked limits' bounds and ``unlike_kit`` on the reference check, since the released library carries the kit comparison. ``checks/view.tcl`` requires every table value, waveform and pin capacitance of the view to equal those of the library of the measured cells, whose tables the final write releases, and every index_2 to differ by exactly the written capacitance of its edge, and ``tests/view.test`` runs it at ``tt`` and ``tt_bti_10y``.

An enable arc is characterised from rest, as both kits characterise it (Method, section Three-state arcs). ebufn_2's output stage keeps a history, though. The node between the TE_B pull-up pair and the A drive pair is isolated while the driver is disabled, so after A switches shortly before the enable, or after an operating point solved with Z floating, it starts the edge at another voltage than at rest. signoff's enable deck has both: A switches 2.5 ns before the TE_B ramp, and its operating point is solved with Z floating. An NLDM table has no history, so where that alone takes a view item past its bound, the item stands under a ``tool:`` row that names the mechanism and gives both decks' values at its point, and ``checks/point.tcl CORNER CELL PIN OUTPUT WHEN EDGE TYPE SLEW LOAD`` runs our deck at that point and holds the table to it under the held-out bounds. ``view-enable-stand-in`` in ``tests/view.test`` does this for the ``tt`` item in CI, and ``make signoff-all`` for the twin items at ``sg13g2_typ_bti_1y`` (Results, section SG13G2 twins). A check of our deck against our deck cannot find a fault of that deck, so these items stay open until signoff's deck starts from rest.

The history bench (``checks/history.tcl CORNER``, ``make history``) measures how far the history moves the enable tables. It runs every enable grid point of every three-state cell again, with the data input switched from its other value during a lead-in while the driver is disabled, and writes the differences from the table to ``build/checks/CORNER/history.tcl``. It gates nothing, and the tables keep the rest state. ``make signoff-all`` runs it at all six corners, and Results, section Three-state arcs, gives the largest differences.

Ageing
------

The shift of every PMOS (NBTI) follows Eq. (1) and (2) of the reference paper (Workload and temperature dependent evaluation of BTI-induced lifetime degradation in digital circuits, Section 1), dVth = A(T) SP^n t^n with A(T) = A_ref exp(-Ea/k (1/T - 1/T_ref)). Every NMOS (PBTI) follows the same law with coefficients of its own, dVth_n = A_n(T) SP_n^m t^m. ``set_stress NAMES -prefactor A_REF -pbti {A_N_REF M EA_N}`` takes the inputs below, and every report and aged library header says that both coefficient sets are assumed, because the kit has no ageing data.

======================  ===========================================================  ====================================
option                  meaning                                                      default in ``flows/aged.tcl``
======================  ===========================================================  ====================================
``-probability``        probability that each input is high, ``*`` for the rest       0.5 on every input
``-phases``             a list of such probability lists, taken in turn by interval  none
``-prefactor``          A_ref in V per s^n at T_ref                                  50 mV after 10 years at SP 0.5, 125 C
``-tref``               reference temperature of both prefactors, C                  25
``-exponent``           n                                                            0.2
``-activation``         Ea, eV                                                       0.1
``-pbti``               A_n,ref, m and Ea_n; without it no NMOS moves                20 mV after 10 years at SP_n 0.5,
                                                                                     125 C, with m 0.2 and Ea_n 0.1 eV
``-temperature``        stress temperature, C                                        125
``-lifetime``           years                                                        10
``-intervals``          N of Eq. (4)                                                 400
``-stamps``             ``{LABEL INDEX}`` pairs of the libraries to write            the interval nearest 1 year, and N
``-ambient``            ambient temperature of the die-temperature loop, C, which    45
                        takes the place of ``-temperature``
``-rthermal``           thermal resistance of the die, K/W                           40
``-population``         ``{CELL COUNT ...}`` of the die                              ``compare_add.v`` mapped, each cell
                                                                                     scaled by 50000
``-toggles``            ``{PIN RATE ...}`` in toggles a second, ``*`` for the rest   5e7 on every input
======================  ===========================================================  ====================================

SP of a PMOS is the probability that its gate is 0, and SP_n of an NMOS the probability that its gate is 1. Both are summed exactly over all input vectors, each weighted by the product of its input probabilities, with internal gate nets from the switch-level evaluation. Time is stepped with Eq. (4) of Section 4 in floating-point seconds, and the last timestamp must equal the lifetime within 1e-9 of it. The shift of each device carries over from one interval to the next through its equivalent stress time, which gives the closed form under constant stress. A device whose SP falls to 0 keeps its shift, since recovery is not modelled. A bad value (a probability outside 0 to 1, n or m not positive, a negative prefactor, N below 1, a stamp past N, an input without a probability) ends with an error before anything is written.

For each stamp ``set_stress`` writes ``build/stress/CORNER.tcl`` with the corner, the kind, SP and shift of every shifted device, and the aged netlists of the corner. With ``-pbti`` the corner is ``tt_bti_LABEL`` and both kinds shift, and without it the corner is ``tt_nbti_LABEL`` and no NMOS is touched. Every shifted device's gate is fed through its own DC source, of plus its shift for a PMOS and minus its shift for an NMOS, so that either device is weakened. Fingers are merged there only where their shifts agree as well. The default flow writes ``tt_bti_1y`` and ``tt_bti_10y``.

``checks/vth.tcl`` copies every device of the aged netlists, with its gate source and its ``m``, and of the fresh ones into ``decks/vth.sp``, sweeps the gate at a drain bias of 0.05 V and reads the threshold where the drain current reaches 100 nA times W/L for each finger. The threshold magnitude of every device must move by its requested shift within 1 mV or 2%, whichever is larger, and a device the stress file does not list must stay within 1 mV. The requested shift is read from the stress file, never from the aged netlist's gate source, since a netlist writer that puts a wrong value there would otherwise be compared with itself (``hand-edited-source`` in ``tests/vth.test``). ``hand-shifts`` compares the measured shifts of two PMOS and two NMOS of xnor2_1 with hand-calculated ones at 125 C and 85 C with an input probability of 0.1, so that a wrong temperature factor, SP or SP_n cannot hide behind the value the model asked for.

An aged corner starts from the fresh axes of each arc and refines them under the same rule (section Grid), and has its own held-out, playback and path benches and its own exclusion list. CI characterises and signs off the 10-year corner. ``make`` also writes the 1-year corner, and ``make signoff-1y`` runs signoff on it (``-D stamp=1y``), which must pass before that library is released. ``make study`` characterises the cells once more under ``build/study`` with the PMOS shift alone, from the NBTI inputs of the flow's stress file, and compares every table of the fresh corner at its grid points with both aged corners (``flows/study.tcl``).

Die-temperature loop
--------------------

Eq. (3) of the reference paper (Section 3) sets the die temperature from the die's power, T = Ta + P Rthermal, and P depends on T and on the shifts through the leakage. ``set_stress`` takes the die with ``-ambient TA -rthermal RTH -population {CELL COUNT ...} -toggles {PIN RATE ...}`` and then ignores ``-temperature``. Without ``-ambient`` the stress temperature stays the fixed ``-temperature``. ``tcl/thermal.tcl`` holds the loop.

At interval n the die temperature is the lowest root of Ta + P(T) Rthermal - T, with P computed from the shifts of the interval before. One ngspice run evaluates the leakage of the population at 16 temperatures from Ta to 150 C, the upper limit of the models' use here. Each cell of the population has one instance with its current gate sources, and one more with its output held where a vector leaves it floating. Every input vector sets the instance's inputs and sweeps the temperature (``dc temp``), at the leakage gmin of section Power. The static power at each temperature is each cell's leakage weighted by the probability of each vector and its count. The dynamic power is each input's toggle rate times its energy per toggle, from the fresh measurements at the kit's middle slew and middle load (section Power), and it does not depend on T. The load energy of an output with a capacitance of its own is taken at the written index. ln P is interpolated linearly in T between the 16 points, and the root is found by bisection inside the first interval where Ta + P Rthermal - T changes sign. A second run at the root and 0.5 K below and above it must give the same root within 0.01 K. No sign change up to 150 C means thermal runaway or a die beyond the models' range, and ``set_stress`` ends with an error that names the interval and the temperatures. Every device's shift of the interval then uses A(T_n) of its own law, and the equivalent-time carry-over works as before with A taken at T_n. The runs of the loop lie in ``build/runs/thermal/``, each overwriting the last.

The stress file gives the loop's inputs, its hottest interval, and T with the static and dynamic power at every timestamp. Every aged library header states the ambient temperature, the thermal resistance, the population and the toggle rates as assumed inputs, with the hottest interval's temperature.

The default flow's die is stated in ``flows/die.tcl``. Its population is ``tests/cases/compare_add.v`` as ``checks/mapping.tcl`` maps it with the fresh library, each cell scaled by 50000, every input toggling 5e7 times a second with probability 0.5 of being high, at 45 C ambient behind 40 K/W. That die draws about 1 W, almost all of it dynamic, so it runs about 40 K above the ambient. ``make thermal`` runs the loop again at 45 C and 85 C ambient into ``build/thermal/`` and draws both with ``scripts/thermal_plot.py``.

The energies come from the fresh measurements, because they move little with T and the shifts. ``dynamic-second-simulation`` in ``tests/thermal.test`` measures the size of that approximation. It toggles each kind of the die's cells through a fixed pseudo-random sequence of its inputs, 2 ns apart at the middle slew into the middle load, first on the fresh netlists and then on the 10-year ones, and compares the die's dynamic power from that energy per toggle with the loop's.

Liberty
-------

``write_liberty`` copies the header attributes from the kit's tt Liberty (units, thresholds, ``slew_derate_from_library``, ``nom_*``, ``operating_conditions`` and the ``voltage_map`` of VPWR, VGND, VPB and VNB). Each cell has one ``lu_table_template`` with its final axes, its LEF area, its leakage groups (section Power), the four ``pg_pin`` groups, and pins with direction, capacitance, related power and ground pins, function and internal power. A three-state output has its ``three_state`` condition and the capacitance measured with its driver off, and its tables are indexed by the total net capacitance (section Three-state index). No table value comes from the kit, and the file says in its first lines that it was generated and from which runs.

Power
-----

Every characterised cell has power groups from its own runs at every corner, ebufn_2 included, and they are written for the cells that are written. ``char_cell`` runs them as one more part of each cell (``char::power`` in ``tcl/char.tcl``, the deck lines in ``tcl/power.tcl``).

==============================  ===============================================================================
Liberty group                   measured as
==============================  ===============================================================================
``leakage_power`` with          VPWR current times VDD at an operating point of each input vector, all of a
``when``, and                   cell's vectors in one run (``build/runs/CORNER/CELL/leakage/``). A vector that
``cell_leakage_power``          leaves a three-state output floating is measured with the output held at 0 V and
                                at VDD by the deck's switched pull, and the mean of the two is written. The
                                cell's value is the mean over its vectors.
``internal_power`` under the    the energy drawn from VPWR over the table transient, less the leakage over the
output, one group per arc and   same window, less the charge that the load took from VPWR when the output rises,
state, ``rise_power`` and       all on the arc's axes. A state gets a ``when`` where its arc has several. An
``fall_power``                  output with a capacitance of its own counts that capacitance with the load.
``internal_power`` of an input  the same energy, less leakage, for an edge that leaves every output as it was,
pin, on slew                    at the kit's slews and lightest load, entry by entry the largest over the side
                                states that hold the outputs (``build/runs/CORNER/CELL/inputs/``). A pin that
                                every side state sensitises (inv_8 A, xnor2_1 A and B, buf_2 A, ebufn_2 TE_B)
                                has no such group, as in the kit.
==============================  ===============================================================================

A combinational arc's energy comes from the same transients that give its delays, so power adds no table run. Each table point also integrates the branch current of VPWR from the start of the deck to the end of its transient and takes the output's rise over that window. The transient ends once the output is within 5% of its rail, so the charge the load took is C_load VDD times that rise rather than C_load VDD^2, which it equals once the output has settled. A three-state arc is the exception. Its decks hold or pull the output with a source that the driver feeds, which would add 10 fJ to 0.24 pJ to an energy of a few fJ (``disable-energy-held`` in ``tests/power.test`` measures the difference). Each three-state arc therefore has one more run on its final grid (``build/runs/CORNER/CELL/energy/ARC/``), with only C_load on the output. An enable point holds the output at its starting rail by the pull, which opens 5 ps before the ramp starts while the driver is still off, and a disable point starts from the rail that the driver holds.

Energies are written in the kit's capacitance unit times its voltage unit squared (pJ), and leakage in its ``leakage_power_unit``. The templates are ``power_lut_template`` groups on the axes of the arc's delay template, and on the kit's slews for the input pins. The convergence test covers the energy of every combinational table at the four grid corners within 0.5% or 1 fJ. ``checks/power_kit.tcl`` gives the median error of our leakage and of our internal energy per arc class against the kit's tt tables as figures. The kit splits the load's C VDD^2 between its rise and fall tables, so only their sum is compared.

Other benches
-------------

================================  ==========================================================================
bench                             what it does
================================  ==========================================================================
``checks/mapping.tcl``            Yosys maps a design once (below), and OpenSTA reports the worst path of that
                                  netlist with each corner's library, whose worst true path the path bench
                                  then times
``checks/pending.tcl``            refuses a row of ``signoff/pending`` that would put an accuracy check on the
                                  list (below)
``checks/disable_kit.tcl``        the disable delays of the fresh corner against the kit's tables at the kit's
                                  grid points, in the columns of signoff's reference CSV, since signoff's
                                  reference leaves disable arcs out (the kit's disable transitions are zero
                                  and are not compared)
``scripts/histograms.py``         kit error histograms and medians of each arc class from signoff's
                                  ``models/reference.tt.csv`` and the disable rows, into
                                  ``build/checks/tt/histograms/``
================================  ==========================================================================

Sign-off
--------

``signoff/aged-sense.toml`` includes the locked ``signoff/aged-sense.limits.toml`` and names the aged corner (``unlike_kit`` gives the reason it is not compared with the kit), the cells, their netlists ``build/netlist/{corner}/{cell}.spice``, the kit's LEF, against which signoff compares every cell's area, and the planted faults. ``signoff/aged-sense-view.toml`` judges the view of section Three-state index. ``make test`` runs ``signoff run`` on both before the benches and the suite, and ``make signoff-1y`` runs both with ``-D stamp=1y``. ``signoff/aged-sense-all.toml`` lists every cell as ``make signoff-all`` writes it, the storage cells that ``flows/storage.tcl`` adds at ``tt`` included, since signoff judges every cell of a corner's library against its configuration's list, and ``make signoff-all`` runs it at both stamps. The planted faults run under ``aged-sense.toml`` alone.

==============================  ========================================  ==============================================
fault                           planted in                                caught by
==============================  ========================================  ==============================================
one pull-down length doubled    ``cells/sky130_fd_sc_hd__a21oi_1.spice``  ``make mirror`` (``define_cell -mirror``)
wrong sense on one xnor2 arc    sense labelling in ``tcl/switch.tcl``     signoff liberty, after ``flows/rewrite.tcl``
the stored value taken after    the form finder in ``tcl/storage.tcl``    signoff logic, after ``flows/rewrite.tcl``,
the other clock edge                                                      and ``kitdiff-files``
waveforms of the other edge     the writer, ``tcl/liberty.tcl``           ``make readback-sample``, after
                                                                          ``flows/sample.tcl``
``index_1`` and ``index_2``     the writer, ``tcl/liberty.tcl``           ``make readback-sample``, after
                                                                          ``flows/sample.tcl``
swapped in ``ecsm_waveform``
SP taken as the probability     ``tcl/stress.tcl``                        ``make stress-check`` (hand-calculated SP)
of high
SP_n taken as the probability   ``tcl/stress.tcl``                        ``make stress-check`` (hand-calculated PBTI
of low                                                                    shift)
the largest PMOS shift applied  ``tcl/stress.tcl``                        ``make vth``, after ``flows/aged.tcl netlists``
to every NMOS
the released index without      the writer, ``tcl/liberty.tcl``           ``make view-check``, after ``flows/write.tcl``
the pin's own capacitance
the largest PMOS shift applied  ``tcl/stress.tcl``                        ``make vth-twins``, after
to every twin NMOS                                                        ``flows/aged.tcl netlists 2 ihp-sg13g2``
                                                                          (aged-sense-sg13g2.toml)
==============================  ========================================  ==============================================

A fault's build never repeats the die-temperature loop. ``flows/aged.tcl netlists`` takes the temperature of every interval from the 10-year stress file of the build it copies and passes them to ``set_stress -temperatures``, since the temperatures are an input of the step that the fault touches and not what catches it.

``checks/mapping.tcl DESIGN CORNER ...`` maps a design once with ``abc -liberty`` on the first corner's library, passing ``-dont_use`` for every cell that some corner does not write whole, that is a cell missing from its library or one with an arc on its exclusion list. Every instance of the mapped netlist must be one of our usable cells. Before OpenSTA times the netlist at a corner, every instance must find every arc of its arc record in that corner's library, so a cell with a left-out arc fails the report instead of timing a shorter path. The worst true path is then timed at every corner as section Path bench describes, and a path that misses 10% at any corner fails the bench. ``make test`` maps ``tests/cases/mapping.v`` and ``tests/cases/compare_add.v`` (a 2-bit adder and compare) at ``tt`` and ``tt_bti_10y`` as gates before the suite, whose ``tests/mapping.test`` reads their reports, and ``make signoff-1y`` maps them again with the 1-year library as a third corner. With inv_1 beside inv_8, both designs map where either inverter is left out.

The pending list may not hold an accuracy check. ``checks/pending.tcl``, run by ``tests/pending.test``, refuses a row under signoff's own name whose check covers ``reference`` or ``arcs`` (``*`` included), but for a ``tool:`` row on a ``delay``, ``slew`` or ``energy`` item of a cell that the view configuration lists. It refuses every row on the view configuration but a ``tool:`` row that names one delay or slew item exactly, for a fault of signoff's own deck. It also refuses a ``miss:`` row that lists a case of the held-out, playback, path or mapping benches, of the one-stage cases or of their test files, and an ``unbuilt:checks:NAME`` row whose bench ``checks/NAME.tcl`` exists. A ``miss:heldout:`` or ``miss:playback:`` row passes only when an exclusion list of a corner it names leaves that arc out, and rows that leave a cell out (``.../present``) pass. The bare ``miss:*`` row names the category and covers no case, since the suite runner reads only rows ``miss:FILE.test:TEST``. A line that cannot be read as a key and a reason is refused too.

signoff also checks that the committed sample ``lib/aged_sense_tt_xnor2_1.lib`` equals the one that the flow writes (``[[rebuilt]]``). xnor2_1 has a ``when`` group for each state of its non-unate arcs, each with its own waveforms.

SG13G2 twins
------------

The twins are the cells of IHP's ``sg13g2_stdcell`` library with the function and drive of cells of our set: ``sg13g2_inv_1``, ``sg13g2_inv_8``, ``sg13g2_a21oi_1``, ``sg13g2_xnor2_1``, ``sg13g2_ebufn_2``, ``sg13g2_nand2_1``, ``sg13g2_nor2_1`` and ``sg13g2_buf_2``, and two twins of our own, ``sg13g2_mux2i_1`` and ``sg13g2_o211ai_4``, for the cells that the kit lacks. Each netlist under ``cells/`` is written by us from ``sg13_lv_nmos`` and ``sg13_lv_pmos`` instances with readable net names, one instance a kit instance with its ``ng`` fingers and without diffusion values, which the kit's models derive from ``ng``. ``define_cell -mirror`` compares W, L and ``ng`` of every merged device with the kit's netlist within 1%, past the kit's ``ad``, ``as``, ``pd`` and ``ps``.

The own twins are built from the kit's devices and derived from a kit cell by the rules of their kit table entry (``own``). ``sg13g2_mux2i_1`` is the inverting core of ``sg13g2_mux2_1``, its select inverter and the two stacks that drive its node ``net6``, which becomes Y, without the output inverter. ``sg13g2_o211ai_4`` is ``sg13g2_o21ai_1`` with every device at four fingers (``ng=4``, four times W, the same L) and C1 added at B1's sizes, in series with B1 on the output side of the pull-down and beside B1 in the pull-up. Its pull-down runs Y, C1, B1, then A1 beside A2 to VSS, and every multi-finger device has its drain on the output side, as the kit writes ``sg13g2_inv_8``. ``define_cell -mirror`` builds the record that each own twin must equal from its source cell in the kit netlist and compares it as for any twin, with the stack position of every device and, for a device of several fingers, the side its drain is on, since a C1 placed next to the A pair and drains on the rail side both keep every W, L and ``ng``. Their starting axes are the source cell's (the kit writes ``sg13g2_mux2_1``'s tables at X, which the pin map takes for Y), and ``sg13g2_o211ai_4`` takes the load axis and ``max_capacitance`` of ``sg13g2_inv_4``, to 1.2 pF, since ``sg13g2_o21ai_1``'s 0.3 pF would cover a quarter of its range. Their function and arcs are compared with those of the sky130 cell they twin (a ``twin:`` line in the kitdiff file), and their area is the LEF area of the source cell times one and four, an estimate that the library's header states and no check compares. signoff leaves them out of the kit median, and their ``[[cell]]`` entries name no LEF.

Everything that names a kit is one entry of the kit table in ``kit.tcl``:

======================  =============================================  =============================================
key                     sky130hd                                       ihp-sg13g2
======================  =============================================  =============================================
fresh corner            ``tt``                                         ``sg13g2_typ``
models                  section ``tt`` of the combined library, cut    section ``mos_tt`` of ``cornerMOSlv.lib``, whole,
                        to the devices used                            after ``pre_osdi`` of ``psp103.osdi`` and
                                                                       ``psp103_nqs.osdi``
supply and wells        VPWR, VGND, VPB, VNB                           VDD, VSS
device parameters       W and L in um                                  W and L in m, and ``ng``
Liberty                 ``sky130_fd_sc_hd__tt_025C_1v80.lib``          ``sg13g2_stdcell_typ_1p20V_25C.lib``
chain, receiver         ``chain.v``, nand2_1 A                         ``chain_sg13g2.v``, sg13g2_nand2_1 A
======================  =============================================  =============================================

``define_cell -kit KIT`` selects a kit and records it in the cell record, and every command that takes a corner selects the corner's kit and refuses a cell of another kit. A corner belongs to a kit by its name, the kit's fresh corner or one of its aged corners ``FRESH_bti_LABEL`` and ``FRESH_nbti_LABEL``, and every build file is keyed by corner, the stress files included (``build/stress/CORNER.tcl``), so the two kits share no path. A kit name outside the table, such as ``nokit``, is refused with the names the table holds. IHP's Liberty has no ``voltage_map`` and no ``pg_pin``, so the writer maps VDD to the operating voltage and VSS to 0 V and writes those two ``pg_pin`` groups. IHP writes a non-unate arc as one group without ``when`` beside a group of each sense with its ``when``, and the kit comparison counts such a group as ours where our groups of both senses stand (``arc states`` in the kitdiff file).

The kit's rise and fall tables of an arc may have different index points, and the arc's starting axes are their union. IHP indexes each edge of ``sg13g2_ebufn_2`` by 1 fF outside plus that edge's capacitance (4.4993 fF rising, 7.40361 fF falling), and each edge loses its own capacitance before the union (section Three-state index), which gives the same external points from 1 fF to 600 fF on both edges.

``flows/sg13g2.tcl`` runs the twins through every step at ``sg13g2_typ``, with the held-out, playback and one-stage benches before the final write, the library ``build/lib/sg13g2_typ/aged_sense_sg13g2_typ.lib`` and its view. ``signoff/aged-sense-sg13g2.toml`` includes the locked limits and names the kit's LEF on a ``[[cell]]`` entry of each twin, so signoff compares every area, and ``signoff/aged-sense-sg13g2-view.toml`` judges the view of ``sg13g2_ebufn_2``. ``tests/twins.test`` checks that each configuration's globs match only libraries of its own kit and corner.

A PSP transient costs more than a BSIM4 one, and all ten twins at 2 jobs would take CI past 50 minutes (Results, section Budget). CI therefore builds a fixed sample of what the chain and the mapped designs need, ``sg13g2_nand2_1``, ``sg13g2_nor2_1``, ``sg13g2_inv_1`` and ``sg13g2_buf_2`` (``flows/sg13g2.tcl JOBS sample``), since ABC maps with a NAND, an inverter and a buffer, and signs it off under ``signoff/aged-sense-sg13g2-sample.toml``, which holds that corner and those cells alone with the locked bounds. It cannot include the locked limits, which would bring the whole library of the corner. The sample held ``sg13g2_xnor2_1`` and ``sg13g2_ebufn_2`` too until the storage cells came, and those two, with the twins' view and ``tests/full/twins.test``, which reads it, moved to ``make signoff-all`` to make room for dfrtp_1 in CI, since sky130's ebufn_2 still carries the three-state index through CI. The chain of the sample is ``tests/cases/chain_sg13g2_sample.v``. The tests of the twins read the cells that the build holds, so in CI they judge the sample. ``make signoff-all`` builds every twin at every twin corner and signs off both kits at every corner, with the twins' whole chain, both mapped designs, the twins' sweep and ``tests/twins.test`` on every twin.

The twins age by the method of section Ageing. ``tclsh flows/aged.tcl STAMP JOBS ihp-sg13g2`` runs ``set_stress`` on the twins with NBTI and PBTI and the same assumed coefficients, input probabilities and timestamps as the sky130 set, and SP and SP_n come from the twins' own switch-level evaluation. The die of the loop is ``tests/cases/compare_add.v`` mapped with the fresh twin library, with the sky130 die's ambient, thermal resistance and toggle rates, all assumed and stated in each aged twin library's header. Its cells are scaled by 16000 instead of 50000, so that it draws about 1 W like the sky130 die: the energies are taken at each cell's middle index load, which IHP's grid puts about twenty times higher than sky130's, and at 50000 copies the twins' die drew 3.1 W and had no temperature below 150 C, which ended ``set_stress`` with the runaway error. The corners ``sg13g2_typ_bti_1y`` and ``sg13g2_typ_bti_10y`` go through every bench of the fresh twin corner, and ``checks/vth.tcl`` holds every twin device, NMOS and PMOS, to its own requested shift from the stress file within 1 mV or 2%, with the constant current of 100 nA times the twin's own W and L. The planted fault ``shift_on_nmos_twins`` gives every twin NMOS the largest PMOS shift and the twins' sweep (``make vth-twins``) catches it. ``signoff/aged-sense-sg13g2.toml`` judges an aged twin corner with ``unlike_kit`` beside the fresh one, the 10-year one by default and the 1-year one with ``-D stamp=1y``. Both run in ``make signoff-all`` only, since CI holds the fixed sample at the fresh corner. ``tclsh flows/twin_ageing.tcl`` compares the 10-year delay change of each twin table with that of its sky130 counterpart at the middle grid point.

Parts not built yet
-------------------

The constraint arcs, power, ageing and register benches of the storage cells, the slow and fast process corners with the aged slow corner, and the scenario study on the reference paper's circuits are not built yet, and neither are the planted faults of those parts. Each stands in ``signoff/pending`` under an ``unbuilt:`` row, beside the category rows, the listed miss and the ``tool:`` rows.

