# Row template

rowbase cells sit on rows 3.15 um high, which is 7.5 pitches of the 0.42 um horizontal routing track. The kit's sg13g2_stdcell library uses 9 pitches (3.78 um). Every cell is a whole number of 0.48 um sites wide and carries its rails, NWell and pSD at fixed heights. Each shape keeps half of its spacing rule from the cell edges, which lets any cell abut any other in either flip. Logic cells have no well or substrate ties. The tap cell `rb_tap` holds both ties and is placed at both row ends and at a fixed interval inside the rows.

You draw a cell with the procedures of layout/template.tcl, which place the rails, wells and pSD for you. The shapes you add must keep to the device rows, half rules and pin rules given here. Rule names are those of SG13G2 Layout Rules, Rev. 0.4, and each is given with its section of that document. The conventions themselves (rails half in the cell, flipped rows, half rules, tap cells, access points) are those of Standard Cell Design (Custom & Memory Design, lesson 3), sections 3.2, 3.4 and 3.5.

## Row and site

| Item | Value | Reason |
| --- | --- | --- |
| Cell height | 3.15 um | 7.5 x 0.42 um |
| Site | `rb_site`, 0.48 x 3.15 um, CLASS CORE, SYMMETRY Y (tech/rb_site.lef) | same width as the kit's CoreSite (0.48 x 3.78 um), so Metal2 tracks stay on 0.48 um |
| Cell width | a whole number of sites | |
| Rows | R0 (N) and MX (FS) in turn, sharing VDD edges and VSS edges | |

## Rails

Both rails are Metal1, 0.26 um wide and centred on the cell edge. Half of each rail lies in the cell of the next row.

| Rail | Layer | Bottom (um) | Top (um) |
| --- | --- | --- | --- |
| VSS | Metal1 | -0.13 | 0.13 |
| VDD | Metal1 | 3.02 | 3.28 |

The width is set by pin access on the top track. A Via1 cut is 0.19 um square (V1.a, section 5.19). Metal1 must enclose it by 0.01 um on two opposite sides (V1.c) and by 0.05 um on the other two (V1.c1), so a landing on a horizontal track is 0.21 um across the track and 0.29 um along it. On the 2.73 um track the landing reaches 2.835 um and keeps 0.185 um from the VDD rail, against the 0.18 um of M1.b (section 5.16). With 0.28 um rails the gap would be 0.175 um and only five tracks would take a Via1 (row 8 of the design review table in doc/design_review.rst). A rail wider than 0.30 um would also bring in the 0.22 um spacing of M1.e beside it.

## Routing tracks

| Layers | Direction | Pitch | Tracks in the cell |
| --- | --- | --- | --- |
| Metal1, Metal3, Metal5 | horizontal | 0.42 um | 0.21 + 0.42 k um above the cell's bottom edge |
| Metal2, Metal4 | vertical | 0.48 um | 0.24 + 0.48 k um from the cell's left edge, one over the middle of every site |

Because the row is 7.5 pitches high, a cell in an MX row sees the horizontal grid turned upside down. Only an offset of 0 or 0.21 um gives the same track positions in R0 and MX rows. The offset of 0.21 um puts a track on the VDD rail centre and leaves six tracks that each take a Via1.

| Track (um) | Use |
| --- | --- |
| 0.21 | blocked by the VSS rail (a landing there would reach down to 0.105 um) |
| 0.63, 1.05, 1.47, 1.89, 2.31, 2.73 | signal tracks, each able to take a Via1 |
| 3.15 | VDD rail centre |

In a block floorplan, the horizontal offset is measured from the bottom edge of the lowest R0 row, not from the die edge. The tracks then keep their place in the cells wherever the core starts, at any multiple of 3.15 um. A grid laid from the die edge matches the cells only when the core starts at an even multiple of 3.15 um, and a core one row higher puts every pin 0.21 um off its track. tech/tracks.tcl, which the block flow sources after the floorplan, therefore computes the offset from the lowest R0 row, and the vertical offset from the core's left edge. tests/tracks.test checks it with cores that start 3.15, 6.30 and 9.45 um above the die.

## NWell and pSD

All logic cells use the same bottom edge height for both layers.

| Layer | Bottom edge | Extent | Rule behind it |
| --- | --- | --- | --- |
| NWell | 1.39 um | up to 3.39 um (0.24 um past the top edge) and 0.24 um past both side edges | NW.c 0.31 um, NW.a 0.62 um (section 5.1) |
| pSD | 1.39 um | the whole cell width, up to the top edge | pSD.b 0.31 um (section 5.10) |

PMOS Activ may run up to 2.88 um, and a lone cell then needs NWell up to 3.19 um to keep NW.c 0.31 um from P+ Activ. The 0.24 um past each side keeps NW.c from P+ Activ at the 0.105 um half rule (0.345 um in all) and makes the one-site filler's well 0.48 + 2 x 0.24 = 0.96 um wide, above the 0.62 um of NW.a. In a row, abutted and flipped cells overlap their wells, which merge on VDD.

The pSD band is not a painted Magic layer. `rb::psd_band` adds it to the cell property `MASKHINTS_PSD`, a list of boxes in Magic's internal units (200 to the um), and the kit's GDS output ORs those boxes into pSD (GDS 14/0). In rb_inv_1 the property reads `0 278 288 630`. A .mag file saved without `magscale 1 2` shows the same boxes at 100 to the um (`0 139 48 315` in rb_fill_1).

Magic also generates pSD by itself, 0.18 um around P+ diffusion and 0.30 um around PMOS gates. This can reach 0.075 um past a side edge (P+ Activ at the 0.105 um half rule) and 0.03 um past the top edge (a PMOS gate ending at 2.88 um). The band of the neighbour, or of the flipped row above, covers that overhang. pSD of neighbouring cells either abuts or stays at least 0.31 um away (pSD.b).

## Device rows

| Edge | Limit | Reason | Section |
| --- | --- | --- | --- |
| NMOS Activ, bottom | from 0.27 um | Gat.c 0.18 um end cap plus 0.09 um, half of Gat.b | 5.8 |
| NMOS Activ, top | at most 1.08 um | 1.39 um less NW.d 0.31 um (pSD.j 0.30 um alone would allow 1.09 um) | 5.1, 5.10 |
| PMOS Activ, bottom | at least 1.70 um | 1.39 um plus NW.c 0.31 um (pSD.i 0.30 um alone would allow 1.69 um) | 5.1, 5.10 |
| PMOS Activ, top | up to 2.88 um | 3.15 um less 0.09 um half rule and Gat.c 0.18 um | 5.8 |
| Poly contact | 1.22 to 1.56 um | Cnt.e keeps a contact on GatPoly 0.14 um from Activ | 5.14 |

