# Biquad layout

The biquad is one generated Magic cell, `biquad`, that places the drawn cells as instances and draws its two capacitor arrays and all top-level wiring itself. `tenon-sizer layout biquad` (`make layout`) builds the transconductor, `transconductor_q`, the bias generator and the CMFB cell first, then the biquad from `tenon_sizer/layout/biquad.py`. Every cell and the biquad are clean in the kit's KLayout deck and Magic's full rules, match their schematics in netgen, and are simulated from their extraction by the sign-off.

![biquad layout](biquad_layout.png)

The picture is rendered from `build/gds/biquad.gds` by `python3 -m tenon_sizer.layout.picture build/gds/biquad.gds doc/biquad_layout.png --width 1000`. Red is poly, green diffusion and taps, blue met1, magenta met2, cyan met3, orange met4 and brown the MiM units.

## Floorplan

The cells sit in one column, centred on x = 0, from the bottom up: the bias generator, node B's CMFB cell, Gm2, the row of both capacitor arrays, Gm3, node A's CMFB cell, GmQ and Gm1. The arrays' row lies between the two cells that meet both nodes, so node B's cells sit below the arrays and node A's above them. Node B's array is on the left and node A's on the right, 8 um apart, with the vertical routes of the column passing between them. Each cell keeps its own substrate ring, well ring and, for the transconductors, the guard ring of its input pair. Cells and the arrays' row are 3 um apart, and the routing area reaches 1 um past the column.

| part | cell | size (um) | area (um2) |
|---|---|---|---|
| Gm1, GmQ | transconductor_q | 147.4 x 54.0 | 7954 each |
| Gm2, Gm3 | transconductor | 147.4 x 49.5 | 7288 each |
| CMFB, nodes A and B | cmfb | 132.7 x 26.4 | 3500 each |
| bias | bias_generator | 143.6 x 28.2 | 4052 |
| capacitor array, each node | drawn in the biquad | 52.5 x 46.8 (ring) | 2458 each |
| biquad | | 149.4 x 358.7 | 53580 |

The sizes are the bounding boxes of each cell's GDS, and the areas the sign-off's figures (CELL.area_um2 and the area row of `signoff run signoff/biquad.toml`, on the committed design). The area row (0.06 mm2, stretch) is met with 6,420 um2 to spare. The cells and the two arrays take 46,453 um2. Of the 7,127 um2 left, the seven gaps of the column take about 3,150, the arrays' row about 1,600 beside the arrays, the narrower CMFB cells and generator about 950 at the column's sides, and the 1 um margin with the ports' stubs the rest.

The transconductors set the column's width. Their widest nfet row, the sinks, nfet cascodes and booster nfets, is 143 um of devices (`doc/transconductor.md`). The generator and the CMFB cell are drawn to at most 148 um, which `tests/test_layout_bias_generator.py` and `tests/test_layout_cmfb.py` hold. Every device keeps the size of the design file, so the gate area that the mismatch budget gives each group is unchanged.

Before this floorplan the cells stood in a column as wide as the widest cell (the generator at 222 um, the transconductors at 210 um), with both arrays to the right of it, and the biquad measured 283 x 266 um (75,318 um2, the same command on 9790fbd). With the arrays' row in the column and the old cells the biquad read 71,077 um2, and with the narrowed cells 53,235 um2.

## Bias generator and CMFB cells

Both cells are rows of devices between horizontal met1 channels (`tenon_sizer/layout/rows.py`), nfet rows in a substrate ring and pfet rows in a well ring above it. Device sizes, fingers and series counts come from the design file unchanged, and the long chains are split over rows.

The bias generator's rows are, from the bottom up:

| row | devices, left to right |
|---|---|
| 0 | replica MRG to MRL |
| 1 | replica MRF to MRA |
| 2 | MAE, MAF, MBE, MBF |
| 3 | MAD, MAC, MBD, MBC, nfet master MN3 |
| 4 | MAA, MAB, MBA, MBB, start-up device MS1 |
| pfet | mirror MP2, MP1, pfet master MP3 |

