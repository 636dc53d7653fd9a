Method
======

This page says how each number in a library is measured. The figures it quotes come from the runs named beside them.

Netlists and models
-------------------

The decks simulate the corner netlists, in which parallel fingers are one instance with ``m=N``, and load the models from the include that ``define_cell`` cuts from the kit's section ``tt``. The SG13G2 decks load section ``mos_tt`` of IHP's ``cornerMOSlv.lib`` whole, after ``pre_osdi`` of ``psp103.osdi`` and ``psp103_nqs.osdi`` at the head of their control block, and a twin keeps each kit instance with its ``ng`` fingers, so nothing is merged there. Neither changes what is measured. ``tests/equivalence.test`` runs the o211ai_4 C1 tables of one side state and the ebufn_2 enable and disable tables over the kit's grid twice, once with the kit's fingers from ``cells/`` and the whole ``.lib`` section and once as the flow runs them, and every delay, transition and ECSM crossing must agree within the convergence bound of 0.2 ps or 0.5%. It does the same for every pin capacitance of both cells within 0.5%, and for the threshold shift of every finger at 10 years, which must equal that of its merged device within the sweep's bound of 1 mV or 2%.

Stimulus and thresholds
-----------------------

Every input is a straight ramp. Its 20% to 80% time is the index slew times ``slew_derate_from_library``, as Liberty defines the derate, so the full ramp lasts slew / 0.6 with the kit's thresholds and derate of 1.0. This is the kit's ``ramp`` driver waveform and the one that signoff uses. The ramp starts 10 ps into the transient, so the operating point is taken with the inputs at their starting rails. Inputs outside the arc sit at the rails of the side state.

Delay runs from the input's 50% crossing to the output's 50% crossing, and transition is the output's 20% to 80% time divided by ``slew_derate_from_library``. Both kits write a derate of 1.0. ``derate-written`` and ``derate-ramp`` in ``tests/char.test`` set it to 0.5: a measured 100 ps is then written as 200 ps, and a library slew of 200 ps gives a ramp of 100 ps / 0.6 between the rails. All thresholds and the supply come from the kit's tt Liberty header, not from the code. The load is one capacitor on the output. A transient stops once the input ramp has ended and the output is within 5% of its final rail, and at the latest 20 ns after the ramp ends. Both conditions are needed because at a slow ramp and a light load the output can settle before the input crosses its threshold. A measure that finds no crossing voids the arc. So does a transient that reaches its end time, because its output has not settled and its last crossings may not be the last. Each point prints the time its transient stopped, and the reader compares it with the end time. ``end-after-settling`` in ``tests/transient.test`` runs an a21oi_1 point at the fastest slew and the heaviest load, where the output settles well after the ramp, with its end time set 2 ps after and 2 ps before the moment the design's run settled. The first gives the same delay and the second is void.

Three-state arcs
----------------

An enable arc starts from rest, as both kits characterise it. The data input sits at its final value from the operating point, and the output is held at the opposite rail by a switch of 1 Ohm, which opens when the enable input crosses its threshold. The delay and transition are then measured as above.

The ebufn_2 output stage keeps a history. The node between the TE_B pull-up pair and the A drive pair is isolated while the driver is disabled, so it starts the enable edge at another voltage after A has switched shortly before, or after an operating point solved with Z floating. The history bench (``checks/history.tcl``) runs every enable grid point a second time with a lead-in: the data input ramps from its other value at the start of the transient, with the point's own ramp, and the enable ramp starts 2.5 ns after the data ramp ends, as in signoff's enable deck. The output is held as before. It reports the largest difference of delay and of slew from the table at each cell and corner, and the tables keep the rest state. ``history-second-simulation`` in ``tests/history.test`` runs one such point of each enable table again in a deck written by hand, with PWL sources, the kit's fingers and the whole model section, and the two agree within 2% or 1 ps.

