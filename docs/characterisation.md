# Characterisation

The timing and power views of rowbase come from the project's own ngspice runs. `signoff extract` writes the netlist with parasitics of every cell (build/extracted/CELL.spice), char/char.tcl simulates it at each corner and writes the Liberty file, and char/verilog.tcl turns the typical Liberty into Verilog models. The sign-off's logic, liberty and arcs checks then simulate the same netlists again and compare.

    make char          # both Liberty files and the Verilog models
    make views         # copies them to lib/ and verilog/ for a commit

You can also run one corner, or some cells, on their own. A run of some cells writes build/char/CORNER/some_cells.lib and leaves the library's file alone. A run of the library takes its cells from RB_CELLS, which make sets to the drawn cells, because char/cells.tcl can know the function of a cell whose layout is not drawn yet.

| Setting | Default | Read by | Use |
| --- | --- | --- | --- |
| RB_CELLS | every cell of char/cells.tcl | char/char.tcl | cells of a library run |
| RB_BUILD | build | char/char.tcl, char/datasheet.tcl, char/grid_study.tcl | build folder that the scripts read and write under |

    RB_CELLS="rb_tap rb_fill_1 rb_tiehi rb_tielo rb_inv_1" tclsh char/char.tcl typ_1p20V_25C
    tclsh char/char.tcl typ_1p20V_25C rb_inv_1
    tclsh char/verilog.tcl build/lib/rowbase_typ_1p20V_25C.lib build/verilog

The environment setting RB_BUILD moves the build folder (default build). char/char.tcl then reads RB_BUILD/extracted and RB_BUILD/lef/rowbase.lef, and writes under RB_BUILD/char and RB_BUILD/lib. The unit tests use it to run in a scratch folder. The tests that read build files (through `built_file` in tests/built.tcl) read them from RB_BUILD when it is set, without judging their age, so you can run them on a build folder of stand-in netlists.

    RB_BUILD=/tmp/rb_build tclsh char/char.tcl typ_1p20V_25C rb_tap
    RB_BUILD=/tmp/rb_build tclsh tests/all.tcl -file gates.test

## Corners

| Corner | Models | VDD (V) | Temperature (C) | Liberty |
| --- | --- | --- | --- | --- |
| typ_1p20V_25C | mos_tt | 1.2 | 25 | build/lib/rowbase_typ_1p20V_25C.lib |
| slow_1p08V_125C | mos_ss | 1.08 | 125 | build/lib/rowbase_slow_1p08V_125C.lib |

The library is characterised for 1.08 to 1.2 V and 25 to 125 C, the range that these two corners span. Below 25 C it fails in ways that these views do not show. At 1.08 V and -40 C the cells are slower than the slow Liberty file gives, and a tie cell with a DC load can still be at the wrong logic level 20 ns after a fast power-up.

Each deck loads the kit's cornerMOSlv.lib section of its corner, and each run folder holds a copy of the kit's .spiceinit.

## What is measured

| Figure | Definition |
| --- | --- |
| Input edge | A straight ramp. The table's input slew is its 20% to 80% time, so the whole ramp lasts slew / 0.6. |
| Delay | Input at 50% of VDD to output at 50% of VDD. |
| Output slew | 20% to 80% of VDD. |
| Side states | Every state of the other inputs that lets the input switch the output is simulated. Each table entry is that of the slowest state, with its slew and energy. |
| Pin capacitance | Charge drawn from the input source over its edge, divided by VDD, for the rising and the falling edge, at an input slew of 0.0576 ns and a load of 1 fF. The largest value over the side states and over the input's arcs is written. An input that starts no arc is measured as Inputs without an arc says. |
| Leakage | VDD current times VDD in a DC run, for every input vector, each with its `when`. `cell_leakage_power` is their mean. |
| Internal energy | Energy from VDD over the output edge's window, less leakage over the window and, on a rising output, less the load's C VDD^2. |