- The reference chain (MA, one 0.42/10 unit a device) and the multiplied chain (MB, four units) are split into pairs of letters, one pair of each in a row, so every MA device has its MB partner of the same letter in its row and orientation. The pairs snake down from row 4 to row 2, and the replica (eleven 0.42/20 devices and one 0.42/12) goes on in two rows of six.
- The pfet row sets the width, 139.4 um of devices. With two rows for each chain the generator was 222 um wide, and with one row each 337 um.

The CMFB cell's rows are, from the bottom up:

| row | devices, left to right |
|---|---|
| 0 | tail MT1, then MC1H, MC2H, MC2G, MC1G against the right side |
| 1 | MC1A to MC1F |
| 2 | MC2A to MC2F |
| 3 | MC4A to MC4F |
| 4 | MC3A to MC3F |
| 5 | mirror MN2, MN1, tail MT2, then MC3H, MC4H, MC4G, MC3G against the right side |
| pfet | loads MP2, MP1, MP3, MP4 |

- Each sense chain of eight 0.42/20 devices has its first six in a row of its own and its last two in row 0 or 5, where a pair's two chains sit in the order H G G H. The two H face each other at their source columns (s1 or s2), and each outer G ends in line with F, the last device of its chain's first part, in the row next to it.
- The x side (MC1, MC3) and the y side (MC2, MC4) share a centroid, and the two chains of each pair share one in x. The channels between rows 1 and 2 and between rows 3 and 4 are kept at one height, so the rows stay symmetric about the middle channel.
- The sense rows set the width. With one row for each chain the cell was 175.9 um wide.

## Capacitor arrays

Each node's array holds its integrating capacitor and its CMFB's Miller and hold units, all 3.45 um `cap_mim_m3_1` squares. Rows of units share a met3 bottom plate, and every unit's top plate joins a met4 strap in the gap above its row. From the bottom up the rows are:

| row | top plate | bottom plate | units, node A / node B |
|---|---|---|---|
| dummies | vss | vss | 9 / 9 |
| hold | cmfb | vss | 6 / 6 |
| Miller, negative | bpn / lpn | cmfb | 7 / 7 |
| Miller, positive | bpp / lpp | cmfb | 7 / 7 |
| half P | bpp / lpp | bpn / lpn | 5 / 7 |
| half N | bpn / lpn | bpp / lpp | 5 / 7 |
| half N | bpn / lpn | bpp / lpp | 5 / 6 |
| half P | bpp / lpp | bpn / lpn | 5 / 6 |
| dummies | vss | vss | 9 / 9 |

- The two halves of each capacitor are antiparallel, so each output carries the bottom plates of exactly one half. They sit in ABBA rows, so their centroids coincide, or lie a thirteenth of a row apart for node B's odd count.
- Every row has a dummy at each end, and the slots a short row leaves are dummies too. A dummy's top plate is tied to its own row's bottom plate, so LVS drops it. Together with the dummy rows, every active unit has units on all four sides.
- Units are 1.6 um apart both ways, because a plate must keep 1.34 um from a unit that it does not surround (capm.11, `doc/design_review.rst` L1).
- Vertical buses run beside the rows: the positive output on met4 at the left and the negative output on met4 at the right, each with a met3 cmfb bus just inside it. The two output buses stand at the same distance from the units and from their cmfb bus, so both sides of a node see the same neighbours. Before the second cmfb bus was added, bpn carried 27.8 fF to cmfb against 14.6 fF on bpp.
- A ptap ring on vss surrounds the array and its buses. The vss plates reach its left side on met2, under the left cmfb bus. No other wiring crosses the array on met3 or met4.

## Routing