A disable arc cannot be measured by a pull to the opposite rail, because the ebufn_2 pull-up is weak. The output is instead held at half the supply by an ideal source behind a 1 Ohm switch. The disable delay runs from the enable input's threshold crossing to the moment the current through that source falls to 20% of its value at the start of the ramp. That is the library's lower slew threshold, where the turn-off transition ends. The disable transition is the fall time of the same current between 80% and 20% of that value, the kit's slew thresholds, divided by ``slew_derate_from_library``, which is the time the driver takes to turn off. Both measure the driver, so they do not depend on the load. OpenSTA expects transition tables in every timing group, and gives Warning 1210 without them. At a slow ramp the current can fall to 20% before the input reaches its threshold, so the delay can be negative.

The 20% level is taken at its last crossing. A 10% level was used first. In the ebufn_2 1 to Z arc the current levels off close to 10% for about 8 ps once the enable ramp has ended, so the 10% time moved by about 4.6 ps between two slews 2 ps apart (about 33 ps, at the lightest load), and no table can follow such a step. A 50% level is continuous too, but it ends the 1 to Z delay far earlier than the kit does at slow ramps. The 20% level lies above the plateau and moves smoothly with the slew. ``disable-last-crossing`` in ``tests/threestate.test`` runs the disable measures on a made-up holding current that crosses its 20% level three times, and the delay ends at the last crossing (173.33 ps, where the first gives 87.06 ps and the 10% level 206.67 ps).

``disable-second-simulation`` in ``tests/threestate.test`` measures one disable delay and transition of each edge a second way, on the kit's fingers with the whole model section, as the voltage across a 10 Ohm resistor in series with the holding source, with the same 20% level. At 53 ps slew and the lightest load the 0 to Z and 1 to Z delays differ by 26 ps and their transitions by 18 ps, so a swapped edge or a factor of 2 fails (Results, section Three-state arcs, gives the run). The transient runs to 0.5 ns after the ramp ends. That window is bounded from below by the latest fall of the holding current after the ramp's end, which is largest at the fastest slew, where the ramp ends before the driver has turned off. A window that ends before the current has fallen to its last level leaves the measures unmeasured and voids the arc, and ``disable-window`` in ``tests/transient.test`` shows this 2 ps short of that moment on ebufn_2 at 10 ps slew, where a window 2 ps past it gives the delay. A longer window only costs transient time and moves no figure, so no test pins its upper end.

Sequential arcs
---------------

A point of a clock, clear or preset arc starts at the operating point of the first vector of its lead-in, where ngspice leaves the storage nets wherever it settles them. The lead-in's changes follow one step apart, each a ramp of the 10 ps lead slew, and the measured edge comes one step after the last change with the point's own ramp. A step is four lead ramps and no less than 0.5 ns, within which an output that drives no load settles after a clock edge. The lead-in ramps are fast whatever the point's slew, because the step bound of the measured edge holds over the whole transient, and a lead-in at a 1.5 ns ramp would last tens of ns at a step set by the flip-flop's fast output edge.

The load capacitor hangs on a 1 Ohm switch and is held at the stored value's rail through a second switch until it joins the output half a step before the edge. The lead-in's own output edges therefore settle without the load, and the measured edge starts from rest with it. The output at the edge must lie within 5% of the supply of the stored value, or the point is void with its lead-in named, before any other measure is read. ``lead-in-wrong-stored`` in ``tests/storage.test`` gives a dfxtp_1 point a lead-in that stores the other value at the same inputs.

Every measure of such a point starts at its edge. Delay, transition and ECSM crossings are read as for a combinational arc, and the energy integrates VPWR from the edge to the transient's end, with the output's rise taken from its value at the edge.

Time step
---------

The maximum step of a point is a fixed share of the smaller of its input ramp and the output transition of the next lighter load in the same slew row. For the lightest load of a row, which has no lighter neighbour, the output transition of the same load in the next faster row takes its place. Only the lightest load of the fastest row is bounded by its ramp alone. A disable arc has no output edge, so its transition, the 80% to 20% fall time of its holding current, stands in for the output transition. A 90% to 10% fall time stood in before the disable delay moved to the 20% level. It needed the transient to reach the 10% level as well, and it was dropped.