Tap and filler cells have no devices to simulate. They appear in the Liberty with their area and supply pins only, marked `dont_use`. The tie cells have their constant function and their leakage, and no arcs. The decap is written as the kit writes sg13g2_decap_4, with its area, `cell_leakage_power` from one DC run, `dont_touch`, `dont_use`, `is_decap_cell` and its supply pins, and no other pin or leakage state.

The Liberty's `default_input_pin_cap` and `default_inout_pin_cap` are 0.002 pF, below the kit's 0.006 pF, and a comment beside each says so. No rowbase pin takes either default, because every input pin has its own measured capacitance and the library has no inout pins.

## Steps of a corner

`char::corner` calls these procedures for each cell in turn, and the pool (char/pool.tcl) runs the transients between the second and the third. tests/char.test calls the last two on made-up run results, without ngspice.

| Procedure | Step |
| --- | --- |
| `char::leakage` | Runs one DC deck over every input vector and returns the leakage of each `when`. |
| `char::arc_jobs` | Writes one transient deck, with two spares, for each arc, sensitising side state and grid point. |
| `char::worst_states` | Checks every run, then keeps the slowest side state at each point and the largest input capacitance over the side states. |
| `char::liberty_arcs` | Puts each arc's delay, slew and energy tables in Liberty order, with the side state of each entry for the datasheets, and keeps each input's largest capacitance over its arcs at the capacitance point. |

A failed run fails the cell, and the message gives the count of failed runs and the first failure.

tests/gates.test reads the Liberty of rb_nand2_1 and rb_aoi21_1 back. It checks each function, one negative unate arc from every input, every leakage `when`, and that each delay entry is the slowest of the side-state runs in build/char at that point, with that run's slew in the transition table. OpenSTA (in OpenROAD) must read both files without a warning.

## Table grid

The grid starts from the kit's 7 x 7 grid and adds points where the tables bend: a slew of 0.0576 ns and loads of 0.0056 and 0.0122 pF.

| Index | Points |
| --- | --- |
| input slew (ns) | 0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 |
| output load (pF) | 0.001, 0.0056, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 |

### Loads by drive

A stronger cell drives a larger load to the same output slew, so its load index is scaled by its drive D, which char/cells.tcl gives (`drive`, 1 where it is not given). A cell of drive 1 takes the loads above. A cell of drive D above 1 takes 1 fF and 5.6 fF, then D times each load from 5.6 fF on. `added_loads` then adds points beyond the last, each 5/3 of the one before, the ratio of the last two loads above. The index must reach the load at which the cell's output slew meets the largest input slew of the grid, 2.5074 ns, with the fewest added points. The slew is the slowest of the cell's transition tables in the row of 2.5074 ns input slew at slow_1p08V_125C. The 5.6 fF point is kept because the first interval of a drive-4 cell bends: without it, the grid study below gave 6.7% between 1 and 22.4 fF on sg13g2_inv_4's extracted netlist renamed to rb_inv_4, before the cell was drawn.

| Cell | Drive | Added points | Loads (pF) | Slowest slew at the last load and at the one before (ns) |
| --- | --- | --- | --- | --- |
| rb_inv_1, rb_nand2_1, rb_aoi21_1 | 1 | 0 | as above | at 0.3 pF: rb_inv_1 1.954, rb_nand2_1 2.718, rb_aoi21_1 3.772 |
| rb_buf_2 | 2 | 1 | 0.001, 0.0056, 0.0112, 0.0244, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6, 1.0 | 3.103 at 1.0 pF, 1.870 at 0.6 pF |
| rb_inv_4 | 4 | 1 | 0.001, 0.0056, 0.0224, 0.0488, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2, 2.0 | 3.102 at 2.0 pF, 1.952 at 1.2 pF |

The slews come from the built Liberty of `make char`. char/load_reach.tcl reads them, and tests/load_reach.test holds every logic cell to the rule. Each table's `max_capacitance` is its last load. The kit's sg13g2_buf_2 and sg13g2_inv_4 tables end at 0.6 and 1.2 pF, which is D times 0.3 pF, but at those loads rb_buf_2 and rb_inv_4 reach only 1.870 and 1.952 ns at the slow corner.