The cell ports are met1 tracks inside the cells, which use only li1, met1 and met2. The biquad lands a via1 and via2 stack on each port where no met2 of the cell lies within 0.2 um, at a free place nearest the array side, or on the port's own met2 stub where the track is only a via (no port of the present cells needs it). A grid router (`tenon_sizer/layout/router.py`) then joins the stacks, the arrays' buses and the biquad's ports on a 0.9 um grid, met3 horizontal and met4 vertical, with 0.4 um wires. A path of one net keeps 0.3 um from every other net's shape, and the arrays are closed to all routes. The routing area is the cells and arrays grown by 1 um, and every grid node's via pad lies inside it, so no route crosses its edge. Routes pass over the cells, which leave met3 and met4 free.

### Ports

Every port of the biquad is brought to the edge of the routing area by a stub on met3 (left and right edges) or met4 (bottom edge), and is labelled on the outer 0.4 um of that stub, which lies on the cell's bounding box. Read clockwise from the bottom-left corner, the ports follow the port table's order:

| edge | ports, in order | layer |
|---|---|---|
| left, upward | vdd, vss, inp, inn | met3 |
| top | none | |
| right, downward | bpp, bpn, lpp, lpn | met3 |
| bottom, leftward | vcp, vcn, vcm | met4 |

- The inputs sit on the left edge and the outputs on the right, so that biquads in a cascade abut left to right. The controls and vcm, which every stage shares, are on the bottom edge.
- Along its edge, a port is placed level with its net's terminal nearest that edge, as far as the order and a spacing of three grid steps (2.7 um) allow. The edges and their order are the table `PORT_EDGES` in `biquad.py`, and nothing else in the mechanism depends on where the cells are placed.
- The bounding box is the routing area on the left, right and bottom edges. The top edge is the top of Gm1, because no port lies there.
- The build fails if the labels do not read in the table's order or one of them misses the bounding box. The test of the layout command checks the same on the pins of the written GDS.

### Pairs

The two outputs of each node (bpp and bpn, lpp and lpn) and the controls (vcp and vcn) are routed as pairs:

- The pairs are routed first. Any other net pays two grid steps extra for every node beside a node of a paired net on the same layer, so the tracks next to a pair stay clear where there is room.
- When every net is routed, the shorter net of each pair is lengthened with U-shaped detours on free grid. A detour leaves a straight step of the net at a right angle on the other layer, runs one step on the step's own layer and comes back, so the detour keeps met3 horizontal and met4 vertical. No detour node may lie beside another net. The tallest detour that fits is taken first.
- A detour adds an even number of grid steps, so the pair ends within one step (0.9 um). A pair that is still more than 2% apart, for lack of free grid or because the two nets are only a few steps long, is refused with an error that gives both lengths.

The drawn lengths below count the routes, the jogs to the terminals and the port stubs (`Router.length` on the layout of `tenon-sizer layout biquad`):

| net | um | net | um | net | um |
|---|---|---|---|---|---|
| bpp | 461.0 | lpp | 300.1 | cmfba | 280.5 |
| bpn | 460.8 | lpn | 300.2 | cmfbb | 180.5 |
| vcp | 413.9 | vcn | 414.0 | vcm | 235.4 |
| inp | 92.6 | inn | 80.6 | vbn, vbp | 511.2, 392.6 |
| vdd | 524.2 | vss | 414.9 | | |

## Wiring of the pairs

`python3 -m tenon_sizer.measure.wiring` reads the extraction (`signoff extract signoff/biquad.toml biquad`, build/extracted/biquad.spice) and sums, for every pair, the wiring capacitors of each side to every other net, and those between the two sides. Every other net is an AC ground for the differential signal, cmfb included. It prints each side, the capacitance between the sides and the sides' mismatch (their difference over the larger).

| pair | length (um) | wiring a side (fF) | mismatch | between the sides (fF) |
|---|---|---|---|---|
| bpp / bpn | 461.0 / 460.8 | 183.8 / 187.4 | 1.9% | 59.0 |
| lpp / lpn | 300.1 / 300.2 | 136.9 / 138.0 | 0.8% | 63.4 |
| vcp / vcn | 413.9 / 414.0 | 136.1 / 155.6 | 12.5% | 20.7 |