Within one run these transitions are carried from point to point by the deck's control block. A point whose neighbour was measured in an earlier pass, and a refinement probe, take the transition from the measured table.

The plan bounded the lightest load of every row by its ramp alone. At the slowest slew that step comes from a 2.5 ns ramp while the output switches in well under 100 ps, and the convergence test then needed a share of 0.0025. Bounding it by the faster row's transition lets a share eight times larger pass, which cut the cost of a transient by about the same factor.

The share and ``reltol`` are fixed by the convergence test. It runs every table of every cell along the first and last slew rows, once with the chosen values and once with both halved, and compares delay, transition and every ECSM crossing at the four corners of the kit's grid. Every move must stay below 0.2 ps or 0.5% of the value, whichever is larger. The tables give the worst move of each setting that was tried, from ``tclsh flows/convergence.tcl SHARE RELTOL JOBS``.

With the lightest load of each row bounded by its ramp, on inv_8 and a21oi_1 (the first two cells):

============  ========  =================  ========================
step share    reltol    worst move (ps)    share of its allowance
============  ========  =================  ========================
0.02          1e-3      4.758              20.70
0.01          1e-3      2.107              8.77
0.005         1e-3      0.699              2.87
0.005         1e-4      0.698              2.86
0.0025        1e-3      0.176              0.72
============  ========  =================  ========================

Every worst move of that table was the delay of a21oi_1 B1 falling in the side state A1=1, A2=0, at the slowest slew (1.5 ns) and the lightest load (0.5 fF). A tighter ``reltol`` does not help, as the two rows at a share of 0.005 show, so the step share is what matters.

With the bound of this release, on all six cells:

============  ========  =================  ========================  ==========================================================
step share    reltol    worst move (ps)    share of its allowance    where
============  ========  =================  ========================  ==========================================================
0.1           1e-3      2.488              4.64                      ebufn_2 disable, A=1, at 1.5 ns slew and 128 fF
0.05          1e-3      0.563              1.04                      ebufn_2 disable, A=1, at 1.5 ns slew and 128 fF
0.02          1e-3      0.182              0.33                      ebufn_2 disable, A=1, at 1.5 ns slew and 3.25 fF
============  ========  =================  ========================  ==========================================================

The disable arc is the hardest case, because its holding current falls during a slow ramp. These runs compared delay and transition only, before the ECSM crossings joined the test. The moves with the crossings are those of the CI run in Results, section Convergence.

We chose a step share of 0.02 with ``reltol`` 1e-3. The moves of the chosen values in CI are listed in Results, section Convergence. The reference run of the test takes half of each value. A smaller reference share would make the test stricter and no weaker, so nothing pins the factor of a half.

Grid and refinement
-------------------

Each arc starts from the kit's own index points of the cell, 7 slews from 0.01 ns to 1.5 ns and 7 loads up to the cell's ``max_capacitance``, and refines its own axes by the rule of Design, section Grid. The loads of a cell whose output carries a capacitance are the kit's points less the kit's capacitance of that pin for each edge, joined after the subtraction (Design, section Three-state index), which gives ebufn_2 the capacitors 0.4997 fF to 125.437 fF outside Z. The probes of a pass sit at the arithmetic midpoint of each interval along the first, middle and last line of the other axis. On the widest load interval of inv_8, from 290 fF to 1035 fF, the geometric midpoint sees about 0.9 of the peak error of a smooth table and a point one third of the way in, in log space, about 0.65, because STA interpolates linearly in the index.

A probe takes its step bound from the table like any lone point (section Time step). The judge of a grid stopped at a count probes every line of the other axis, which costs about 2 n^2 points a table on an n by n grid against 6 n for a pass, so it runs once and only for such arcs.

The plan probed only the slowest table of each output edge. In a run of ``make`` with that rule, the held-out bench left out arcs of four cells, because tables other than the slowest bend differently. The first release then probed every table but the disable ones, on shared axes of at most 10 points and with the aged corner on the fresh axes, and left out inv_8 at both corners and o211ai_4 C1 at 10 years.

ECSM crossings
--------------