The last load is also each output's `max_capacitance`. At the typical corner the drive cells' slews stay below 2.5074 ns up to that load (rb_inv_4 gives 1.80 ns at 1.8 pF), so there the limit of `max_capacitance` binds first. A timer that runs only the typical corner then lets rb_inv_4 drive up to 2.0 pF, where sg13g2_inv_4 stops at 1.2 pF. Time the slow corner as well, where `max_transition` binds.

rb_inv_1 keeps the loads that it had before this rule, so that its tables do not change. Its slowest slew at 0.3 pF is 1.954 ns, short of 2.5074 ns, which it would reach at about 0.41 pF. The test expects exactly this miss, and signoff/pending lists it. A design that loads rb_inv_1 past 0.3 pF meets its `max_capacitance` before its `max_transition`, which is the safer side.

char/grid_study.tcl characterises one cell at both corners with the midpoint of every interval added to the grid. For each interval it gives the worst relative error of a straight-line interpolation between the grid points against the midpoint's own run. Errors under 2 ps are left out, because the sign-off's arcs check passes them. The report is written to RB_BUILD/grid_study/CELL.GRID.md (GRID is library or kit), and the runs go under RB_BUILD/grid_study/char.

    tclsh char/grid_study.tcl rb_inv_1        # the library's grid
    tclsh char/grid_study.tcl rb_inv_1 kit    # the kit's 7 x 7 grid

The table below gives the worst error of each rb_inv_1 table from these two commands, run on the same tree as this document. Each was pinned to three cores with `taskset -c 5,6,7` and timed with `/usr/bin/time`, while other work ran on the machine's other cores, and took 102 s on the library's grid and 66 s on the kit's.

| Corner | Table | Kit grid, between slews | Kit grid, between loads | Library grid, between slews | Library grid, between loads |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | delay rise | 7.7% | 12.5% | 1.8% | 3.5% |
| typ_1p20V_25C | delay fall | 7.4% | 12.0% | 1.7% | 3.0% |
| typ_1p20V_25C | slew rise | 4.2% | 10.4% | 1.4% | 2.6% |
| typ_1p20V_25C | slew fall | 5.8% | 10.3% | 1.6% | 2.5% |
| slow_1p08V_125C | delay rise | 5.4% | 12.8% | 1.8% | 3.4% |
| slow_1p08V_125C | delay fall | 5.5% | 12.1% | 1.7% | 3.1% |
| slow_1p08V_125C | slew rise | 1.5% | 10.4% | 1.5% | 2.7% |
| slow_1p08V_125C | slew fall | 1.8% | 10.3% | 1.8% | 2.6% |

On the kit's grid, the largest errors lie in the first interval of each index (slews of 0.0186 to 0.0966 ns, loads of 0.001 to 0.0234 pF), where the library adds its points. The slow corner's slews between slews are the exception: their errors there stay under 2 ps, and their worst lies in the last intervals.

For a cell of drive D, the study scales the kit's grid by D after the first point, which gives the loads of the kit's own drive-D tables (0.001, then 0.0936 to 1.2 pF for drive 4). The library's grid is the cell's own index of Loads by drive, with 5.6 fF and the added point. `tclsh char/grid_study.tcl rb_inv_4` and `tclsh char/grid_study.tcl rb_inv_4 kit`, run on the same tree as this document and pinned and timed the same way, took 244 s and 119 s and gave these worst errors:

| Corner | Table | Kit grid, between slews | Kit grid, between loads | Library grid, between slews | Library grid, between loads |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | delay rise | 1.7% | 16.2% | 1.8% | 3.2% |
| typ_1p20V_25C | delay fall | 1.7% | 15.7% | 1.7% | 2.7% |
| typ_1p20V_25C | slew rise | 4.6% | 13.6% | 1.4% | 2.2% |
| typ_1p20V_25C | slew fall | 6.2% | 13.5% | 1.6% | 2.1% |
| slow_1p08V_125C | delay rise | 7.7% | 16.7% | 1.8% | 3.1% |
| slow_1p08V_125C | delay fall | 7.2% | 15.9% | 1.7% | 2.8% |
| slow_1p08V_125C | slew rise | 1.5% | 13.7% | 1.5% | 2.4% |
| slow_1p08V_125C | slew fall | 1.8% | 13.7% | 1.8% | 2.3% |