layout/template.tcl computes these edges from the rule values, and `rb::ndiff` and `rb::pdiff` stop with an error when a device passes the NMOS top or PMOS bottom limit. The poly contact range holds when a cell uses the whole of both device rows, and it leaves room for one 0.16 um contact (Cnt.a) with its 0.07 um poly enclosure (Cnt.d). A cell with narrower devices has more room between the rows. Logic cells are tapless and carry no well or substrate ties. Ties are placed only in `rb_tap`.

rb_antenna is the second exception. signoff's lvs ties a tapless cell's substrate to VSS only when the cell holds a MOS. A probe cell holding only a `dantenna` failed with "port VSS lacks 1 dantenna anode" and an untied substrate, and passed with a substrate tie of its own. rb_antenna therefore carries a substrate tie on its own pSD island, drawn as in rb_tap. The island keeps 0.155 um (half of pSD.b) from the side and bottom edges, where a flipped copy's island lies. Its NWell has no tie and joins its neighbours' wells in a row.

## Cell edges

Each shape keeps the distance below from each cell edge. Metal1 that joins a rail is part of the rail.

| Layer | Distance from the edge | Rule (section) |
| --- | --- | --- |
| GatPoly | 0.09 um | Gat.b 0.18 um (5.8) |
| Activ | 0.105 um | Act.b 0.21 um (5.5) |
| Cont | 0.09 um | Cnt.b 0.18 um (5.14) |
| Metal1 | 0.09 um, except the rails | M1.b 0.18 um (5.16) |
| Via1 | 0.11 um | V1.b 0.22 um (5.19) |
| Metal2 | 0.105 um | Mn.b 0.21 um for n = 2 (5.17) |
| NWell | drawn 0.24 um past the side edges | overlaps the neighbour's well on the same net (5.1) |
| pSD | band drawn to both side edges | bands abut, otherwise pSD.b 0.31 um (5.10) |

With these distances any cell may abut any other in any flip. In `signoff run signoff/rowbase.toml --only drc,abutment`, rb_tap, rb_antenna, rb_fill_1, rb_fill_2, rb_fill_4, rb_decap_4, rb_tiehi, rb_tielo, rb_inv_1, rb_inv_4, rb_buf_2, rb_nand2_1 and rb_aoi21_1 pass the kit's DRC deck and signoff's abutment check.

## Signal pins

Signal pins are Metal1 shapes on the track grid, clear of the rails, with at least two Metal2 access points each. An access point counts only where a Via1 centred on the crossing of a vertical and a horizontal track fits inside the pin shape with V1.c and V1.c1. OpenROAD also reports points off the tracks, and these do not count.

On a vertical strip 0.21 um wide the endcaps lie along the strip, and the strip must reach 0.145 um past a track to use it. A vertical strip can use the five tracks from 0.63 to 2.31 um at most. Reaching the 2.73 um track would bring it to 2.875 um, 0.145 um from the VDD rail, which M1.b does not allow. The 2.73 um track takes a horizontal landing only.

The pins of rb_inv_1 below are counted from the strips drawn in layout/cells/rb_inv_1.tcl, not by the tool. The script draws A as `rb::strip 2 0.905 2.455` and Y as `rb::strip 0 0.33 2.72`, which gives the Metal1 boxes in the table.

| Pin | Direction | Metal1 x (um) | Metal1 y (um) | Vertical track | Horizontal tracks covered | Access points |
| --- | --- | --- | --- | --- | --- | --- |
| A | input | 1.095 to 1.305 | 0.905 to 2.455 | 1.20 um | 1.05, 1.47, 1.89, 2.31 | 4 |
| Y | output | 0.135 to 0.345 | 0.33 to 2.72 | 0.24 um | 0.63, 1.05, 1.47, 1.89, 2.31 | 5 |

The Y strip stops at 2.72 um. The 2.73 um track would need it to reach 2.875 um with V1.c1.

`make pin-access` runs checks/pin_access.tcl in OpenROAD. It places every cell of build/lef/rowbase.lef in an N row and then in an FS row on `rb_site`, with the tracks of tech/tracks.tcl, and runs OpenROAD's `pin_access`. For each signal pin it counts the distinct points on Metal1 with a via up that lie on a track crossing and whose Via1 landing (see Rails), upright or turned, is covered by the pin's Metal1 rectangles in the placed cell. A landing may span two rectangles of the pin that touch or overlap. Every pin needs at least two such points in both orientations, and a pin with no Metal1 rectangle fails. The check writes build/checks/pin_access.txt and ends with a line `pin_access: PASS` or `pin_access: FAIL`. It takes these settings from the environment.

| Setting | Default | Use |
| --- | --- | --- |
| RB_CELL_LEF | build/lef/rowbase.lef | cell views to check |
| RB_CELLS | every CORE cell of RB_CELL_LEF | cells to check, each of which must be in the LEF |
| RB_MIN_ACCESS | 2 | access points that each pin needs in each orientation, never fewer than 2 |
| RB_PIN_ACCESS_OUT | build/checks/pin_access.txt | report |

On the cells of this stage it gave:

| Cell | Pin | N | FS |
| --- | --- | --- | --- |
| rb_inv_1 | A | 4 | 4 |
| rb_inv_1 | Y | 5 | 5 |
| rb_inv_4 | A | 3 | 3 |
| rb_inv_4 | Y | 11 | 11 |
| rb_buf_2 | A | 3 | 3 |
| rb_buf_2 | X | 7 | 7 |
| rb_nand2_1 | A | 3 | 3 |
| rb_nand2_1 | B | 3 | 3 |
| rb_nand2_1 | Y | 5 | 5 |
| rb_aoi21_1 | A1 | 3 | 3 |
| rb_aoi21_1 | A2 | 2 | 2 |
| rb_aoi21_1 | B | 3 | 3 |
| rb_aoi21_1 | Y | 4 | 4 |
| rb_tiehi | HI | 3 | 3 |
| rb_tielo | LO | 3 | 3 |
| rb_antenna | A | 3 | 3 |

Each count equals the hand count in the pin table of its cell, and tests/pin_access.test holds rb_inv_1's counts to it. The planted fault tests/faults/pin_one_access_point.patch cuts A down to the 1.47 um track, and the check then fails with `pin_access: FAIL rb_inv_1 A has 1 access point in N (at least 2)`.

Note that OpenROAD also offers points on track crossings whose Via1 landing is not inside the pin's Metal1, and these do not count. The test cell rb_test_stub in tests/cases/pin_access/landing.lef gets two points on the 0.63 um track, at x 0.72 um and 1.20 um. Only the landing at 1.20 um is inside the pin, so the cell fails with one point. The planted fault tests/faults/pin_landing_ignored.patch drops the landing test from the count, and `tclsh tests/all.tcl -file pin_access.test -match count_landing` then fails.

## Antenna areas