Each table point records the times from the input's 50% crossing to the output's crossings of 10% to 90% of the swing in steps of 10%, counted from the starting rail. Each crossing is the last one of its level before the transient stops. At a 10 ps ramp into 0.5 fF, the xnor2_1 output with A high first rises past 10% through the coupling of the B gates, falls back and then switches. With the first crossing, the held-out bench found its 10% time 19.7 ps away from the table in the run named above.

Held-out points
---------------

The held-out points of a cell sit at one third, in log space, of the first, middle and last interval of each axis of the kit's grid, on the capacitors outside the pin for a three-state cell, and at the arithmetic centre of the same intervals in both axes at once, so each table has eighteen. They are fixed by the kit's grid and never used by refinement. The held-out run takes its step bounds from the measured tables like a probe. At each point the ECSM crossings, and the 20% to 80% time they imply, are interpolated bilinearly from the tables and compared with the run, within 5% or 2 ps, whichever is larger. A disable arc has no waveform, and its delay and transition are compared instead, since signoff does not simulate disable arcs.

Pin capacitance
---------------

The written capacitance is the capacitor into which a driver reaches the middle of the supply as soon as it does into the pin. A driver reaches the middle when it has delivered the charge that the load takes by then, so the capacitance is the charge that a ramped source puts on the pin from the start of the deck to the pin's own half-supply crossing, divided by half the supply. The charge over the whole swing would count the gate-to-drain charge that moves while the receiver itself switches, which for most pins happens on one side of the middle only, and a driver's delay sees little of it on the other edge. Results, section Pin capacitance, gives both values of every pin.

The ramp's slew lies halfway in log space between the middle and the largest slew of the kit's axis (0.4286 ns for sky130). A receiver that switches early moves more of its charge before the middle, so the value grows with the ramp, and a net's load decides most of its delay on slow nets, which this ramp favours. The output sits at the lightest load of the arcs' starting axes. The pin is measured rising and falling in every side state, and each edge takes the state with the largest value. The pin's ``capacitance`` is the larger of its rise and fall values. The charge over the whole swing of that state is stored beside it, since signoff's capacitance item and the gate-area test take that quantity. A three-state output is measured the same way from a source on the output, with no load capacitor, in the input states that leave it in high impedance (for ebufn_2, TE_B high).

``pincap-driver-match`` in ``tests/flow.test`` is the second simulation. An inv_1, its input ramped at 0.1 ns, drives 30 inv_1 each loaded by an inv_1, and again 30 times the written capacitance. The delays agree within 5% on both edges, and the falling value in place of the rising one misses by more than 10%.

Power
-----

Leakage is the current of VPWR times the supply at an operating point of each input vector, with every input held at its rail. The VPB well shares the VPWR rail in the decks, so its junction current is part of it. The operating points run at a gmin of 1e-15 S. At ngspice's default of 1e-12 S the conductance that ngspice puts across every junction carried more current than the devices (mux2i_1 with every input low after 10 years: 5.6 pA against 0.19 pA), and signoff's leakage item missed by a factor of 30 on that state. A vector that leaves a three-state output floating is measured twice, with the output held at 0 V and at VDD through the deck's pull switch, and the written value is the mean. A floating output settles at a level that no design holds (ebufn_2 with A low floats at 0.45 V).