On the library's grid, the worst interval of every rb_inv_4 table between loads is the one from 5.6 to 22.4 fF. The study is not part of `make test`, but its unit tests in tests/grid_study.test are.

## Inputs without an arc

An input that starts no arc, such as A of rb_antenna, gets its capacitance from a run of its own. The deck holds the input at 25 levels from 0 to VDD and runs AC at 1 MHz at each. The capacitance is summed over the swing by Simpson's rule and divided by VDD, and both edges get that figure, because a diode's charge does not depend on the direction of the edge. A transient is not used, because ngspice's transient of the kit's dantenna model crawls at femtosecond steps once the junction passes 3 n Vt in reverse, where the model's breakdown fit turns on about 35 pA. A ramp of rb_antenna's A ran for half an hour and gave 1.40 fF rising and 0.17 fF falling. The sum leaves out the step that the model's stored charge makes there.

The leakage of an antenna cell counts the power of its input sources as well as VDD's, because the diode leaks from A, and a state with every input low may draw nothing. The cell is written as the kit writes sg13g2_antennanp, with `dont_touch`, `dont_use` and no arc. The sign-off's arcs check does not simulate such a cell, so tests/antenna.test holds its Liberty to a window from the kit's diode cards: the junction capacitance at 0 V and at VDD, the charge that the model's reverse current stores, and A's extracted wiring.

| Corner | A of rb_antenna (fF) | Window from the diode cards (fF) | A of sg13g2_antennanp, the same method (fF) | sg13g2_antennanp in the kit's Liberty (fF) |
| --- | --- | --- | --- | --- |
| typ_1p20V_25C | 0.446 | 0.4246 to 0.4906 | 1.976 | 1.080 |
| slow_1p08V_125C | 0.624 | 0.5984 to 0.6801 | 2.247 | 1.119 |

The figures come from `make char`, `make datasheets` and `tclsh tests/all.tcl -file antenna.test`. At both corners the window's top is under twice its bottom, so a figure doubled or halved fails it. Note that the same method gives sg13g2_antennanp 1.976 fF at the typical corner, 83% above the 1.080 fF of the kit's own Liberty and 18% above the top of its `rise_capacitance_range`. The cause of that gap has not been found. The window comes from the same junction formulas, so it does not test the method against the kit's characterisation, and the datasheet's ratio of 0.23 is taken against the method's own kit figure. At 125 C the model's reverse current adds 0.19 fF of stored charge to the slow figure.

## Runs

Every transient runs in a folder of its own under build/char/CORNER/CELL, with one thread (OMP_NUM_THREADS=1). A pool runs as many at once as `nproc` gives, capped at 8. One transient makes both edges: the input rises, the output settles, the input falls and the output settles again. Each window lasts the ramp plus 1 ns plus 50 ns for each pF of load over the cell's drive, times 1.6 at the slow corner, rounded up to 10 ps.

The largest time step of a run is a thousandth of its window, up to 10 ps (`window_steps` and `max_step_ps` in char/char.tcl). It is 1.05 ps at rb_inv_4's lightest typical point and 10 ps for windows of 10 ns or more, so it grows with the ramp and the load, as the output edges do. ngspice keeps to the largest step through the edges: the run of rb_inv_4 at 0.0186 ns and 1 fF took 2,306 time points over 2.4 ns, where its 1.05 ps step gives 2,286. Both corners were run again with `max_step_ps` set to 1, which gives every run a 1 ps step. Against that run, every delay entry of the library's Liberty files lay within 0.62 ps (0.15%), every transition entry within 0.14 ps (0.6%, on an 8.3 ps slew), and every pin capacitance within 0.07%. In `make test`, tests/datasheet.test (`slew_converged_CORNER`) runs benches/inverter_delay.sp on rb_inv_4, whose edges are the library's fastest, at 0.0576 ns and 1 fF with a 0.25 ps step, and holds both transition entries of each Liberty file to the specification's 5% or 2 ps.

