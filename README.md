# rowbase

rowbase is a standard-cell library for IHP SG13G2 on a 7.5-track row of 3.15 um, against the 3.78 um rows of the kit's own library. At equal width a cell takes 16.7% less area, which suits shuttle blocks that are mostly filler. Every cell is drawn by a Magic Tcl script on the row template of [docs/template.md](docs/template.md), checked with the kit's DRC and LVS, extracted, and placed and routed in a small block.

## Cells

| Cell | Function | Size (um) | Notes |
| --- | --- | --- | --- |
| rb_tap | NWell and substrate ties | 1.44 x 3.15 | the only cell with ties, also the endcap |
| rb_fill_1 | filler | 0.48 x 3.15 | rails, well and select only |
| rb_inv_1 | Y = !A | 1.44 x 3.15 | NMOS 0.74 um, PMOS 1.12 um |

The sizes are those of `signoff run signoff/rowbase.toml` (figures CELL.area_um2). Cells and checks that are not done yet are listed in [signoff/pending](signoff/pending).

## Building and testing

You need the IHP SG13G2 kit under `$PDK_ROOT` and these tools on PATH: Magic 8.3, Netgen, ngspice 45, OpenROAD, Yosys, KLayout, tclsh 8.6 and `signoff`. The project's sign-off is the `signoff` command, which judges what the project builds and must be installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Build every cell and view:

    make

Build what is missing, run the unit tests, and run the whole sign-off:

    make test

The views are written under build/. `make views` copies them to lef/ for a commit, and the sign-off's rebuilt check holds the committed copy equal to the one just built.

| Folder | Holds |
| --- | --- |
| tech/ | Magic start-up file and the `rb_site` LEF |
| layout/ | row template procedures, one drawing script a cell, LEF post-pass |
| netlist/ | schematic of each cell (CDL) |
| lef/ | committed library LEF |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tcltest suites, their inputs and planted faults |
| docs/, doc/ | user guides and the design review table |
