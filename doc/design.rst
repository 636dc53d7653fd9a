Design
======

aged-sense turns a cell's transistor netlist into Liberty timing models. Five commands make up a flow, and each is a thin layer over one part of the ``aged_sense`` package in ``tcl/``. Every step writes its result under ``build/`` as a plain Tcl dict, so a later step can be rerun alone and a planted fault can be built without simulating again.

This release builds the fresh ``tt`` corner of ``sky130_fd_sc_hd__inv_8`` and ``sky130_fd_sc_hd__a21oi_1`` with NLDM tables. The parts that are not built yet are named at the end, with the rules they must follow.

Flow
----

============  ==================  ===========================================  =============================================
step          command             reads                                        writes
============  ==================  ===========================================  =============================================
1             ``define_cell``     ``cells/CELL.spice``, kit netlist            ``build/cells/CELL.tcl``, ``.mirror``,
                                                                               ``build/netlist/tt/CELL.spice``
2             ``discover_arcs``   cell record, kit tt Liberty                  ``build/arcs/CELL.tcl``, ``.kitdiff``
3             ``char_cell``       arcs, corner netlist, kit index points       ``build/meas/CORNER/CELL.tcl``,
                                                                               ``build/runs/CORNER/CELL/RUN/``
4             ``write_liberty``   measurements, kit header, kit LEF            ``build/lib/CORNER/aged_sense_CORNER.lib``
============  ==================  ===========================================  =============================================

``flows/fresh.tcl`` calls these for the cells in ``flows/cells.tcl``. ``set_stress``, the fifth command of the design, comes with the ageing part.

Package
-------

=================  =====================================================================
file               contents
=================  =====================================================================
``kit.tcl``        kit names and paths, readers for the kit netlist, Liberty and LEF
``netlist.tcl``    subcircuit reader and the mirror comparison
``switch.tcl``     channel-connected partition, switch-level evaluation, function, arcs
``deck.tcl``       simulator settings, template filling and the run pool
``measure.tcl``    ``.measure`` lines of each point and the reader of run logs
``char.tcl``       table runs, refinement probes, pin capacitance, convergence test
``table.tcl``      the one bilinear lookup
``liberty.tcl``    the writer
``commands.tcl``   the user commands
=================  =====================================================================

Cells and the mirror
--------------------

Each netlist in ``cells/`` is written by us from ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8_hvt`` instances with the kit's cell name and port order, readable internal nets and no parasitics. Sizes are in um, as the kit's models take them. ``inv_8`` has eight fingers on each side, like the kit's cell, so every device falls in the same model bin as the kit's.

``define_cell -mirror`` reads the kit netlist of the same cell and groups the devices of both by kind, gate signal and stack position. The gate signal is a port name, or the truth table of the internal net that drives the gate. The stack position is the number of devices between a device and its rail. Parallel devices (same kind, gate, channel nets and length) are merged by adding their widths. Every width and length must agree within 1%. A difference names our device, its value, the kit's device and its value, and the command fails after writing the report. A missing file, a missing subcircuit, an unknown device model and a garbled line each end with an error that names the file and line.

Switch-level analysis
---------------------

Devices that share a source or drain net other than a rail form a channel-connected component. Components are evaluated in the order of their gate dependencies, and a cell whose components form a loop is refused. For every input vector a net is 1 when conducting devices join it to VPWR, 0 when they join it to VGND, Z when neither does and X when both do. An X on a gate or an output stops the command with the vector named.

The output's truth table gives the Liberty ``function`` as a cover of prime implicants, with Z vectors as don't cares. An input is sensitised in a side state when toggling it changes the output. The arc is positive_unate when every sensitising state gives a rising output for a rising input, negative_unate when every one gives the opposite, and non_unate otherwise. The stimulus of each table is the sensitising vector and input edge, so the sense label is used only by the writer.

``discover_arcs`` compares the function by truth table and the arcs by related pin, timing type and sense with the kit's tt Liberty. Each line of ``build/arcs/CELL.kitdiff`` reads ``function PIN equal|unequal ...`` or ``arc both|ours|kit OUTPUT PIN TYPE SENSE``. The comparison never stops the flow. The test ``kitdiff-files`` fails on an unequal function or an ``arc kit`` line, a kit arc that we lack.

Runs
----

``decks/arc.sp`` and ``decks/pincap.sp`` are ngspice templates with ``@NAME@`` placeholders filled by ``string map``. The cell is instantiated once, every input is a ``PULSE`` source, and the load is one capacitor. Each point of a run changes the sources and the load with ``alter`` and runs one transient, so the models load once per run. One run holds every table of one cell, corner and pass. It lives in ``build/runs/CORNER/CELL/RUN/`` with its deck and log.

The runner keeps at most ``-jobs N`` ngspice processes going, each on one thread. A cell's characterisation is a coroutine that hands its runs to the pool and waits for them, so several cells given to one ``char_cell`` share the pool. A failed ``.measure`` voids the arc, and the error names the arc and the deck. No measurement file is then written for that cell.

Liberty
-------

``write_liberty`` copies the header attributes from the kit's tt Liberty (units, thresholds, ``slew_derate_from_library``, ``nom_*``, ``operating_conditions`` and the ``voltage_map`` of VPWR, VGND, VPB and VNB). Each cell has one ``lu_table_template`` with its final axes, its LEF area, the four ``pg_pin`` groups, and pins with direction, capacitance, related power and ground pins and function. A unate arc is one ``timing`` group with ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition``. Where it has several sensitising states, each entry holds the largest delay and the largest transition of its states. No table value comes from the kit, and the file says in its first lines that it was generated and from which runs.

Sign-off
--------

``signoff/aged-sense.toml`` includes the locked ``signoff/aged-sense.limits.toml`` and names the cells, their netlists ``build/netlist/{corner}/{cell}.spice`` and the planted faults. ``make test`` runs ``signoff run`` on it after the suite.

=============================  ================================================  ====================================
fault                          planted in                                        caught by
=============================  ================================================  ====================================
one pull-down length doubled   ``cells/sky130_fd_sc_hd__a21oi_1.spice``          ``make mirror`` (``define_cell -mirror``)
=============================  ================================================  ====================================

Parts not built yet
-------------------

Each part below keeps its row in ``signoff/pending`` until it lands.

* Non-unate arcs get one ``timing`` group per sensitising state with its ``when``. Three-state cells get ``three_state`` with enable and disable arcs. Every sensitisation is confirmed by one transient.
* ECSM crossing times are measured in the same transients and written as ``ecsm_waveform`` groups. After the library is written, the groups are read back from the file and compared again with the stored direct runs of the held-out points, so a swapped edge or swapped indices fail CI.
* A unate arc with several states keeps its merged NLDM group as the unconditional default, without waveforms, and gains one ``when`` group per state with that state's delay, transition and waveform. A waveform is never merged from several runs.
* The held-out bench holds the 20% to 80% time of each waveform to the same bound as its crossings. Playback holds the receiver's own delay, from its input's 50% crossing, to 5% or 2 ps, besides the delay from the driver's input.
* The threshold sweep of the ageing part compares the measured shift with hand-calculated values at two stress temperatures, and with an input probability of 0.1, not only with the value that the stress model asked for.
* The 1-year corner has its own signoff configuration and timed-path run in a separate make target, and its library is released only after its own SIGNOFF PASS.