A router's antenna check reads two figures from every signal pin of the LEF. ANTENNAGATEAREA is the gate area that the pin's wire charges, and ANTENNADIFFAREA is the diffusion on the pin's net, which gives that charge a path to the substrate. Magic's `lef write` computes both and layout/lef_post.tcl copies them into build/lef/rowbase.lef. `make antenna-areas` runs checks/antenna_areas.py, which measures them again from build/gds/CELL.gds with KLayout and compares each with the LEF. The check takes every GDS layer number by name (for example Metal1.pin) from the kit's KLayout layer table, sg13g2.lyp, through tech/kit_layers.py, as the readiness report's tie check and the block's GDS merge do. The kit's sg13g2.map names only the metals and vias, so only KLayout's DEF reader in the merge uses it.

The check follows each pin's net from the Metal1 under its port label, which is a label on a Metal1 pin shape. The net runs through Cont to GatPoly and to Activ, and through Via1 to Metal2. A cell with Via2 is not measured and fails.

| LEF keyword | Area measured on the pin's net | Written for |
| --- | --- | --- |
| ANTENNAGATEAREA | GatPoly AND Activ, under the net's GatPoly | inputs |
| ANTENNADIFFAREA | the pieces of Activ NOT GatPoly that a Cont of the net lands on | outputs, and A of rb_antenna (its diode) |

A gate splits an Activ shape into separate pieces of diffusion, and only the pieces that the net contacts count. This is how Magic counts, because its transistor types are apart from its diffusion types and a net stops at the channel. An uncontacted node between two series gates, as in rb_nand2_1, therefore belongs to no pin. For rb_inv_1 Y the drain side is 0.34 um long in both rows, which gives 0.34 x (0.74 + 1.12) = 0.6324 um2. Both Activ shapes whole would give 0.81 x 1.86 = 1.5066 um2. The measured figures of every output in the table below agree with Magic's to the last printed digit.

Each LEF figure must lie within 0.00001 um2 of the measured one. The LEF prints six decimals, and on the 0.005 um grid every area is a whole number of 0.000025 um2, so an exact figure is printed without rounding. Magic prints each figure from a single-precision number, which can move the sixth decimal of a figure of a few um2. The tolerance takes up that rounding, and a change of one grid square still fails.

A pin fails in any of these cases:

- its LEF figure is more than the tolerance away from the measured area
- the GDS has gate or diffusion area on the pin's net and the LEF has no keyword for it
- the LEF gives a keyword and the net reaches no such area
- the net reaches no gate and no diffusion
- the LEF pin has no port label in the GDS, or a port label of the GDS has no pin in the LEF
- the cell's GDS is missing or cannot be read

A missing or garbled LEF, or an unset PDK_ROOT, fails the whole check. The check prints one line a pin and ends with `antenna_areas: PASS` or `antenna_areas: FAIL` and the count of pins.

Check one figure by hand. rb_inv_1 A drives an NMOS 0.74 um wide and a PMOS 1.12 um wide, both 0.13 um long, so its gate area is (0.74 + 1.12) x 0.13 = 0.2418 um2. tests/antenna_areas.test holds the measured figure of the built cell to this sum. `make antenna-areas` gave:

| Cell | Pin | Keyword | LEF (um2) | Measured (um2) |
| --- | --- | --- | --- | --- |
| rb_antenna | A | ANTENNADIFFAREA | 0.266250 | 0.266250 |
| rb_aoi21_1 | A1 | ANTENNAGATEAREA | 0.241800 | 0.241800 |
| rb_aoi21_1 | A2 | ANTENNAGATEAREA | 0.241800 | 0.241800 |
| rb_aoi21_1 | B | ANTENNAGATEAREA | 0.241800 | 0.241800 |
| rb_aoi21_1 | Y | ANTENNADIFFAREA | 0.662000 | 0.662000 |
| rb_buf_2 | A | ANTENNAGATEAREA | 0.213200 | 0.213200 |
| rb_buf_2 | X | ANTENNADIFFAREA | 0.706800 | 0.706800 |
| rb_inv_1 | A | ANTENNAGATEAREA | 0.241800 | 0.241800 |
| rb_inv_1 | Y | ANTENNADIFFAREA | 0.632400 | 0.632400 |
| rb_inv_4 | A | ANTENNAGATEAREA | 0.967200 | 0.967200 |
| rb_inv_4 | Y | ANTENNADIFFAREA | 1.413600 | 1.413600 |
| rb_nand2_1 | A | ANTENNAGATEAREA | 0.241800 | 0.241800 |
| rb_nand2_1 | B | ANTENNAGATEAREA | 0.241800 | 0.241800 |
| rb_nand2_1 | Y | ANTENNADIFFAREA | 0.677200 | 0.677200 |
| rb_tiehi | HI | ANTENNADIFFAREA | 0.401200 | 0.401200 |
| rb_tielo | LO | ANTENNADIFFAREA | 0.275400 | 0.275400 |

The tests run the check on small cells that tests/cases/antenna_areas/make_gds.py draws in a scratch folder, with LEF files beside the script. They cover a figure 0.000011 um2 above and below each measured one, gates and drains of unequal widths in both orders, the split diffusion, a series node, a net through Metal2, a diode input, every failure listed above, and the built library. The planted fault tests/faults/antenna_gate_area_halved.patch halves ANTENNAGATEAREA in the post-pass, and `make build/lef/rowbase.lef && make antenna-areas` then fails on every input, with `antenna_areas: FAIL rb_inv_1 A ANTENNAGATEAREA 0.120900 in the LEF, 0.241800 measured` among its lines.

## rb_inv_1

rb_inv_1 uses the transistor widths of the kit's inverter in three sites.

| Item | rb_inv_1 | sg13g2_inv_1 |
| --- | --- | --- |
| NMOS W / L | 0.74 / 0.13 um | 0.74 / 0.13 um |
| PMOS W / L | 1.12 / 0.13 um | 1.12 / 0.13 um |
| Size | 1.44 x 3.15 um | 1.44 x 3.78 um |
| Area | 4.536 um2 | 5.443 um2 |

The rb_inv_1 size comes from layout/cells/rb_inv_1.tcl, and signoff reports it as `rb_inv_1.area_um2=4.536` in `signoff run signoff/rowbase.toml`. The kit figures come from the kit's LEF and CDL.

Two sites (0.96 um) cannot hold a contacted source and drain. Across the cell you need 0.105 + 0.07 + 0.16 + 0.11 + 0.13 + 0.11 + 0.16 + 0.07 + 0.105 = 1.02 um. The terms are the half rule, Cnt.c, Cnt.a, Cnt.f, the gate length, Cnt.f, Cnt.a, Cnt.c and the half rule (sections 5.5, 5.8 and 5.14).

## rb_nand2_1

rb_nand2_1 uses the transistor widths of the kit's NAND in four sites. The two NMOS are in series with A next to Y, and the node between them is shared diffusion without a contact. The two PMOS share the Y column between their gates.