A run fails, and with it the cell and the whole corner, when ngspice stops with an error, when a measure does not resolve, when a figure is missing or is not a number, when the output is not within 1% of its rail at the end of a window, or when a slew or leakage is not above zero. No Liberty file is written then.

ngspice 45 sometimes stopped with "timestep too small" at the very end of a transient, after every measure, for end times in a narrow band. A run therefore ends on a `stop when time >` condition, and each job carries two spare decks that end 0.137 and 0.271 ns later. A spare is tried only after that error, and its run must pass in full.

### Run time

The grid has 8 input slews, 9 loads for a cell of drive 1 and 11 for rb_buf_2 and rb_inv_4, so each side state of an arc takes 72 or 88 transients. rb_inv_1, rb_buf_2 and rb_inv_4 have one side state, rb_nand2_1 two and rb_aoi21_1 five, which gives 72 + 88 + 88 + 144 + 360 = 752 transients a corner and 1,504 for both. `taskset -c 1-3 /usr/bin/time -v make char datasheets` on a built tree whose signoff/rowbase.toml and char/char.tcl had changed, which extracted every cell and ran both corners, the Verilog models and the datasheets again, took 8 min 5 s while other work ran on the machine's other cores. `tclsh char/char.tcl CORNER` with make's RB_CELLS, pinned to three cores (`taskset -c 1-3`) while other work ran, took 3 min 15 s at typ_1p20V_25C and 3 min 28 s at slow_1p08V_125C. The run at a fixed 1 ps step took 10 min 24 s and 16 min 32 s on four cores.

## Models

