# Block

The block is a combinational comparator and parity circuit that Yosys maps onto rowbase cells and OpenROAD places and routes on rowbase rows, the way a shuttle user would build one. The same scripts build it on the kit's sg13g2_stdcell for comparison, and they take any combinational RTL of your own.

    make synth           # build/block/mapped.v, the RTL mapped onto rowbase
    make block           # build/block/final.gds, placed, routed and merged
    make block-timing    # worst input to output delay and leakage at both corners
    make block-sweep     # the flow at every utilisation target, a folder each
    make kit-block       # the same RTL on the kit's library, with its sweep and timing
    make readiness       # build/block/readiness.md

To build your own design, name its top module and its RTL files:

    make synth block RB_TOP=adder8 RB_RTL="tests/cases/adder8/full_adder.v tests/cases/adder8/adder8.v"

| Setting | Default | Use |
| --- | --- | --- |
| RB_TOP | rb_block | top module, which the RTL must hold |
| RB_RTL | block/rtl/comparator_parity.v | RTL files, read in order |
| RB_UTILISATION | 70 | target utilisation of both blocks in percent |
| BLOCK_DIR | build/block | folder of the rowbase netlist and block |
| KIT_BLOCK_DIR | build/kit_block | folder of the kit's netlist and block |

make exports RB_TOP and RB_RTL to every script. Each netlist folder holds a design.stamp with the top module, the file list and the checksum of each file, which make rewrites only when one of them changes. A netlist made from other sources is then older than its stamp and is mapped again, even when you go back to files older than the netlist. A flow.stamp in the same folder holds RB_UTILISATION, so a block routed at another target is routed again. Note that any make run, `make -q` included, rewrites the stamps with the settings that it is given. make cannot see a netlist that a hand run of block/synth.tcl writes into a block folder, which is newer than the stamp and is kept, so give such a run its own RB_MAPPED. Files that the RTL pulls in with `include` are not in the stamp either. The design must be combinational, because the library has no flip-flop yet.

## Platforms

Every script of the block reads the library from a platform file, block/platform/rowbase.tcl or block/platform/sg13g2.tcl, in the manner of OpenROAD-flow-scripts' platform folders. RB_PLATFORM names the platform (`rowbase` by default, or `sg13g2`) or gives the path of a platform file of your own. A platform file holds nothing but `set KEY VALUE` lines, which are run in a safe Tcl interpreter. `${PDK_ROOT}` and `${FLOW_HOME}` in a value are replaced by those settings, so the kit's views are read in place, and a relative path is taken from the project root. A path may hold spaces. PDK_ROOT must name the folder that holds ihp-sg13g2, and every script stops at once with "PDK_ROOT is not set to a folder that holds ihp-sg13g2" otherwise. FLOW_HOME is needed only by a script that reads a key naming the installed flow, so only the flow, the sweep and the timing script of the kit's block need it. A script stops before any work when the file lacks a key, sets a key that is not in the table below, or leaves a required key empty.