The internal energy of a table point is E = -VDD Q - P_leak T - C_load VDD dV, in which Q is the integral of the VPWR branch current from the start of the deck to the end of the transient, T that window, P_leak the mean leakage of the vectors before and after the edge, and dV the output's rise over the window when the output rises (zero otherwise). The transient ends when the output is within 5% of its rail, so C_load VDD dV is the charge that the load took from VPWR in that window. Subtracting C_load VDD^2 there instead would take off 5% of the load's charge too much, about 0.17 pJ at inv_8's heaviest load. ``energy-hand`` in ``tests/power.test`` adds C_load VDD^2 to inv_8's rising energy at the fastest slew and heaviest load, where the internal part is small, and finds the hand value within 5%, and finds the falling energy within 5% of none, so a factor of 2 in the load term or a load term on the wrong edge fails. An output with a capacitance of its own (ebufn_2's Z) charges that capacitance from VPWR too, and OpenSTA's switching power counts it with the load, so its load term is (C_load + C_own) VDD dV, with C_own the written ``rise_capacitance``. ``ebufn-energy-hand`` runs ebufn_2's A to Z point with a rising output at the fastest slew and lightest load again, works out that term by hand and finds the written ``rise_power`` within 1 fJ, where the own term is about 10 fJ, so a term counted twice or not at all fails. ``leakage-readback`` reads inv_8's leakage with A high back from the written library with its ``when`` and compares it with the off-currents of the eight PMOS fingers in the threshold sweep's deck, where a swapped state (A low) is 42% lower.

An input pin's energy is taken the same way with no load term, for an edge in a side state that leaves every output as it was, over the ramp and 0.5 ns after it. Three-state arcs have runs of their own (Design, section Power). The step of those runs is the share of the smaller of the ramp and the arc's transition at the point, as a probe takes it.

Die-temperature loop
--------------------

The loop's temperatures are 16 points evenly spaced from Ta to 150 C. The static power at each is the sum over the population of count times each vector's probability times that vector's leakage, a floating output counted half at each rail. An input's energy per toggle is the mean of its two edges, over the side states weighted by their probabilities. In a state that the input sensitises it is the arc's internal energy at the kit's middle slew and middle load, plus C VDD^2 of that load when the output rises (an enable arc included, a disable arc not), with the output's own written capacitance added to C where it has one. In a state that holds the outputs it is the input pin's energy at the middle slew, and zero for a pin without one. The dynamic power is the sum over the population of count times each input's toggle rate times that energy.

The root is bisected to 1e-4 K inside the first interval where Ta + P Rthermal - T falls to zero or below, and Ta itself is the root when Rthermal P(Ta) is zero. The confirming run takes the root and the temperatures 0.5 K below and above it, and its root must lie within 0.01 K of the first.

In the default flow each interval costs two short ngspice runs of about 0.3 s, so the 400 intervals of one ``set_stress`` take about 4 minutes on one core. The loop runs once for each of ``flows/aged.tcl 10y`` and ``1y``. The ``netlists`` build of a planted fault takes the temperature of every interval from the copied build's 10-year stress file with ``set_stress -temperatures`` and runs no loop.

Ageing
------

The default prefactor of ``flows/aged.tcl`` is chosen so that a PMOS with SP 0.5, stressed at 125 C for 10 years, shifts by 50 mV with n = 0.2 and Ea = 0.1 eV. With k = 8.617333262e-5 eV/K that is A_ref = 0.05 / (0.5^0.2 (315576000 s)^0.2 exp(-Ea/k (1/398.15 K - 1/298.15 K))) at T_ref = 25 C, which is 4.313e-4 V s^-0.2. A year is 31557600 s. The 1-year stamp is the interval whose timestamp lies nearest one year, interval 126 of 400, at 0.998 years.

The default PBTI prefactor is chosen the same way, so that an NMOS with SP_n 0.5 shifts by 20 mV after 10 years at 125 C with m = 0.2 and Ea_n = 0.1 eV, which gives A_n,ref = 0.0001725 V s^-0.2 at the same T_ref.

The aged corners are characterised at the kit's tt operating conditions (1.8 V, 25 C). Only the thresholds differ, through the gate sources. The sweep bounds of ``checks/vth.tcl`` are the design's, and an independent check of the method shifts the same devices a second way: ``alter-second-simulation`` in ``tests/vth.test`` runs a21oi_1 A1 with a rising and with a falling output on the fresh netlist, with the ``delvto`` of each PMOS lowered by its shift and that of each NMOS raised by its own, and compares each delay with the aged table.

Kit comparison
--------------

Functions and three-state conditions are compared by truth table with the kit's tt Liberty, and arcs by related pin, timing type and sense. signoff's reference check takes the median error of our delay and transition tables against the kit's and bounds it at 25% for plain netlists.