The Verilog model of each cell has the function of each output as an assign and a specify block with one path per arc. Its delays are the cell_rise and cell_fall entries at the middle of the typical tables (input slew 0.3294 ns, and a load of 0.039 pF times the cell's drive), so they lie inside the tables' range. Tap, filler and decap models have no ports. tests/gates.test simulates every input vector of the rb_nand2_1 and rb_aoi21_1 models in Icarus Verilog and compares the output with the function in char/cells.tcl.

## Delay cross-check

One delay of each multi-input gate is simulated again by a deck written apart from the characteriser, and tests/gates.test compares it with the typical Liberty entry at the same point. Each deck holds its point in a `.param` line, and the test looks the entry up there.

| Bench | Arc | Point | Side state |
| --- | --- | --- | --- |
| benches/nand2_delay.sp | B to Y, rising output | 2.5074 ns, 1 fF | A high |
| benches/aoi21_delay.sp | B to Y, rising output | 2.5074 ns, 64.8 fF | the slowest of the three copies (A1 and A2 at 00, 01 and 10) |

The bound is 1%. The bench and the characteriser's deck share the netlist, the models and the ramp. The bench runs at a fixed 10 ps step, where the characteriser's deck takes a thousandth of its window, 5.23 ps at the nand2's point and 8.42 ps at the aoi21's. On the built netlists, `tclsh tests/all.tcl -file gates.test -match *delay_bench* -verbose pe` gave 157.05 ps for the nand2 against 157.09 ps in the Liberty, and 1160.60 ps for the aoi21 in both. On the stand-in netlists that the test was first run on, before the two layouts existed (the kit's sg13g2_nand2_1 and sg13g2_a21oi_1 as `signoff extract` writes them, renamed, run by `RB_BUILD=DIR tclsh tests/all.tcl -file gates.test`), the entries of the other inputs, of the other edge and of the aoi21's fastest side state lay 9% to 40% from the checked entry, so a table taken from any of them fails. The test delay_entries_apart holds each of them more than twice the bound away on every run. The aoi21's other slow side state (A1 low, A2 high) lies 1.2% from the slowest in the run above (1147.23 ps), less than twice the bound, so the bench alone does not hold those two apart, and liberty_slowest_side_state in the same file does.

## Datasheets

`make datasheets` writes a datasheet for every cell beside its nearest kit cell (build/datasheets/cells/, copied to docs/cells/ by `make views`). char/datasheet.tcl characterises both cells on a two-point grid whose upper point is the comparison point (an input slew of 0.0966 ns and a load of 23.4 fF) and runs benches/tie_level.sp on the tie cells and benches/decap_dc.sp on the decaps. Its run folders are placed under build/datasheets. With RB_BUILD set, it reads the build folder that RB_BUILD names.

A cell of drive D above 1 gets a third load, D times 23.4 fF (46.8 fF for rb_buf_2 and 93.6 fF for rb_inv_4), which suits its drive better. That load lies on the cell's own load index and on the kit cell's (0.001 and 0.0936 to 1.2 pF for sg13g2_inv_4), and 23.4 fF lies on neither. tests/datasheet.test therefore compares these cells' delays and slews with the Liberty at the drive load, and the note of the kit's own delays is given there too.

The sign-off simulates the Liberty again but not the datasheets, so tests/datasheet.test compares each kind of figure, in both columns, with a second source:

| Figure | Second source |
| --- | --- |
| delay | the Liberty table at the same point, and benches/inverter_delay.sp (benches/buffer_delay.sp for rb_buf_2), at both loads of a drive cell |
| output slew | benches/inverter_delay.sp and benches/buffer_delay.sp, at both loads of a drive cell, and the Liberty table at a drive cell's drive load |
| input capacitance | benches/inverter_input_cap.sp, which charges the input with a constant 10 uA (2 uA for rb_buf_2, whose output switches a stage later), and a figure computed from the kit's PSP model card |
| leakage | benches/inverter_leakage.sp, an operating point in each input state |
| tie level and tie leakage | benches/tie_sweep.sp, a DC sweep of the load current read at 10 uA and at no load |
| kit delays in the note | the kit's Liberty as OpenROAD's timer looks it up (`report_dcalc`) |
| leakage of a gate with more than one input | benches/gate_leakage.sp, an operating point with one copy of the cell in each input vector |
| decap capacitance | benches/decap_ac.sp, the AC run of the decap checks below |
| decap leakage | benches/gate_leakage.sp with one copy of the decap |

These benches are written apart from the characteriser. They leave out the models and the instance lines, which the test puts in from each netlist's port order, and each bound is given in its test's description. rb_buf_2's rise and fall delays lie within 4% of each other at both loads, so the 5% bound of benches/buffer_delay.sp would not show a swap of its two delay rows. Its slews differ by more than the bound, and the inverter decks show a swapped delay in the other cells. tests/datasheet.test holds this miss as buffer_delay_edges_close.

The computed figure adds, for each device whose gate is on the input, the oxide capacitance over PSP's charge width and length, and on each side the overlap and outer fringe capacitance, to the extracted couplings of the input. A side or coupling on the output counts twice, and so does one on an inner node that a side input's conducting device joins to the output. The largest figure over the side states is taken, as the characteriser keeps the largest capacitance. The simulated figure lies below the computed figure, because the channel charge builds up only above threshold and the overlap regions partly deplete.

### Ratios above 1.00

Every datasheet figure whose ratio to the kit cell is printed above 1.00 gets a row under "Ratios above 1.00" that gives its causes. char/datasheet.tcl reads them from the two extracted netlists, and for a delay or slew from the slowest side states of the two benches. It lists only the differences that would make the figure larger, by over 1% and visible at the printed precision, and otherwise says that none was found. The input's place in its stack is listed whenever it differs.

| Figure | Differences looked for |
| --- | --- |
| delay, slew | slowest side state, devices in series from the output to the rail through the input's device, the input's place in that stack, its narrowest W/L, wiring capacitance and drain area on its inner nodes and on the output, coupling from the input to the output |
| input capacitance | gate area, wiring capacitance on the input, coupling to the output |
| leakage | total NMOS and PMOS width, device count, shortest channel |
| tie level | W/L of the output device, and whether its gate is held by a diode-connected device only |
| decap capacitance | gate area of the devices between the rails, wiring capacitance between VDD and VSS |
| decap capacitance per area | the share of the cell's area under gate oxide between the rails, wiring capacitance between VDD and VSS for each um2 |

char/spice_read.tcl reads the netlists. It takes only MOS devices, diodes, couplings and the resistors of at least 1e12 ohm from a net to ground, by which Magic holds a floating net. Any other line in the subcircuit, such as a wire resistor or a continued line, fails the datasheet. So does a subcircuit without its .ends or without a VDD or VSS port, a parameter that the reader does not know, and a multiplier (`m` or `ng`) other than 1, because the sizes are read without it.

## Decap

rb_decap_4 is a long-channel NMOS whose gate is on VDD beside a long-channel PMOS whose gate is on VSS, as in the kit's sg13g2_decap_4. benches/decap_dc.sp gives the figures of the spec rows decap_capacitance, decap_capacitance_kit_density and decap_leakage, which signoff runs with `vdd` at 1.2 V at both corners. You can run it with `signoff sim signoff/rowbase.toml decap_dc`.

The leakage (`leak_na`) is the supply current of an operating point at `vdd`. For the capacitance (`cap_ff`), the supply makes a triangle of 10 mV about `vdd`, rising over 20 ns and falling over 20 ns. The supply current is C dV/dt plus the leakage on the rising ramp and the leakage less C dV/dt on the falling one. Half the difference of the two mean currents, each read from 10% to 90% of its ramp, over the slope of 0.5 mV/ns therefore gives C without the leakage. A figure read from one ramp alone keeps the leakage in it. With tests/faults/decap_bench_one_ramp.patch applied, tests/decap.test gave 18.678 fF at the typical corner, 3.6% above the AC run.

tests/decap.test runs the bench on the extracted netlists of rb_decap_4 and sg13g2_decap_4 at both corners, with `vdd` at 1.2 V, and checks `cap_ff` against two other figures:

| Check | Second figure | Bound |
| --- | --- | --- |
| bench_against_hand | epsroxo eps0 / toxo, read from the kit's sg13g2_moslv_parm.lib with the corner's toxo factor from cornerMOSlv.lib, times the drawn W x L of each device, plus the extracted capacitance between the rails | 0.6 to 0.9 of it |
| bench_against_ac | benches/decap_ac.sp, the imaginary part of the supply current at 1 MHz over 2 pi f | 1% |

The bench lies below the oxide figure of bench_against_hand because PSP's charge length is about 0.09 um shorter than the drawn 1 um, and poly depletion and the inversion layer add capacitance in series with the oxide. Both bounds fail a figure that is doubled or halved, and the AC bound also fails a figure read from one ramp alone (tests/faults/decap_bench_one_ramp.patch).

The table below comes from `tclsh tests/all.tcl -file decap.test -verbose pe` on the built netlists, with `vdd` at 1.2 V at both corners. The spec rows of `signoff run` gave the same capacitance for rb_decap_4 (24.407 and 23.370 fF).

| Cell | Corner | cap_ff | AC run | Oxide figure | Bench over oxide figure | leak_na |
| --- | --- | --- | --- | --- | --- | --- |
| rb_decap_4 | typ_1p20V_25C | 24.407 fF | 24.407 fF | 33.168 fF | 0.736 | 0.522 nA |
| rb_decap_4 | slow_1p08V_125C | 23.370 fF | 23.370 fF | 31.930 fF | 0.732 | 0.257 nA |
| sg13g2_decap_4 | typ_1p20V_25C | 18.023 fF | 18.023 fF | 24.983 fF | 0.721 | 0.327 nA |
| sg13g2_decap_4 | slow_1p08V_125C | 17.287 fF | 17.287 fF | 24.060 fF | 0.718 | 0.161 nA |

The 0.6 to 0.9 window of bench_against_hand was set on sg13g2_decap_4's netlist, before rb_decap_4 was drawn. The drawn cell, with longer and wider devices, lies at 0.73 in it.

The decap's datasheet gives its capacitance, leakage and capacitance per um2 of cell beside sg13g2_decap_4, at the supply and temperature of each corner (1.08 V at slow_1p08V_125C). The fillers' datasheets give their size only.
