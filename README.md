# aged-sense

aged-sense characterises standard cells from their transistor netlists and writes Liberty libraries whose every table comes from its own ngspice runs. It is a Tcl package for tclsh. This release characterises the fresh `tt` corner of ten sky130 cells (`inv_8`, `a21oi_1`, `mux2i_1`, `xnor2_1`, `ebufn_2`, `o211ai_4`, `nand2_1`, `nor2_1`, `buf_2` and `inv_1` of `sky130_fd_sc_hd`) with NLDM delay and transition tables, ECSM voltage waveforms, leakage per input vector and internal energy per arc and input pin, including non-unate arcs with `when` conditions and three-state enable and disable arcs. It also characterises three storage cells at `tt`, the flip-flops `dfrtp_1` and `dfxtp_1` and the latch `dlxtp_1`, whose `ff` or `latch` form the switch-level analysis finds with charge on isolated nets, with their clock to output, clear and transparent arcs measured after a lead-in through their own inputs and their arc energies. Their constraint arcs, leakage, input-pin energies and aged corners are not built yet. It also writes libraries aged by NBTI on the PMOS and PBTI on the NMOS devices after 1 and 10 years, from assumed stress inputs (the kit has no ageing data), with the stress temperature of every interval set by the die-temperature loop of an assumed die. Each arc refines its own axes until interpolation holds or a count is reached, and its final grid is judged cell by cell. A held-out bench checks every table at eighteen points between its grid points, and both leave out what misses. A playback bench drives a receiver with the ECSM waveforms of every written cell and compares it with the driver's transistors. A path bench times a chain of every written cell kind in OpenSTA from the written libraries and in ngspice from the transistors, and the mapping bench times the worst true path of each mapped design the same way. Before the final write, each cell is timed alone at its lightest index load, and nets with several receivers or a bus of disabled ebufn_2 are timed the same way, and a cell that misses 10% there is left out. The bus leaves ebufn_2 out of the sky130 libraries, since a disabled driver's pin capacitance depends on its data input; its tables stay in the view. A pin's capacitance is the charge it takes by its half-supply crossing, which is what a driver's delay sees. A three-state output's tables are indexed by the total net capacitance, the capacitor outside the pin plus that edge's written pin capacitance, as OpenSTA looks them up and both kits write them, and a view of those cells indexed by the outside capacitor is signed off beside each library. It characterises SG13G2 twins of all ten combinational cells at the kit's typical corner `sg13g2_typ`, 1.2 V and 25 C, and aged after 1 and 10 years, through the same steps and benches: eight twins of cells of IHP's `sg13g2_stdcell` (`inv_1`, `inv_8`, `a21oi_1`, `xnor2_1`, `ebufn_2`, `nand2_1`, `nor2_1` and `buf_2`), and `sg13g2_mux2i_1` and `sg13g2_o211ai_4`, our own twins from the kit's devices, since the kit lacks those cells. The flows print one line per finished ngspice run and end each corner with its ngspice and wall time.

## Commands