On the column with both arrays beside it and before the pairs, the edge ports and the arrays' second cmfb bus, the extraction read:

| pair | length (um) | wiring a side (fF) | mismatch | between the sides (fF) |
|---|---|---|---|---|
| bpp / bpn | 410.2 / 487.8 | 165.1 / 187.2 | 11.8% | 55.4 |
| lpp / lpn | 190.5 / 256.0 | 118.8 / 129.5 | 8.3% | 58.2 |
| vcp / vcn | 225.9 / 259.0 | 139.6 / 149.4 | 6.6% | 23.5 |

- A side's wiring plus the capacitance between the sides equals Magic's own figure for that net in its extraction (the node's substrate capacitance and its coupling records), so each capacitor is counted once. `tests/test_wiring.py` checks this on vcp.
- Both nodes hold their sides within 3%. The controls do not: vcn carries 19.5 fF more than vcp. Inside the GmQ variant the pass device's gates (vcn) lie beside the dump node and the well's vdd, which takes about 11 fF more of vcn in Gm1 and GmQ together, and at the top level vcn runs beside vcm and vbp where vcp runs beside bpp and cmfba. The controls are DC, so this mismatch only shifts how the two controls settle when they are stepped. It stays open.
- The capacitance between the sides comes mostly from the arrays themselves, the top-plate straps and pads over the bottom plates.

The integrating nodes carry 185.6 fF a side at node A (mean of the sides) and 137.5 fF at node B. The sizing step keeps the figures of an earlier layout (177.9 and 128.2 fF a side, 55.9 and 58.3 fF between), so the extraction has 7.7 and 9.3 fF more a side and 3.1 and 5.1 fF more between the sides than the step assumes. At tt the extracted biquad's 8 kHz control of the mismatch bench gives 7979 Hz and Q = 2.845 without mismatch, against 8010 Hz and 2.857 on the layout before (`signoff sim signoff/biquad.toml mismatch --corner tt --samples 0` on both commits).

## Extraction against schematic

At vc = -0.225 V and tt, `signoff sim signoff/biquad.toml biquad_point --corner tt --at vc=-0.225054` gives:

| netlist | f0 (Hz) | Q |
|---|---|---|
| schematic (`--schematic`) | 8436 | 2.758 |
| extracted | 7095 | 2.836 |

- f0 falls by 15.9%. The wiring above adds 152 fF to C1 (the capacitance between the sides and half of one side) against its 518 fF of units, and 132 fF to C2 against 674 fF, which by f0 = Gm / (2 pi sqrt(C1 C2)) gives -19.6%.
- Q rises by 2.8%, against the 4.0% that the same numbers give for sqrt(C1 / C2).
- The sizing step counts both: the wiring through each node's capacitance, and the rest as a measured excess on Q (`doc/sizing.md`). The trim then finds the 8 kHz control on the extraction.

## Checks

- drc, lvs and pex pass on all five cells in `signoff run signoff/biquad.toml`.
- `python3 -m tenon_sizer.layout.guard build/gds/biquad.gds` finds four input-pair rings and two array rings, each closed in tap, li1 and met1, with contacts along every side, and on vss by connectivity extracted from tap to met4 (`make guard`). The planted fault capacitor_guard_dropped removes node B's ring from a copy of the array generator, and the check fails on it.
- `tests/test_layout_capacitors.py` holds the arrays' unit counts to the schematic's, the halves to equal counts and a shared centroid, and every unit inside its ring. `tests/test_layout_router.py` and `tests/test_layout_biquad.py` cover the router's spacing, detours and refusals, and the biquad's instances, port order and stacks against the schematic.

## Open

- The controls' wiring differs by 12.5% between vcp and vcn (above), against the 3% that the nodes' pairs meet.
- The sizing step's wiring figures are an earlier layout's, 7.7 and 9.3 fF a side under this one's.