| Item | rb_nand2_1 | sg13g2_nand2_1 |
| --- | --- | --- |
| NMOS W / L | 2 x 0.74 / 0.13 um, in series | 2 x 0.74 / 0.13 um, in series |
| PMOS W / L | 2 x 1.12 / 0.13 um, in parallel | 2 x 1.12 / 0.13 um, in parallel |
| Size | 1.92 x 3.15 um | 1.92 x 3.78 um |
| Area | 6.048 um2 | 7.258 um2 |

The script lays out its columns with `rb::columns {c g c g c} 0.495`, which keeps track 0 clear of diffusion for A. A's strip covers three tracks, not the five that track 0 offers, because the longer strip added 0.42 fF to A in `make datasheets` (1.09 of the kit cell's capacitance against 0.96). The gate contacts of A and B sit in the band between the rows, on tracks 0 and 3. B's strip runs from 0.73 to 2.08 um, 0.18 um (M1.b) clear of the VSS and VDD Metal1 of the right-hand column, so that column has one NMOS contact and two PMOS contacts from 2.31 um.

| Pin | Direction | Metal1 x (um) | Metal1 y (um) | Vertical track | Horizontal tracks covered | Access points |
| --- | --- | --- | --- | --- | --- | --- |
| A | input | 0.135 to 0.345 | 0.905 to 2.035 | 0.24 um | 1.05, 1.47, 1.89 | 3 |
| B | input | 1.575 to 1.785 | 0.73 to 2.08 | 1.68 um | 1.05, 1.47, 1.89 | 3 |
| Y | output | 1.095 to 1.305 | 0.33 to 2.72 | 1.20 um | 0.63, 1.05, 1.47, 1.89, 2.31 | 5 |

Three sites (1.44 um) cannot hold the two parallel PMOS, because they need three contacted columns. Across the cell you need 0.105 + 0.07 + 0.16 + 0.11 + 0.13 + 0.11 + 0.16 + 0.11 + 0.13 + 0.11 + 0.16 + 0.07 + 0.105 = 1.53 um. The terms are the half rule, Cnt.c, Cnt.a, Cnt.f, the gate length, Cnt.f, Cnt.a, Cnt.f, the gate length, Cnt.f, Cnt.a, Cnt.c and the half rule (sections 5.5, 5.8 and 5.14). tests/template.test holds this case (`two_gates_in_three_sites`).

## rb_aoi21_1

rb_aoi21_1 uses the transistor widths of the kit's sg13g2_a21oi_1 in five sites. The gates run B, A1, A2 from the left. The NMOS row holds VSS, Y, the bare node between A1 and A2, and VSS. The PMOS row holds Y, P, VDD and P, and a Metal1 strap joins both P columns below the VDD contacts.

| Item | rb_aoi21_1 | sg13g2_a21oi_1 |
| --- | --- | --- |
| NMOS W / L | 3 x 0.74 / 0.13 um (A1 and A2 in series, B beside them) | the same |
| PMOS W / L | 3 x 1.12 / 0.13 um (A1 and A2 in parallel, B in series) | the same |
| Size | 2.40 x 3.15 um | 2.40 x 3.78 um |
| Area | 7.56 um2 | 9.072 um2 |

In `make datasheets`, every delay and slew of rb_aoi21_1 lies between 1.001 and 1.005 of the kit cell's at both corners, which the datasheet shows as 1.00. The excess comes from the wiring capacitance on Y, 0.687 fF in the extracted netlist against the kit cell's 0.639 fF. B's strip covers three of the five tracks that track 0 offers. With all five, `make datasheets` gave B 1.20 of the kit cell's capacitance and every delay 1.00 to 1.02 of the kit cell's at both corners, from B's coupling to Y. The A1 contact sits on its own gate (`rb::gate_contact_at`), because a pad reaching a track would come within Gat.b of gate A2. The VSS columns have one contact each, so that the Y jog and the A2 strip above them keep M1.b from their Metal1.

| Pin | Direction | Metal1 x (um) | Metal1 y (um) | Vertical track | Horizontal tracks covered | Access points |
| --- | --- | --- | --- | --- | --- | --- |
| A1 | input | 1.575 to 1.785 | 0.33 to 1.64 | 1.68 um | 0.63, 1.05, 1.47 | 3 |
| A2 | input | 2.055 to 2.265 | 0.73 to 1.64 | 2.16 um | 1.05, 1.47 | 2 |
| B | input | 0.135 to 0.345 | 0.905 to 2.035 | 0.24 um | 1.05, 1.47, 1.89 | 3 |
| Y | output | 0.615 to 0.825 | 0.73 to 2.72 | 0.72 um | 1.05, 1.47, 1.89, 2.31 | 4 |