| command | what it does |
| --- | --- |
| `make` | runs `flows/fresh.tcl` and `flows/aged.tcl`, and writes the libraries `build/lib/CORNER/aged_sense_CORNER.lib` of the corners `tt`, `tt_bti_1y` and `tt_bti_10y` |
| `make test` | builds the `tt` and `tt_bti_10y` libraries and their views, runs `signoff run` on `signoff/aged-sense.toml` and on the view's `signoff/aged-sense-view.toml`, the path bench (`checks/paths.tcl`) and the mapping bench on both test designs (`checks/mapping.tcl`), then builds the fixed sample of the SG13G2 twins and runs the same on it under `signoff/aged-sense-sg13g2-sample.toml`, and last the tcltest suite (`tests/all.tcl`), and fails when any of them fails |
| `make signoff-1y` | signs off the 1-year library and its view, the library being released only after its own SIGNOFF PASS, times the chain at all three corners, and maps both test designs with the fresh, 10-year and 1-year libraries |
| `make signoff-all` | does what `make signoff-1y` does, adds `dfxtp_1` and `dlxtp_1` to the `tt` library (`flows/storage.tcl`) and signs off every sky130 cell under `signoff/aged-sense-all.toml` at both stamps, builds every SG13G2 twin at `sg13g2_typ`, `sg13g2_typ_bti_10y` and `sg13g2_typ_bti_1y`, signs them off under `signoff/aged-sense-sg13g2.toml` and its view at both stamps, holds the two 1-year view points that signoff's enable deck misses to our own runs (`checks/point.tcl`), times the twins' chain and both mapped designs at the three corners, sweeps both aged twin corners, runs `tests/twins.test` on every twin with `tests/full/twins.test` on the three-state twin and its view, and ends with `make history` |
| `tclsh flows/storage.tcl ?JOBS?` | characterises `dfxtp_1` and `dlxtp_1` at `tt`, runs the held-out, playback and one-stage benches and the nets of every cell of the corner again and writes `build/lib/tt/aged_sense_tt.lib` with all thirteen cells |
| `make twins` | writes `build/lib/sg13g2_typ/aged_sense_sg13g2_typ.lib` of every twin (`flows/sg13g2.tcl`) |
| `make twins-sample` | writes the same library of CI's fixed sample of the twins |
| `make twins-aged` | writes the twins' libraries at `sg13g2_typ_bti_10y` and `sg13g2_typ_bti_1y` (`flows/aged.tcl STAMP JOBS ihp-sg13g2`) |
| `make vth-twins` | sweeps every device of the twins' 10-year netlists against its fresh twin |
| `make history` | runs every enable grid point of `ebufn_2` and `sg13g2_ebufn_2` at all six corners again, after the data input switched while the driver was off, and prints the largest differences of delay and slew from the tables (`checks/history.tcl`) |
| `tclsh flows/twin_ageing.tcl` | prints the 10-year delay change of each twin table beside its sky130 counterpart |
| `make paths` | times the chain at `tt` and `tt_bti_10y` |
| `make mapping` | maps both test designs once and times their worst true paths at `tt` and `tt_bti_10y` |
| `make thermal` | runs the die-temperature loop of the 10-year corner at 45 C and 85 C ambient and plots the die temperature and power against time (`build/thermal/loop.png`) |
| `make study` | characterises the cells at 10 years with NBTI alone under `build/study` and compares the delay change with that of both shifts (`flows/study.tcl`) |
| `make mirror` | compares every cell netlist with the kit's, as the planted length fault needs |
| `make readback` | compares the written ECSM waveforms of the `tt` library with the held-out runs |
| `make readback-sample` | does the same on the one-cell sample that the flow writes, as the planted writer faults need |
| `make view-check` | compares the `tt` library with its view (`checks/view.tcl`), as the planted index fault needs |
| `make sample` | writes the committed one-cell sample `lib/aged_sense_tt_xnor2_1.lib` |
| `make vth` | sweeps every device of the 10-year netlists against its fresh twin |
| `make stress-check` | runs the hand calculations of the stress model (`tests/stress.test`) |
| `tclsh flows/report.tcl CORNER` | prints each arc's final axes, its cell judge and its worst held-out shares |
| `tclsh flows/budget.tcl CORNER` | prints the runs, transients and ngspice time of each cell, and the flow's wall time |
| `tclsh checks/history.tcl CORNER ?JOBS?` | runs the history bench at one corner and writes `build/checks/CORNER/history.tcl` |
| `tclsh checks/point.tcl CORNER CELL PIN OUTPUT WHEN EDGE TYPE SLEW LOAD` | runs `arc.sp` at one point of a table and holds the table to it under the held-out bounds |
| `tclsh checks/power_kit.tcl` | prints the median error of the fresh leakage and of the internal energy per arc class against the kit's tables |

`JOBS=N` sets how many ngspice runs go at once (default 2). `.ci/run` installs what the project uses, calls `make test` with an empty HOME and `JOBS` set to the number of cores, and prints `signoff/pending`.

## Tools the project needs

