# rowbase

rowbase is a standard-cell library for IHP SG13G2 on a 7.5-track row of 3.15 um, against the 3.78 um rows of the kit's own library. At equal width a cell takes 16.7% less area, which suits shuttle blocks that are mostly filler. Every cell is drawn by a Magic Tcl script on the row template of [docs/template.md](docs/template.md), checked with the kit's DRC and LVS, extracted, and placed and routed in a small block. It is characterised for 1.08 to 1.2 V and 25 to 125 C (docs/characterisation.md).

## Cells

| Cell | Function | Size (um) | Notes |
| --- | --- | --- | --- |
| rb_tap | NWell and substrate ties | 1.44 x 3.15 | the only cell with ties, also the endcap |
| rb_fill_1 | filler | 0.48 x 3.15 | rails, well and select only |
| rb_fill_2 | filler | 0.96 x 3.15 | the same over two sites |
| rb_fill_4 | filler | 1.92 x 3.15 | the same over four sites |
| rb_decap_4 | decoupling capacitor | 1.92 x 3.15 | NMOS 0.81 x 1.03 um with its gate on VDD and PMOS 1.07 x 1.03 um with its gate on VSS, 24.4 fF and 0.52 nA at 1.2 V (typical) |
| rb_tiehi | HI = 1 | 1.44 x 3.15 | output through a 1.18 um PMOS, whose gate a diode-connected NMOS holds low |
| rb_tielo | LO = 0 | 1.44 x 3.15 | output through a 0.81 um NMOS, whose gate a diode-connected PMOS holds high |
| rb_inv_1 | Y = !A | 1.44 x 3.15 | NMOS 0.74 um, PMOS 1.12 um |
| rb_inv_4 | Y = !A | 2.88 x 3.15 | four fingers of NMOS 0.74 um and PMOS 1.12 um, as the kit's sg13g2_inv_4 |
| rb_buf_2 | X = A | 2.40 x 3.15 | NMOS 0.64 um and PMOS 1.00 um driving two fingers of 0.74 and 1.12 um, as the kit's sg13g2_buf_2 |
| rb_nand2_1 | Y = !(A & B) | 1.92 x 3.15 | NMOS 0.74 um in series, PMOS 1.12 um in parallel |
| rb_aoi21_1 | Y = !((A1 & A2) \| B) | 2.40 x 3.15 | NMOS and PMOS 0.74 and 1.12 um, as the kit's sg13g2_a21oi_1 |

The sizes are those of `signoff run signoff/rowbase.toml` (figures CELL.area_um2). Each cell has a datasheet in docs/cells/ beside its nearest kit cell, written by `make datasheets`. Cells and checks that are not done yet are listed in [signoff/pending](signoff/pending).

## Tie cells against the kit

A tie cell's output reaches its rail only through a transistor, so a gate input is never tied straight to a rail. The bench benches/tie_level.sp loads each output with 10 uA and prints how far it moves from its rail. The specification allows 50 mV at both corners, and a stretch row asks for the kit's 20 mV on the tie-high.

`make kit-tie` extracts both libraries' tie cells with `signoff extract` and runs the same bench on each at both corners (benches/kit_tie_level.tcl). It gave:

| Corner | Cells | Tie-high drop (mV) | Tie-low rise (mV) |
| --- | --- | --- | --- |
| typ_1p20V_25C | rb_tiehi, rb_tielo | 17.8 | 9.4 |
| typ_1p20V_25C | sg13g2_tiehi, sg13g2_tielo | 16.8 | 8.1 |
| slow_1p08V_125C | rb_tiehi, rb_tielo | 24.6 | 13.8 |
| slow_1p08V_125C | sg13g2_tiehi, sg13g2_tielo | 24.8 | 12.5 |

The rowbase figures equal those of the spec rows `tiehi_drop` and `tielo_rise` in `signoff run signoff/rowbase.toml` (17.818 and 24.584 mV, 9.4107 and 13.779 mV). The tie-high misses the 20 mV stretch row at the slow corner, as the kit's own tie-high does in this run. Meeting it would take a second PMOS finger and a fourth site.

Each tie cell holds its output transistor's gate with a diode-connected device only, so after power-up the gate settles by subthreshold conduction, which the DC bench does not see. benches/tie_power_up.sp ramps VDD from 0 in 100 ps with the 10 uA loads on from the start. `tclsh benches/tie_power_up.tcl` runs it on the extracted cells and gave, in mV from the rail:

| Corner | Tie-high, 20 ns | Tie-high, 200 ns | Tie-high, 2 us | Tie-low, 20 ns | Tie-low, 2 us |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 24.1 | 20.9 | 18.7 | 14.0 | 9.9 |
| slow_1p08V_125C | 38.8 | 30.7 | 26.2 | 23.5 | 14.2 |

The times are counted from the start of the ramp. At both corners both cells stay within the 50 mV of the spec rows from 20 ns on, and settle towards the DC figures. No specification row sets a limit on the level after power-up.

## Block

The block scripts map RTL onto the library with Yosys, prove the netlist equal to the RTL, and place and route it with OpenROAD on rowbase rows or, for comparison, on the kit's sg13g2_stdcell. The example is the comparator and parity circuit of block/rtl, and you can bring your own combinational RTL with RB_TOP and RB_RTL. docs/block.md describes the flow, its platform files and settings, and gives the figures.

    make synth          # map the RTL onto rowbase
    make block          # place, route and merge build/block/final.gds
    make block-timing   # worst delay and leakage at both corners
    make block-sweep    # the flow at every utilisation target
    make kit-block      # the same RTL on the kit's library
    make readiness      # check the routed block for a shuttle

## Building and testing

You need the IHP SG13G2 kit under `$PDK_ROOT`, an installed OpenROAD-flow-scripts under `$FLOW_HOME` for the kit's block, and these tools on PATH: Magic 8.3, Netgen, ngspice 45, OpenROAD, Yosys, KLayout, Icarus Verilog, tclsh 8.6 and `signoff`. The project's sign-off is the `signoff` command, which judges what the project builds and must be installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Build every cell and view:

    make

Build what is missing, run the unit tests, the pin-access check and the antenna-area check, and run the whole sign-off:

    make test

The views are written under build/: the LEF, the Liberty of both corners (docs/characterisation.md) and the Verilog models. `make views` copies them to lef/, lib/ and verilog/ for a commit, and the sign-off's rebuilt check holds each committed copy equal to the one just built. `make pin-access` counts the Metal2 access points of every signal pin (docs/template.md). `make antenna-areas` measures the gate and diffusion area of every signal pin from the GDS and compares it with the LEF's antenna keywords (docs/template.md).

| Folder | Holds |
| --- | --- |
| tech/ | Magic start-up file, the `rb_site` LEF, the track script, the OpenROAD helpers that the block flow and the pin-access check share, and the reader of the kit's GDS layer numbers |
| block/ | RTL, Yosys script and checks, proof, one OpenROAD flow with a platform file for each library, utilisation sweep, timing script and GDS merge |
| benches/ | SPICE benches that the sign-off runs, the kit comparison, the second-simulation benches that tests/datasheet.test runs against the datasheets, and the tie power-up study |
| char/ | characteriser, Liberty and Verilog writers, Liberty and SPICE netlist readers, datasheet writer, grid study, load-index reach check |
| checks/ | the pin-access and antenna-area checks and the block's readiness report |
| layout/ | row template procedures, one drawing script a cell, LEF post-pass |
| netlist/ | schematic of each cell (CDL) |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog views |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tcltest suites, their inputs and planted faults |
| docs/, doc/ | user guides and the design review table |