Four sites (1.92 um, 0.667 of the kit's area) cannot hold the PMOS row. Its devices join VDD to P twice and P to Y once, so one diffusion strip visits P twice in every gate order, and the two P regions need contacts to be joined. Across the cell you need 0.105 + 0.07 + 4 x 0.16 + 6 x 0.11 + 3 x 0.13 + 0.07 + 0.105 = 2.04 um, with the same terms as for rb_nand2_1 (`three_gates_in_four_sites` in tests/template.test). The NMOS row alone would fit, with the bare node between A1 and A2 at Gat.b. These other arrangements were worked through on paper and do not fit either:

| Arrangement | What stops it |
| --- | --- |
| B split in two, so that both P nodes are bare | 2.15 um, and a device more than the kit's netlist |
| VDD-A1-P-A2-VDD and P-B-Y as two strips side by side | 2.55 um, with Act.b 0.21 um between the strips |
| two PMOS strips stacked | 2 x W + 0.21 um does not fit the 1.18 um PMOS row, even with 0.56 um fingers |
| P contacted in a diffusion tab outside the channel | the tab needs 0.30 um (Cnt.a and Cnt.c), and the PMOS row leaves 0.06 um |
| gates turned horizontal | 1.32 um for two gates, more than the 1.18 um PMOS row |
| a column shared with the neighbour | breaks the 0.105 um Activ half rule that lets any cell abut any other |

## rb_inv_4

rb_inv_4 uses the transistor widths of the kit's sg13g2_inv_4 in six sites. Its four fingers share one diffusion strip, laid out with `rb::columns {c g c g c g c g c} 0.435` so that track 0 is free for A. The sources are in columns 0, 2 and 4 and Y is in columns 1 and 3. A poly strap from 1.08 to 1.21 um, 0.07 um (Gat.d) above the NMOS, joins the four gates between the rows, and one poly contact on track 0 joins it to A. Y has two strips over the drain columns, joined by a bar on the 1.47 um track that crosses column 2 between its VSS and VDD metal. Columns 2 and 4 therefore keep two NMOS and three PMOS contacts. Column 0 has one NMOS contact and two PMOS contacts from 2.31 um, because its Metal1 lies 0.16 um beside the A strip and must keep M1.b above and below it.

| Item | rb_inv_4 | sg13g2_inv_4 |
| --- | --- | --- |
| NMOS W / L | 4 x 0.74 / 0.13 um | 2.96 / 0.13 um in 4 fingers |
| PMOS W / L | 4 x 1.12 / 0.13 um | 4.48 / 0.13 um in 4 fingers |
| Size | 2.88 x 3.15 um | 2.88 x 3.78 um |
| Area | 9.072 um2 | 10.886 um2 |

| Pin | Direction | Metal1 x (um) | Metal1 y (um) | Vertical track | Horizontal tracks covered | Access points |
| --- | --- | --- | --- | --- | --- | --- |
| A | input | 0.135 to 0.345 | 0.905 to 2.035 | 0.24 um | 1.05, 1.47, 1.89 | 3 |
| Y | output | 1.095 to 1.305 | 0.33 to 2.72 | 1.20 um | 0.63, 1.05, 1.47, 1.89, 2.31 | 5 |
| Y | output | 2.055 to 2.265 | 0.33 to 2.72 | 2.16 um | 0.63, 1.05, 1.47, 1.89, 2.31 | 5 |
| Y | output | 1.095 to 2.265 | 1.365 to 1.575 | 1.68 um | 1.47 | 1 |

The second Y strip and the bar are painted with `rb::paint_rect` and belong to the Y port through their connection, so the LEF's Y port holds all of them.

Five sites (2.40 um) cannot hold the four fingers. The NMOS row holds fingers of at most 0.81 um (0.27 to 1.08 um) and the PMOS row at most 1.18 um (1.70 to 2.88 um), so three fingers give at most 2.43 and 3.54 um, less than 2.96 and 4.48 um. Four fingers in one strip need five contacted columns, and across the cell you need 0.105 + 0.07 + 5 x 0.16 + 8 x 0.11 + 4 x 0.13 + 0.07 + 0.105 = 2.55 um, with the same terms as for rb_nand2_1 (`four_gates_in_five_sites` in tests/template.test). These other arrangements were worked through on paper and do not fit either:

| Arrangement | What stops it |
| --- | --- |
| three wider fingers | 3 x 0.81 = 2.43 um of NMOS and 3 x 1.18 = 3.54 um of PMOS, within the row limits of Gat.c, Gat.b, NW.d and NW.c (sections 5.8 and 5.1) |
| two strips of two fingers side by side | 2 x 1.32 + 0.21 (Act.b) + 2 x 0.105 = 3.06 um |
| two strips stacked in a row | 2 x 0.74 + 0.21 = 1.69 um against the 0.81 um NMOS row, and 2 x 1.12 + 0.21 = 2.45 um against the 1.18 um PMOS row |
| Y columns without contacts, contacted in a diffusion tab past the gate ends | the tab reaches 0.52 um past the channel (Gat.c 0.18, Cnt.f 0.11, Cnt.a 0.16, Cnt.c 0.07), and the rows leave 0.235 um beside a 0.74 um NMOS channel and 0.225 um beside a 1.12 um PMOS channel. Without a tab, two fingers are in series, which is another circuit |
| gates turned horizontal | n fingers need 0.51 n + 0.30 um of height, so the 0.975 um NMOS room holds one and the 1.345 um PMOS room two. Each finger is at most 2.40 - 2 x 0.27 = 1.86 um wide (the poly half rule and Gat.c at both ends), which gives 1.86 and 3.72 um |
| two vertical PMOS fingers with horizontal ones beside them | the horizontal gates' end caps keep Gat.d from the first strip, which leaves 0.455 um a finger, so 2 x 1.18 + 2 x 0.455 = 3.27 um of PMOS |
| a column shared with the neighbour | breaks the 0.105 um Activ half rule that lets any cell abut any other |

## rb_buf_2

rb_buf_2 uses the transistor widths of the kit's sg13g2_buf_2 in five sites. One strip in each row holds, from the left, the first stage's drain AN, gate A, the shared rail source, an AN gate, the drain X, the second AN gate and the rail source (`rb::columns {c g c g c g c} 0.465`). `rb::ndiff 0.64 0 1` and `rb::ndiff 0.74 1 end` paint the two widths, and the `rb::pdiff` calls do the same with 1.00 and 1.12 um. The step lies 0.07 um (Gat.d) from gate A, so the wider run keeps Act.c (0.23 um) from its own gate. A step halfway between the gates left 0.19 um and failed Act.c in the kit's DRC deck. A poly strap between the rows joins the AN gates under the X strip. AN's Metal1 rises 0.28 um from A's strip to a contact 0.18 um (Gat.b) right of gate A. At the 0.19 um of the column itself, the coupling from A to AN was 0.323 fF in the extracted netlist, and at 0.28 um it is 0.244 fF. The first stage's 0.64 um NMOS drain has one contact, because two would need 0.50 um between Cnt.c below the top of the diffusion and M1.b above the VSS rail, and 0.48 um is left.

| Item | rb_buf_2 | sg13g2_buf_2 |
| --- | --- | --- |
| NMOS W / L | 0.64 / 0.13 um (A), 2 x 0.74 / 0.13 um (AN) | 0.64 / 0.13 um, and 1.48 / 0.13 um in 2 fingers |
| PMOS W / L | 1.00 / 0.13 um (A), 2 x 1.12 / 0.13 um (AN) | 1.00 / 0.13 um, and 2.24 / 0.13 um in 2 fingers |
| Size | 2.40 x 3.15 um | 2.40 x 3.78 um |
| Area | 7.56 um2 | 9.072 um2 |

| Pin | Direction | Metal1 x (um) | Metal1 y (um) | Vertical track | Horizontal tracks covered | Access points |
| --- | --- | --- | --- | --- | --- | --- |
| A | input | 0.135 to 0.345 | 0.905 to 2.035 | 0.24 um | 1.05, 1.47, 1.89 | 3 |
| X | output | 1.575 to 1.785 | 0.33 to 2.72 | 1.68 um | 0.63, 1.05, 1.47, 1.89, 2.31 | 5 |
| X | output | 1.535 to 1.825 | 2.625 to 2.835 | 1.68 um | 2.73 (a turned landing) | 1 |
| X | output | 1.785 to 2.305 | 1.365 to 1.575 | 2.16 um | 1.47 | 1 |

Each of the three X boxes is given to `rb::pin`, which makes a further box of a pin a port through the box.

Four sites (1.92 um) cannot hold the cell. In one strip, the first stage can share only its rail source with the output stage, which leaves four contacted columns and three gates, 2.04 um across, with the same terms as for rb_aoi21_1. These other arrangements were worked through on paper and do not fit either:

| Arrangement | What stops it |
| --- | --- |
| any other order in one strip | only the rail node can be shared, so it is still 2.04 um, and X, AN, rail, AN, X puts the rail inside the strip, which needs two strips |
| the first stage in a strip of its own | 0.105 + 0.81 + 0.21 (Act.b) + 1.32 + 0.105 = 2.55 um |
| first-stage devices stacked with the output's in the same row | NMOS 0.74 + 0.21 + 0.64 = 1.59 um in a 0.81 um row, PMOS 2.33 um in 1.18 um |
| the first stage with horizontal gates | NMOS 0.27 + 0.64 + 0.18 (Gat.c) + 0.07 (Gat.d) + 1.32 + 0.105 = 2.585 um, PMOS 2.945 um |
| the output stage with horizontal gates | two stacked fingers need 1.32 um of height, and the NMOS row gives 0.975 um |
| AN or a rail end contacted in a diffusion tab | one tab gives 1.93 um. Two would give 1.82 um, but the tab contact must clear the gate end cap, 0.105 + 0.07 + 0.16 + 0.11 + 0.18 + 0.64 = 1.265 um against the 1.08 um NMOS limit (PMOS 3.22 against 3.045 um) |
| one output finger of 1.48 and 2.24 um | another netlist than the kit's, and neither width fits its row |
| a column shared with the neighbour | breaks the 0.105 um Activ half rule |

## rb_fill_2 and rb_fill_4

rb_fill_2 and rb_fill_4 are rb_fill_1 drawn over two and four sites. They hold the rails, the NWell and the pSD band only, and the LEF post-pass gives them CLASS CORE SPACER.

| Cell | Size | Area | Kit cell | Kit size | Kit area |
| --- | --- | --- | --- | --- | --- |
| rb_fill_2 | 0.96 x 3.15 um | 3.024 um2 | sg13g2_fill_2 | 0.96 x 3.78 um | 3.629 um2 |
| rb_fill_4 | 1.92 x 3.15 um | 6.048 um2 | sg13g2_fill_4 | 1.92 x 3.78 um | 7.258 um2 |

## rb_decap_4

rb_decap_4 holds one long NMOS and one long PMOS in four sites, each with its gate on the opposite rail. Both lie between two contact columns (`rb::columns {c g c} 0.105 1.03`), and `rb::ngate` and `rb::pgate` paint a separate gate over each row. The NMOS gate's poly contact sits between the rows over the left column, and its Metal1 runs up through the PMOS contacts into VDD. The PMOS gate's contact sits over the right column, and its Metal1 runs down through the NMOS contacts into VSS. The cell has no ties, and the LEF post-pass gives it CLASS CORE SPACER.

| Item | rb_decap_4 | sg13g2_decap_4 |
| --- | --- | --- |
| NMOS W / L (gate on VDD) | 0.81 / 1.03 um | 0.42 / 1.00 um |
| PMOS W / L (gate on VSS) | 1.07 / 1.03 um | 1.00 / 1.00 um |
| Gate area | 1.936 um2 | 1.420 um2 |
| Size | 1.92 x 3.15 um | 1.92 x 3.78 um |
| Area | 6.048 um2 | 7.258 um2 |
| Capacitance at 1.2 V, typ / slow | 24.41 / 23.37 fF | 18.03 / 17.29 fF |
| Leakage at 1.2 V, typ / slow | 0.522 / 0.257 nA | 0.327 / 0.161 nA |

The last two rows come from `tclsh tests/cases/decap_sizes/run.tcl` on the netlists that `signoff extract signoff/rowbase.toml rb_decap_4 sg13g2_decap_4` writes, and the spec rows of `signoff run` give rb_decap_4 the same capacitance from benches/decap_dc.sp (24.407 and 23.370 fF).

The leakage limit of 1 nA does not bind in four sites. At the typical corner an NMOS leaks about 0.5 nA and a PMOS about 0.08 nA for each um2 of gate, and both leak less at the slow corner. The sizes are therefore the largest gate area that the drawn rules allow. The NMOS fills its row up to NW.d. The PMOS gives up the 0.11 um that the contacts between the rows need. Taking that 0.11 um from the NMOS instead costs 0.05 fF and saves 0.04 nA.

Across the cell you need 0.105 + 0.07 + 0.16 + 0.11 + L + 0.11 + 0.16 + 0.07 + 0.105 = 1.92 um, so L is at most 1.03 um. The terms are half of Act.b, Cnt.c, Cnt.a, Cnt.f, the gate, Cnt.f, Cnt.a, Cnt.c and half of Act.b (sections 5.5 and 5.14). Up the cell you need 0.09 + 0.18 + WN + 0.14 + 0.16 + 0.07 + 0.18 + 0.18 + WP + 0.18 + 0.09 = 3.15 um, so WN + WP is at most 1.88 um. The terms are half of Gat.b, Gat.c, the NMOS, Cnt.e, Cnt.a, Cnt.d, Gat.b from the NMOS pad to the PMOS end cap, Gat.c, the PMOS, Gat.c and half of Gat.b (sections 5.8 and 5.14). The PMOS contact keeps the same chain upside down. WN is at most 0.81 um (NW.d) and WP at most 1.18 um (NW.c, section 5.1).

These other arrangements do not hold more, from the same study:

| Arrangement | What stops it |
| --- | --- |
| rows at their well limits, pads beside the other row's gate | each gate must end Gat.b from the other pad, which leaves 0.905 um gates and 22.89 fF |
| sources and drains contacted on one side only (1.14 um gates, Act.c 0.23 um on the other side) | 27.11 fF in the ramp, but 25.07 fF (typ) and 23.06 fF (slow) at 1 GHz, because each floating drain charges through its channel |
| gates turned horizontal | contacts above and below the channel leave 0.295 um of gate length in the NMOS row (worked on paper) |
| three sites | 0.55 um gates give 13.36 fF (typ) and 12.77 fF (slow), which meets 12 fF but not the 15 fF stretch row |

## rb_antenna

rb_antenna holds one `dantenna` diode from VSS to A and a substrate tie in two sites. Magic draws the diode as `ndiode` with `ndic` contacts and writes the diode marker (GDS 99/31) on the same shape. The kit's LVS and models name it `dantenna`. The two contacts sit in one Metal1 bar with the 0.05 um endcap of M1.c1 at both ends, which the A strip joins. The LEF post-pass gives the cell CLASS CORE ANTENNACELL.

| Item | rb_antenna | sg13g2_antennanp |
| --- | --- | --- |
| dantenna, VSS to A | 0.75 x 0.355 um, 0.266 um2 | 0.78 x 0.78 um, 0.608 um2 |
| dpantenna, A to VDD | none | 1.05 x 1.34 um, 1.407 um2 |
| ANTENNADIFFAREA of A | 0.266 um2 | 2.015 um2 |
| Size | 0.96 x 3.15 um | 1.44 x 3.78 um |
| Area | 3.024 um2 | 5.443 um2 |

| Shape | Magic type | x (um) | y (um) | Notes |
| --- | --- | --- | --- | --- |
| Substrate tie | `psd`, one `psc` | 0.185 to 0.775 | 0.185 to 0.515 | Metal1 0.255 to 0.415 um down to VSS |
| pSD island | grown by the GDS output | 0.155 to 0.805 | 0.155 to 0.545 | 0.2535 um2 against pSD.k 0.25 |
| Diode | `ndiode`, two `ndic` | 0.105 to 0.855 | 0.725 to 1.08 | pSD.d 0.18 um above the island, NW.d 0.31 um below the well |

| Pin | Direction | Metal1 x (um) | Metal1 y (um) | Vertical track | Horizontal tracks covered | Access points |
| --- | --- | --- | --- | --- | --- | --- |
| A | input | 0.615 to 0.825 | 0.485 to 1.615 | 0.72 um | 0.63, 1.05, 1.47 | 3 |

The diode is the largest rectangle that two sites allow. Up the cell you need 0.155 + 0.39 + 0.18 + H + 0.31 = 1.39 um, so H is 0.355 um. The terms are half of pSD.b to the mirrored island, the island (pSD.k at 0.65 um wide), pSD.d, the diode and NW.d (sections 5.10 and 5.1). Across, the diode keeps the 0.105 um half of Act.b at each side. Its 0.266 um2 is well above the 0.16 um2 of Ant.g (section 7.1). The kit's 0.78 um square would need three sites.

One site (0.48 um) cannot hold the tie. Across the island you need 0.155 + 0.03 + 0.07 + 0.16 + 0.07 + 0.03 + 0.155 = 0.67 um. The terms are half of pSD.b, pSD.c1, Cnt.c, Cnt.a, Cnt.c, pSD.c1 and half of pSD.b (sections 5.10 and 5.14). An island that reaches the side edge, so that flipped islands merge, would lie 0.105 um from a neighbour's N+ Activ against the 0.18 um of pSD.d.

## Area against 3.78 um rows

At equal width a rowbase cell takes 1 - 3.15/3.78 = 16.7% less area than a cell on the kit's rows. This figure is reported in the datasheets and in the block report and is not gated. Whether a block keeps the saving depends on how well it routes at the same utilisation.

## Tap cell

`rb_tap` is three sites wide (1.44 um) and is the only cell with ties. It has its own pSD drawing, because no single pair of NWell and pSD edge heights lets one cell hold both ties (row 4 of the design review table).

| Shape | Magic type | x (um) | y (um) | Notes |
| --- | --- | --- | --- | --- |
| NWell tie | `nsd` (N+ Activ in NWell), two `nsc` contacts | 0.57 to 0.87 | 2.05 to 2.69 | Metal1 0.64 to 0.80 um up to the VDD rail |
| Hole in the pSD band | left out of `MASKHINTS_PSD` by `rb::psd_band` | 0.48 to 0.96 | 1.90 to 2.84 | closed on all four sides |
| Substrate tie | `psd` (P+ Activ), two `psc` contacts | 0.57 to 0.87 | 0.30 to 0.94 | Metal1 0.64 to 0.80 um down to the VSS rail |
| pSD island | grown by the kit's GDS output | 0.54 to 0.90 | 0.27 to 0.97 | 0.03 um around the tie Activ |
| NWell | `nwell`, as in logic cells | -0.24 to 1.68 | 1.39 to 3.39 | |

Draw the NWell tie as `nsd`. Magic's `ntap` type writes nBuLay (GDS 32/0) under the whole well, which breaks NBL.a and NBL.b (section 5.3).

| Rule (section) | Value | Drawn |
| --- | --- | --- |
| pSD.d1, hole edge to N+ Activ in NWell (5.10) | 0.03 um | 0.09 um at the sides, 0.15 um above and below |
| Cnt.g1, hole edge to a contact on N+ Activ (5.14) | 0.09 um | 0.16 um at the sides, 0.22 um above and below |
| pSD.l, enclosed area of the hole (5.10) | 0.25 um2 | 0.45 um2 |
| pSD.a, width of the ring around the hole (5.10) | 0.31 um | 0.31 um above, 0.48 um at the sides, 0.51 um below |
| pSD.c1, island around P+ Activ in PWell (5.10) | 0.03 um | 0.03 um |
| Cnt.g2, island over a contact on P+ Activ (5.14) | 0.09 um | 0.10 um |
| pSD.k, island area (5.10) | 0.25 um2 | 0.252 um2 |
| pSD.b, island to the band (5.10) | 0.31 um | 0.42 um |
| pSD.b, island to the mirrored island across the VSS edge (5.10) | 0.31 um | 0.54 um |
| NW.e, NWell around the NWell tie (5.1) | 0.24 um | 0.66 um |
| NW.f, NWell to the substrate tie (5.1) | 0.24 um | 0.45 um |

The 0.42 um between the island and the band is also more than the 0.37 um that the output's grow-and-shrink step on pSD would bridge. The island's area is 0.002 um2 above pSD.k, so keep the substrate tie Activ at least 0.30 x 0.64 um. Both ties stay 0.57 um clear of the side edges. A neighbour's P+ Activ then keeps its 0.18 um of pSD (pSD.c), and a neighbour's N+ Activ keeps 0.18 um from the island (pSD.d).

A hole open to the top edge was tried first. It failed signoff's abutment check with pSD.a and pSD.b against the flipped row above, and the closed ring passed.

Two sites are too narrow for a closed ring. Across the hole you need 0.31 + 0.03 + 0.30 + 0.03 + 0.31 = 0.98 um, which is more than 0.96 um. The terms are pSD.a, pSD.d1, the contacted tie Activ (Cnt.a 0.16 um plus 2 x Cnt.c 0.07 um), pSD.d1 and pSD.a. A hole open at the sides would let a neighbour's P+ diffusion set the edges of the hole, which is not robust.

netlist/rb_tap.cdl holds `ntap1` (VDD) and `ptap1` (VSS), which signoff's lvs reads as wires. The tap's ties are judged only by signoff's routed check of a block, which compares each transistor's body.

## Tap interval

`rb_tap` is the endcap at both ends of every row, and `tapcell -distance 18` places more taps inside the rows. OpenROAD staggers them: alternate rows are offset by half the spacing, and the top and bottom rows of the core, whose wells no other row shares, get taps at half the spacing. A tap that would overlap the right endcap is moved left against it. The block of block/flow.tcl at its default 70% target (12 rows of 86 sites, built by `make block`) has them at these places, measured from the core's left edge in build/block/final.def:

| Rows | Orientation | Taps inside the row (um) | Right endcap (um) |
| --- | --- | --- | --- |
| 0 (bottom) | N | 17.28, 34.56 | 39.84 |
| 1, 3, 5, 7, 9 | FS | 36.00 | 39.84 |
| 2, 4, 6, 8, 10 | N | 17.76 | 39.84 |
| 11 (top) | FS | 17.28, 34.56 | 39.84 |

Each NWell strip is shared by an N row and the FS row above it, and each inner substrate strip by an FS row and the N row above it. Along a strip, the ties of both rows count. The largest gap between ties in any strip is 18.24 um, between 17.76 and 36.00 um in the strips that an inner N row shares, so no device lies more than 9.12 um from a tie centre. LU.a and LU.b (SG13G2 Layout Rules, Rev. 0.4, section 7.2.2) allow 20 um from P+ Activ in NWell to an NWell tie and from N+ Activ in PWell to a substrate tie. tests/block_taps.test reads the tap places of every strip from the DEF and fails when any two neighbouring ties of a strip are more than 20 um apart. That limit is stricter than the rule needs, because a device in a gap lies at most half the gap from a tie.

Latch-up rules are not checked by default (section 7.2), and signoff's routed check runs them on the block, where they pass.

## Drawing a cell

A cell script sources layout/template.tcl, loads its cell and calls the procedures below. Coordinates are in um from the cell's lower left corner. `make` runs each script in Magic with tech/rowbase.magicrc and writes build/mag/CELL.mag and build/gds/CELL.gds.

layout/lef.tcl then writes the abstract of each cell that RB_CELLS names, a list that make sets to the one cell of the rule, to build/lef/cells/CELL.lef. It has no default.

The template names each rule value once, with its rule name, and derives the device rows from them. You lay out the columns of a cell with `rb::columns`, which steps from the diffusion's left edge across contact columns (`c`) and gates (`g`) by Cnt.c, Cnt.a, Cnt.f and the gate length, and refuses a layout that runs past the 0.105 um half rule at either side. Every gate has a contact column on each side, whether or not you contact it in a given row, so an uncontacted series node keeps the pitch of a contacted one. For rb_inv_1, `rb::columns {c g c}` from the left edge gives the drain contacts at 0.175 um, the gate at 0.445 um, the source contacts at 0.685 um and the diffusion from 0.105 to 0.915 um. Every contact column gets Metal1 of its own width with the 0.05 um endcap of M1.c1 at both ends. Every pin box is given to `rb::pin`, which paints the metal that it labels.

| Procedure | What it does |
| --- | --- |
| `rb::begin NAME SITES` | starts the loaded cell, turns Magic's DRC off, sets internal units and `FIXED_BBOX` |
| `rb::nwell` | paints the NWell from 1.39 um, past the top and both sides |
| `rb::psd_band ?HOLE?` | adds the pSD band from 1.39 um to the top edge, less a hole `{X1 Y1 X2 Y2}` that must be closed on all four sides (rb_tap) |
| `rb::columns KINDS ?X0? ?LENGTH?` | lays out contact columns and gates, `c g c ...`, with the diffusion from X0 (default 0.105 um) and gates LENGTH um long (default and least 0.13 um, Gat.a) |
| `rb::ndiff W ?FIRST LAST?` | paints NMOS diffusion W um high from the bottom of the NMOS row, across contact columns FIRST to LAST (default all). A run that ends in an inner column stops 0.07 um (Gat.d) short of the gate beyond it, so two runs of different widths overlap there |
| `rb::pdiff W ?FIRST LAST?` | paints PMOS diffusion W um high down from the top of the PMOS row, in the same way |
| `rb::gate ?INDEX?` | paints gate INDEX (from 0 at the left) across both rows at the length given to `rb::columns`, 0.09 um from the bottom and top edges |
| `rb::ngate W ?INDEX?` | paints gate INDEX over an NMOS of width W alone, 0.18 um (Gat.c) past it at both ends |
| `rb::pgate W ?INDEX?` | the same over a PMOS of width W |
| `rb::gate_contact TRACK Y ?INDEX?` | paints a poly contact from height Y, centred on vertical track TRACK, and its pad strapped to gate INDEX on either side |
| `rb::gate_contact_at X Y ?INDEX? ?RAIL?` | the same, centred at X um, for a contact between two gates or on a long gate. The pad takes in the 0.13 um of the gate nearest the contact, and the Metal1 runs to the VDD or VSS edge when RAIL is given |
| `rb::column_centre INDEX` | returns the centre of contact column INDEX |
| `rb::column_contacts TYPE INDEX Y N ?RAIL?` | paints N contacts from height Y in contact column INDEX, with their Metal1 run to the VDD or VSS edge when RAIL is given |
| `rb::drain_contacts TYPE Y N` | paints N contacts from height Y in column 0 of a one-gate cell |
| `rb::source_contacts TYPE Y N RAIL` | paints N contacts from height Y in column 1 of a one-gate cell and runs their Metal1 to the VDD or VSS edge |
| `rb::contacts TYPE X Y N ?RAIL?` | paints a column of N contacts (0.16 um, 0.18 um apart) from (X, Y) |
| `rb::tie TYPE X Y N RAIL` | paints an `nsc` or `psc` column with its `nsd` or `psd` diffusion 0.07 um around it, joined to a rail |
| `rb::strip TRACKS Y1 Y2` | returns the box of a Metal1 strip 0.21 um wide over the vertical tracks in TRACKS (one index, or the first and last) |
| `rb::paint_rect LAYER X1 Y1 X2 Y2` | paints one rectangle |
| `rb::pin NAME LAYER X1 Y1 X2 Y2 ?DIRECTION? ?USE?` | paints the box and labels it as a port, in the order of the calls. A further box of the same pin gets the same port number |
| `rb::rail_pins` | paints both rails and makes the VDD and VSS ports on them |
| `rb::finish BUILD` | writes `MASKHINTS_PSD`, saves the .mag and writes the GDS |

A track index counts the vertical tracks of the routing table from 0 at the left edge. Call `rb::rail_pins` after the signal pins, because the port numbers follow the order of the calls.

A minimal cell looks like this:

```tcl
source layout/template.tcl
load rb_fill_1 -silent
rb::begin rb_fill_1 1
rb::nwell
rb::psd_band
rb::rail_pins
rb::finish build
quit -noprompt
```

tests/template.test runs the procedures in tclsh with Magic's commands stood in. It checks the derived rows, the columns of one to four gates, each at and 0.005 um past the cell edge, diffusion runs over some of the columns, the strip boxes, that a pin paints the box it labels, both row limits at and 0.005 um past the limit, the pSD hole, and garbled input.

These Magic traps were met while the procedures were written.

| Trap | What to do |
| --- | --- |
| Magic looks its commands up by the name as typed, so `::box` fails where `box` works. | Call Magic commands unqualified inside the `rb` namespace. |
| `save` with a path renames the cell. | `rb::finish` changes into build/mag and saves the cell by name. |
| `FIXED_BBOX` is read in internal units. Set under `units microns`, the LEF size and GDS boundary come out 200 times too large. | `rb::begin` sets it after `units internal`. |
| `box` fails inside the same top-level command as the `load`. | Load the cell in the script before `rb::begin`. |
| `MASKHINTS_PSD` takes its coordinates as separate words, not as one string. | `rb::psd_band` collects the boxes and `rb::finish` writes the property. |