| tool | used for |
| --- | --- |
| tclsh 8.6 with tcltest | the package, the flows and the suite |
| ngspice 45 | every simulation |
| netgen | the mirror of a storage cell against the kit's netlist |
| the sky130A and ihp-sg13g2 kits under `$PDK_ROOT` | device models (IHP's compiled PSP models too), the kit netlists that our cells mirror, the typical Liberty header, index points and reference tables, the LEF areas |
| `signoff` | the sign-off of the written libraries, with OpenSTA and Yosys behind it |
| OpenSTA (`sta`) and Yosys | the project's own reading, mapping and timing checks |
| Python 3.11 with numpy and matplotlib | the kit error histograms only |

`signoff run signoff/aged-sense.toml` is the project's sign-off, and `signoff run signoff/aged-sense-view.toml` judges the three-state cells at the index signoff simulates. Its last line gives the verdict, and only SIGNOFF PASS is signed off. Anything not yet met is listed in `signoff/pending`, which CI prints. This release ends SIGNOFF OPEN on parts that are not built yet and on `tool:` rows, each of which says what signoff does wrong for the item and what stands in. CI characterises every cell that holds no state at `tt` and `tt_bti_10y`, and `dfrtp_1` at `tt`, under `signoff/aged-sense.toml`, and `make signoff-all` every cell under `signoff/aged-sense-all.toml`.

## Use from tclsh

```tcl
lappend auto_path tcl
package require aged_sense
define_cell sky130_fd_sc_hd__a21oi_1 -netlist cells/sky130_fd_sc_hd__a21oi_1.spice -mirror
discover_arcs sky130_fd_sc_hd__a21oi_1
char_cell sky130_fd_sc_hd__a21oi_1 -corner tt -jobs 2
source checks/heldout.tcl
aged_sense::heldout::run sky130_fd_sc_hd__a21oi_1 tt 2
write_liberty -corner tt -out build/lib/tt/aged_sense_tt.lib
```

The held-out bench writes the exclusion list that `write_liberty` needs.

| command | reads | writes |
| --- | --- | --- |
| `define_cell NAME -netlist FILE ?-mirror? ?-kit KIT?` | the cell subcircuit of the kit `KIT` (`sky130hd`, the default, or `ihp-sg13g2`), the kit's model library, and with `-mirror` the kit netlist of the same cell, through netgen for a cell that holds state | `build/cells/NAME.tcl`, `build/cells/NAME.mirror` and for a cell that holds state netgen's files under `build/cells/NAME.lvs/`, `build/netlist/FRESH/NAME.spice` of the kit's fresh corner with parallel fingers merged, and for sky130 `build/models/tt.spice` with the device models of the defined cells |
| `discover_arcs NAMES ?-jobs N?` | cell records, the kit's tt Liberty | `build/arcs/NAME.tcl`, `build/arcs/NAME.kitdiff`, a confirmation run under `build/runs/tt/NAME/confirm/` |
| `set_stress NAMES -prefactor A_REF ?-pbti {A_N_REF M EA_N}? ?-ambient TA -rthermal RTH -population {CELL COUNT ...} -toggles {PIN RATE ...}? ?-temperatures {T1 ... TN}? ?options?` | cell records, assumed stress inputs, and with `-ambient` the fresh measurements of the population | `build/stress/CORNER.tcl` and `build/netlist/CORNER/NAME.spice`, with CORNER `tt_bti_LABEL` under `-pbti` and `tt_nbti_LABEL` without (the kit's fresh corner in place of `tt`) |
| `char_cell NAMES -corner CORNER ?-jobs N?` | arcs, the corner's netlist, the kit's index points (an aged corner: the fresh axes) | `build/meas/CORNER/NAME.tcl` with the tables, energies and leakage, run folders under `build/runs/CORNER/NAME/` |
| `write_liberty -corner CORNER -out FILE ?-cells NAMES? ?-view?` | measurements, the exclusion list of the held-out bench, the kit header and LEF | the library, or with `-view` the view of its three-state cells at the outside capacitor, without power groups |

`discover_arcs` and `char_cell` take several cells at once so that their runs share the pool. Each pass of `char_cell` runs one ngspice process per arc, and per table of an arc of a storage cell. The documents Design, Method, Results and Design review in `doc/` give the design, the measurement method, the measured figures and the review findings with the tests that cover them.