| Key | rowbase | sg13g2 | Use |
| --- | --- | --- | --- |
| tech_lef | the kit's sg13g2_tech.lef | the same | technology LEF |
| cell_lef | build/lef/rowbase.lef | the kit's sg13g2_stdcell.lef | cell views |
| libraries | build/lib/rowbase_CORNER.lib | the kit's sg13g2_stdcell_CORNER.lib | Liberty of each corner, as corner and file pairs. Synthesis maps onto typ_1p20V_25C |
| sat_models | build/verilog/*.v | the kit's typical Liberty | cell models of the SAT proof. Yosys reads a .lib with `read_liberty`, because it cannot read the kit's Verilog models |
| sim_models | build/verilog/*.v | the kit's sg13g2_stdcell.v and sg13g2_udp.v | cell models of the simulation |
| site | rb_site | CoreSite | row site |
| tracks | tech/tracks.tcl | the installed flow's make_tracks.tcl | routing track script |
| rail_width | 0.26 | 0.44 | width of the Metal1 rails in um, that of the cells' own rails |
| tap, tap_distance | rb_tap, 18 | none | tap and endcap cell and the `tapcell -distance` in um. Optional, because the kit's cells hold their own well ties |
| fillers | rb_fill_4 rb_fill_2 rb_fill_1 | sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1 | fillers, widest first |
| decap | rb_decap_4 | sg13g2_decap_4 | decap placed in every gap of eight sites or more |
| row_cells | all | the decap and the three fillers | cells that the block must hold; `all` means every cell of the cell LEF |
| tie_high, tie_low | rb_tiehi HI, rb_tielo LO | sg13g2_tiehi L_HI, sg13g2_tielo L_LO | tie cell and its output pin for each constant |
| spares | one of each logic cell with its tie cell | none | spare and tie cell pairs. Optional |
| antenna | rb_antenna | none | antenna cell on every block input. Optional |
| clock_buffers | rb_buf_2 | sg13g2_buf_1 to sg13g2_buf_16 | buffers for the clock tree of a registered block. The flow checks them against the cell LEF and uses none yet |
| dont_use | the tap, fillers, decaps, tie cells and antenna cell | the same kinds, and the installed flow's DONT_USE_CELLS | cells that synthesis must not map onto |

The kit platform's tie cells and the four cells of its don't-use list that are neither fill nor tie (sg13g2_lgcp_1, sg13g2_sighold, sg13g2_slgcp_1 and sg13g2_dfrbp_2) are those of the installed flow's platforms/ihp-sg13g2/config.mk. Its spares and antenna cell are left empty, so the kit block holds the mapped logic alone.

## Result files

Each step writes its figures to a result file in its output folder, one key and its value a line under a header that names the writer. The sweep and the timing script read these files and never the printed lines, and they stop on a missing file, a line that does not parse, a key given twice or a key that they need and the file lacks.

| File | Writer | Keys |
| --- | --- | --- |
| synth.results | block/synth.tcl | top, platform, platform_file, rtl, liberty, cells, area, and cell_TYPE with the count of each cell type |
| prove.results | block/prove.tcl | top, platform, rtl, netlist, sat (passed or failed), input_bits, vectors, stimulus (exhaustive or random), seed, mismatches, verdict (pass or fail) |
| flow.results | block/flow.tcl | status (routed or failed), reason of a failure, platform, platform_file, top, netlist, target, netlist_cells, spares, antenna_cells, cell_area, rows, sites, core_width, core_height, core_area, die_width, die_height, taps, utilisation, antenna_reach, tie_reach, strap_core_width, strap_sites, decaps, row_cells, missing_row_cells, missing_row_cell_names, unreachable_pins, violations, seconds |
| timing.results | block/timing.tcl | platform, top, instances, and for each corner CORNER_delay_ns, CORNER_from, CORNER_to, CORNER_leakage_nw and CORNER_logic_leakage_nw, with the corner name in lower case |

Lengths are in um, areas in um2 and utilisations in percent. synth.results is written only when the mapping succeeds. A flow that stops writes `status failed` with its reason and the figures that it had reached, so the sweep can say why a target failed.

## Mapping

The RTL is written in Verilog 2005 in block/rtl/comparator_parity.v, with the top module `rb_block`.

| Port | Direction | Width | Function |
| --- | --- | --- | --- |
| a | input | 8 | first operand |
| b | input | 8 | second operand |
| eq | output | 1 | a == b |
| gt | output | 1 | a > b, unsigned |
| lt | output | 1 | a < b, unsigned |
| parity_a | output | 1 | XOR of the bits of a |
| parity_b | output | 1 | XOR of the bits of b |

`make synth` runs `yosys -c block/synth.tcl`. The script reads each RTL file, synthesises the design with `synth -top RB_TOP -flatten` and maps it with `abc -liberty` onto the platform's typ_1p20V_25C Liberty, with the platform's don't-use cells passed as `-dont_use`. `hilomap` then gives every constant bit its own tie cell, the platform's tie_high or tie_low. Before any work the script stops unless RB_TOP is a module of the RTL and each tie cell is a cell of the Liberty with that output pin.

The script writes the netlist and reads it back into a fresh design. It stops with a non-zero exit when the netlist holds a cell without a Liberty function (a Yosys gate such as `$_AND_`, a cell of another library, a filler or an unknown cell), a second module, or a constant that no tie cell drives.

| Setting | Default | Use |
| --- | --- | --- |
| RB_PLATFORM | rowbase | platform |
| RB_TOP, RB_RTL | as make gives them | top module and RTL files |
| RB_MAPPED | build/block/mapped.v | netlist, with synth.results beside it |

| Cell | Count | Area (um2) |
| --- | --- | --- |
| rb_nand2_1 | 101 | 610.848 |
| rb_inv_1 | 24 | 108.864 |
| rb_aoi21_1 | 12 | 90.72 |
| Total | 137 | 810.432 |

The table comes from `make synth` (`stat -liberty`). ABC maps for area and uses neither rb_inv_4 nor rb_buf_2, so those cells come into the block only as spares. The mapping took 225 ms in the run of `taskset -c 2-5 make all build/kit_block/mapped.v` (build/block/synth.log).

ABC's Liberty reader asserts on a table whose index is longer than its template's, and the tables of rb_buf_2 and rb_inv_4 have 11 loads. The Liberty writer therefore gives each table size a template of its own (`delay_template_8x11`), which tests/load_reach.test checks.

### Proof

`tclsh block/prove.tcl` proves the mapped netlist equal to the RTL in two ways. First, Yosys reads the RTL and the netlist with the platform's sat_models, builds a miter and runs `sat -prove trigger 0`. The proof passes only on Yosys's SUCCESS line, and a failed proof names its counterexample.

Second, Icarus Verilog simulates the RTL and the netlist with the platform's sim_models, without specify delays, and compares every output. The script reads the top module's ports from the RTL with Yosys and writes a testbench for them. When the inputs have 16 bits or fewer in all, the bench applies every input vector in order. Wider inputs get 65,536 random vectors from seed 24, drawn in Tcl with a 64-bit linear congruential step, so the vectors do not depend on the simulator. The vectors are written to vectors.txt, which the bench reads with `$readmemb`. A simulation fails if it does not compile or run, or if it does not print each vector once, in order, with every port. A design with a register or an inout port, or without an input or an output, is refused with its reason, and so is a port named as a word that Icarus reads as a keyword even with `-g2005` (`logic`, for example), which you must rename. The script deletes its results before any check, so a run that stops leaves no verdict behind, and synthesis does the same with its netlist.

| Setting | Default | Use |
| --- | --- | --- |
| RB_PLATFORM | rowbase | platform, for its sat_models and sim_models |
| RB_TOP, RB_RTL | rb_block, block/rtl/comparator_parity.v | top module and RTL files |
| RB_MAPPED | build/block/mapped.v | netlist to prove |
| RB_PROVE_OUT | build/block/prove | scripts, logs, vectors.txt, the bench and prove.results |

In `make test`, tests/synth.test runs the proof on both built netlists, and tests/design.test on the adder of both libraries.

| Netlist | SAT proof | Simulation | Time in all |
| --- | --- | --- | --- |
| build/block/mapped.v, rowbase | passed, 74 ms | every one of 65,536 vectors, 0 mismatches, 3.5 s | 3.8 s |
| build/kit_block/mapped.v, sg13g2 | passed, 77 ms | every one of 65,536 vectors, 0 mismatches, 3.4 s | 3.6 s |

The table comes from `taskset -c 2,3 tclsh block/prove.tcl`, and from the same run with `RB_PLATFORM=sg13g2 RB_MAPPED=build/kit_block/mapped.v RB_PROVE_OUT=build/kit_block/prove`.

Note that the proof compares the netlist with the RTL, so a bug in the RTL itself is not caught by it.

## Place and route

`make block` places and routes the mapped netlist with block/flow.tcl in OpenROAD and then merges each cell's GDS into the routed layout with block/merge_gds.py. The flow adds the spare gates, their tie cells and the antenna cells that the platform names to the database, sizes the floorplan from the cell area, and writes final.odb, final.def, unreachable_pins.txt and flow.results. Before any work it stops unless the cell LEF holds every cell that the platform names, the tie cells' output pins among them. After linking it stops on a block port or a net named VDD or VSS, because `global_connect` would join it to the supply, so such a port must be renamed in the RTL. signoff's routed check runs the kit's DRC, with the latch-up rules, and LVS on build/block/final.gds against the database's netlist.

| Setting | Default | Use |
| --- | --- | --- |
| RB_PLATFORM | rowbase | platform |
| RB_TOP | rb_block | top module of the netlist |
| RB_NETLIST | build/block/mapped.v | netlist to place, which a kit run must name |
| RB_UTILISATION | 70 | target utilisation in percent, above 0 and at most 100 |
| RB_BLOCK_OUT | build/block | output folder |

### Floorplan

The core is sized from the area of every cell in the database (the logic, the spares and their ties, and the antenna cells) with the taps and endcaps, over the target utilisation. The flow first picks the row count whose core is nearest to square with the endcaps counted. On a platform with a tap it then places the taps with `tapcell` at the platform's distance (18 um on rowbase), using the tap as the endcap too, and widens the rows a site at a time until the counted taps fit. The core is made of whole rows and whole sites (3.15 um and 0.48 um on rowbase). It starts two rows above the die edge, which the track script expects, and ten sites in from the die's sides, which leaves room for the pins on Metal2 and Metal3. The utilisation counts every cell except fillers and decaps.

pdngen needs a core at least as wide as the first strap's offset, two straps and the spacing between them (half the pitch less the strap width, on the manufacturing grid): 9.60 + 2 x 1.00 + 9.08 = 20.68 um, or 44 sites. A smaller core is widened to that width and placed at the target's density, so its utilisation falls below the target. The flow prints a line and records the width and the sites added as strap_core_width and strap_sites. Neither library's comparator block is widened, and a block of a few gates keeps the row count of its unwidened core, so it comes out flat and sparse.

### Power grid

The Metal1 rails follow the rows at the platform's rail width, and Metal4 straps 1.00 um wide at a 20.16 um pitch, from 9.60 um, join them and carry the supply pins. Both libraries route under the same straps.

### Spares and antenna cells

On rowbase one spare of each logic cell (rb_inv_1, rb_inv_4, rb_buf_2, rb_nand2_1 and rb_aoi21_1) is added with its own tie cell, and that tie's output drives every input of the spare. rb_inv_4 and rb_nand2_1 have an rb_tiehi, and the other three an rb_tielo. Spare outputs are left open. The spares are fixed (FIRM) before global placement at places spread over the rows and along them, each at the free spot nearest its own. The tie cells are placed by global placement, which keeps them next to their spares.

Every block input gets an rb_antenna with its A on the input's net. Each is named after its port, with every character other than a letter or digit given as `_` and a number added where two ports would give one name (`a[0]` gives antenna_a_0 and `a_0` gives antenna_a_0_1). A netlist instance or net that has the name of a spare or of its tie stops the flow. After the pins are placed, each antenna cell is started at the core point nearest its pin, and a second, incremental global placement and the detailed placement keep it there.

### Decaps, fill and routing

The platform's decap is placed at the left end of every free gap of eight sites or more, in a step of its own, and `filler_placement` then fills the rest with the platform's fillers, widest first. The flow then counts the platform's row cells that the block holds no instance of. The router uses Metal1 to Metal5. The flow stops when `detailed_route` leaves a violation or when `design_is_routed` finds a net unrouted.

The flow writes the cell terminals on signal nets that the router's pin access could not reach to unreachable_pins.txt, one `instance/pin reason` a line under a comment header, and prints the count. A terminal without any access point (the error DRT-0073), or an instance whose access points combine into no pattern (the warning DRT-0087, then the error DRT-0085), stops `detailed_route` before any access point reaches the database. The flow therefore keeps the router's messages, lists the terminals that they name, and then stops. Note that the router names one instance for each group that it takes as alike (the same master and orientation on the same track offsets), so other instances may share a listed pin's fault. After a completed route the list holds every terminal without a preferred access point. A listed pin is a miss for the pending list.

tests/block_unreachable.test runs the flow on two cases that it adds to lef/rowbase.lef, an rb_inv_1 whose A lies under a Metal2 obstruction and an rb_nand2_1 whose A and B are cut to small squares 0.18 um apart, and reads each list.

### Results

These figures come from build/block/flow.results, written when `taskset -c 2-5 make all build/kit_block/mapped.v` ran the flow at the default target with every cell of the library built.

| Item | Value |
| --- | --- |
| rows, sites a row | 12, 86 |
| core | 41.28 x 37.80 um (1,560.38 um2) |
| die | 50.88 x 50.40 um |
| cell area without taps | 916.27 um2 |
| utilisation with 38 taps and endcaps | 69.8% |
| largest antenna cell to pin distance (Manhattan) | 11.60 um |
| largest spare to tie distance (Manhattan) | 4.35 um |
| unreachable pins | 0 |
| router violations | 0 |

| Cell | Count in build/block/final.def |
| --- | --- |
| rb_nand2_1 | 102 (101 mapped, 1 spare) |
| rb_inv_1 | 25 (24 mapped, 1 spare) |
| rb_aoi21_1 | 13 (12 mapped, 1 spare) |
| rb_inv_4, rb_buf_2 | 1 each (spares) |
| rb_tiehi, rb_tielo | 2, 3 (spare ties) |
| rb_antenna | 16 |
| rb_tap | 38 (24 endcaps, 14 taps) |
| rb_decap_4 | 12 |
| rb_fill_4, rb_fill_2, rb_fill_1 | 40, 32, 40 |
| total | 325 |

The flow itself took 3 s of wall time (`seconds` in flow.results).

### Utilisation sweep

`make block-sweep` runs the flow at 70% to 100% in steps of 5%, in build/block_sweep/util_NN, and prints a line for each target and the highest target below which every target routed with no violation. It reads each run's flow.results. A run counts as routed only when it exited 0 and its file says `status routed` with every figure of the line, and the names of the missing row cells must agree with their count. A file that says `status failed` with its reason is a failed target, as global placement's GPL-0301 at 100% is. A run is broken when its file is missing, does not parse, lacks a figure or says routed after a non-zero exit. The sweep then prints every target's line and exits non-zero naming the broken targets, and gives no highest target. The row cells are every cell of the cell LEF, and build/lef/rowbase.lef holds exactly the Makefile's CELLS.

| Setting | Default | Use |
| --- | --- | --- |
| RB_SWEEP_TARGETS | 70 75 80 85 90 95 100 | utilisation targets in percent |
| RB_SWEEP_OUT | build/block_sweep | folder of the runs, util_NN for each target |
| RB_SWEEP_JOBS | as many as `nproc` gives, four at most | runs at once, 1 to 4 |
| RB_PLATFORM, RB_TOP, RB_NETLIST | as for the flow | passed to every run |

`taskset -c 0-3 make block-sweep` gave these results in 10 s of wall time:

| Target | Result | Utilisation | Core (um) | Row cells missing |
| --- | --- | --- | --- | --- |
| 70% | routed, 0 violations | 69.8% | 41.28 x 37.80 | none |
| 75% | routed, 0 violations | 75.0% | 38.40 x 37.80 | none |
| 80% | routed, 0 violations | 79.8% | 38.88 x 34.65 | none |
| 85% | routed, 0 violations | 84.8% | 35.52 x 34.65 | none |
| 90% | routed, 0 violations | 89.6% | 33.60 x 34.65 | rb_decap_4 |
| 95% | routed, 0 violations | 95.0% | 34.56 x 31.50 | rb_decap_4, rb_fill_4 |
| 100% | global placement stops (GPL-0301, 102.9% with its pin density allowance) | | | |

The highest target that routes is 95%, but only the targets up to 85% give a block with every row cell. At 90% no gap is eight sites wide, so no rb_decap_4 is placed, and at 95% no rb_fill_4 either. signoff's routed check and the readiness report fail a block that lacks a row cell. An earlier run of `signoff run signoff/rowbase.toml --only routed -v` on the 95% block failed for that reason alone and passed its DRC and LVS items. Neither check was run on the blocks of this sweep. The default stays at 70%.

### Timing

`make block-timing` runs block/timing.tcl on the routed block of RB_BLOCK_OUT (default build/block). It reads final.odb and flow.results, stops with the flow's own reason when that file does not say `status routed`, and reads the Liberty of each corner of the platform that built the block. The inputs have a transition of 0.0966 ns and every output a load of 23.4 fF, the datasheets' comparison point. Parasitics are estimated from a fresh global route (`estimate_parasitics -global_routing`) with the kit's per-layer RC fit from libs.tech/librelane/config.tcl. The script stops when a cell that drives a net has no Liberty cell at a corner. It writes the worst path to each output to timing.txt and its figures to timing.results.

| Corner | Worst input to output delay | Path |
| --- | --- | --- |
| typ_1p20V_25C | 1.085 ns | b[7] to gt |
| slow_1p08V_125C | 1.705 ns | b[7] to gt |

The figures come from `taskset -c 0-3 make block-timing`. The antenna cells sit only on the input nets, which the ideal input transition drives, so their 0.45 fF (typical) does not change the delays.

### Against the kit's library

`make kit-block` builds the same block on sg13g2_stdcell with the sg13g2 platform, which reads the kit in place from PDK_ROOT and the installed flow. The mapping uses the kit's tie cells and keeps its fillers, decaps, tie and antenna cells and the installed flow's own don't-use cells out. The flow places and routes the netlist on the kit's CoreSite (3.78 um rows) with the installed flow's make_tracks.tcl and the same margins, straps, decap rule and routing layers as on rowbase, with no taps, spares or antenna cells, so the comparison is of the mapped logic. Its row cells are the kit's decap and three fillers. The target then runs the sweep from 60% to 100% in build/kit_block/util_NN and block/timing.tcl on the kit's block.

| Figure | rowbase | sg13g2_stdcell | Ratio |
| --- | --- | --- | --- |
| cells, cell area (um2) | 137, 810.43 (`make synth`) | 45, 484.41 (`make kit-block`) | 3.04, 1.67 |
| core area at 70% (um2) | 1,560.38 (`make block`) | 698.54 (`make kit-block`) | 2.23 |
| highest routed utilisation, core area there (um2) | 95%, 1,088.64 (`make block-sweep`) | 90%, 544.32 (`make kit-block`) | 2.00 |
| worst delay, typical and slow (ps) | 1,085 and 1,705 (`make block-timing`) | 1,145 and 1,810 (`make kit-block`) | 0.95 and 0.94 |
| leakage, typical (nW) | 16.53, 7.56 in the logic (`make block-timing`) | 7.81, 6.23 in the logic (`make kit-block`) | 2.12, 1.21 in the logic |

The kit figures come from `taskset -c 0-3 make kit-block`, and the rowbase ones from the runs above. In that run every kit target up to 75% holds the decap and all three fillers, the targets from 80% to 90% hold no sg13g2_decap_4, and 95% and 100% stop in global placement (GPL-0301). The core areas include neither block's die margins. The rowbase core also holds the spares, their ties, the antenna cells and the taps, which the kit's core does not. The leakage is the sum of cell_leakage_power over every instance of the routed block, decaps included, and block/timing.tcl also gives the sum over the logic alone.

rowbase gains in cell height and loses in the mapping. For the same mapping counts (101 NAND2, 24 inverters and 12 AOI21) the kit's cells have the same widths, so their area is 972.52 um2 and rowbase's 810.43 um2 is 83.3% of it, exactly the ratio of the row heights. The kit's library, however, gives ABC XOR2, XNOR2, NAND4 and AOI221 gates, so the kit's netlist needs 45 cells where rowbase's five logic cells need 137. The block therefore takes about twice the kit's core area on rowbase. The twelve rb_decap_4 account for 7.51 nW of rowbase's leakage (625.9 pW each). The delays are close because both critical paths run from a[7] or b[7] through the comparator to gt.

`taskset -c 0-3 make kit-block` took 64 s of wall time with the kit's netlist already mapped, and the sweep's nine runs took most of it.

## Your own design

tests/design.test takes an 8-bit adder with a carry input, written in two files (tests/cases/adder8), through synthesis, proof and the flow on both platforms with only the settings changed.

| Figure | rowbase | sg13g2_stdcell |
| --- | --- | --- |
| mapped cells, area | 103, 571.54 um2 | 40, 413.68 um2 |
| proof | SAT passed; 65,536 random vectors of 17 input bits (seed 24), 0 mismatches | the same |
| core at 70%, utilisation | 33.60 x 34.65 um, 69.4% | 26.40 x 22.68 um, 69.1% |
| taps and endcaps, spares, antenna cells | 28, 5, 17 | none |
| violations, unreachable pins, row cells missing | 0, 0, none | 0, 0, none |

The table comes from `taskset -c 0-3 tclsh tests/all.tcl -file design.test`. The same test holds make to the design stamp: another RB_RTL or RB_TOP, a file edited under its old time stamp, or a newer file maps the RTL again, and unchanged settings and files keep the netlist.

### Readiness

`make readiness` runs checks/readiness.tcl in OpenROAD on build/block/final.odb and build/block/final.gds and writes build/block/readiness.md. `make test` runs it too, and `make views` copies the report to docs/readiness.md. The script exits non-zero when a gated item fails or cannot be measured, and the Makefile then moves the report to build/block/readiness.failed.md so that the next run checks again.

| Setting | Default | Use |
| --- | --- | --- |
| RB_BLOCK_OUT | build/block | folder of the routed block, which holds final.odb, final.gds and unreachable_pins.txt and takes readiness.md |
| RB_CELLS | none, and make gives the Makefile's CELLS | library cells that the block must hold |

| Item | Gated | Source |
| --- | --- | --- |
| Inputs on a rail | yes | the database: an input pin on a POWER, GROUND or special net, on a signal net that no output pin or block input drives, or on no net fails |
| Tap interval | yes | checks/readiness_layout.py on the merged GDS, against 20 um (LU.a and LU.b, SG13G2 Layout Rules, section 7.2.2) |
| Cells | yes | a count of every cell in the Makefile's CELLS, where a missing one fails |
| Antenna | reported | `check_antennas` with the kit's tech LEF rules, held to its own counts and to `ant::check_net_violation` on each signal net |
| Density | reported | the kit's `run_drc.py --density_only` on the merged GDS, read from its report database, with every rule of the kit's density.drc run |
| Unreachable pins | reported | build/block/unreachable_pins.txt from the block flow |

A decap's gates sit on the rails inside the cell and are no input pins, so rb_decap_4 never trips the rail rule.

The tap interval is measured from contacted ties only. A tie is N+ Activ in NWell or P+ Activ in the substrate with a Cont under the Metal1 that carries its rail's label (VDD or VSS). The kit's LU.b takes uncontacted P+ diffusion as a tie, and signoff's routed check passes a block whose rb_tap has lost its substrate contacts, so you must not rely on either for this figure. Every other Activ counts as device diffusion, the antenna diodes included. The NWell and the substrate inside the core are split into merged strips, and each diffusion is measured to the nearest contacted tie of its own strip at its corners and on a 0.1 um grid over it.

The antenna report of `check_antennas` lists every gate pin of a violating net, clean ones too, so a pin counts as a violation only when one of its ratios is marked VIOLATED. The report has no count or closing line. The script therefore checks its blocks (net, pin, layer, each ratio with its required ratio, and the blank lines that close a layer and a pin), and holds the nets and pins that it read to the counts that `check_antennas` prints (ANT-0002 and ANT-0001). A report cut inside a block fails on its structure, and one cut between nets or pins fails on the counts. tests/fixtures/readiness_antenna holds a real report with three violating nets, made from a routed case in tests/cases/readiness_antenna.

The density rules are read from the kit's rule_decks/density.drc, those that it names in loops included, and the script fails unless the deck's log shows each of them running. The markers must name exactly the rules that run_drc.py gives as violated. Note that the local-window rules (AFil.g2, AFil.g3 and M1Fil.h to M5Fil.k) use 800 um windows. M1Fil.h (at least 25%) did not flag Metal1 at 20% in a 100 um square, and it did flag the same density in a 1,000 um square. The block is smaller than one window, so for these rules "Not flagged" means that they were not checked.

The routed block at the default 70% target passes with these figures (`taskset -c 0-3 make readiness`):

| Item | Result |
| --- | --- |
| Inputs on a rail | none of 286 input pins |
| Largest distance to a contacted tie | 9.05 um (NWell strip at 26.59 um) |
| Cells | every one of the 13 row cells |
| Antenna | no violating net |
| Density | 9 global rules flagged, for example Activ at 15.8% against at least 35% (AFil.g) and Metal1 at 15.5% against at least 35% (M1.j) |
| Unreachable pins | none |

The densities are low because the block has no fill, which the shuttle's own fill adds. They gate nothing here.

You can check the tap interval from the DEF by hand. The taps sit at 4.80, 22.08 or 22.56, 39.36 or 40.80 and 44.64 um along the rows, and each holds its ties 0.72 um from its left edge. The widest gap between tie centres in a strip is 18.24 um (23.28 to 41.52 um, in the substrate strip that the rows at 9.45 and 12.60 um share), which tests/block_taps.test also gives. A diffusion can therefore lie at most 9.12 um along the row from a tie centre, and the layout figure of 9.05 um, taken to the tie's edge, is consistent with it.
