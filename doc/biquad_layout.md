# Biquad layout

The biquad is one generated Magic cell, `biquad`, that places the drawn cells as instances and draws its two capacitor arrays and all top-level wiring itself. `tenon-sizer layout biquad` (`make layout`) builds the transconductor, `transconductor_q`, the bias generator and the CMFB cell first, then the biquad from `tenon_sizer/layout/biquad.py`. Every cell and the biquad are clean in the kit's KLayout deck and Magic's full rules, match their schematics in netgen, and are simulated from their extraction by the sign-off.

![biquad layout](biquad_layout.png)

The picture is rendered from `build/gds/biquad.gds` by `python3 -m tenon_sizer.layout.picture build/gds/biquad.gds doc/biquad_layout.png --width 1000`. Red is poly, green diffusion and taps, blue met1, magenta met2, cyan met3, orange met4 and brown the MiM units.

## Floorplan

The cells sit in one column, centred on x = 0, from the bottom up: the bias generator, Gm2, node B's CMFB cell, Gm3, node A's CMFB cell, GmQ and Gm1. Each cell keeps its own substrate ring, well ring and, for the transconductors, the guard ring of its input pair. The cells are 3 um apart. Node B's array sits to the right of Gm2 to Gm3 and node A's to the right of node A's CMFB cell to Gm1.

| part | cell | size (um) | area (um2) |
|---|---|---|---|
| Gm1, GmQ | transconductor_q | 209.9 x 45.8 | 9606 each |
| Gm2, Gm3 | transconductor | 209.9 x 45.2 | 9480 each |
| CMFB, nodes A and B | cmfb | 132.7 x 26.4 | 3500 each |
| bias | bias_generator | 143.6 x 28.2 | 4052 |
| capacitor array, each node | drawn in the biquad | 52.5 x 46.8 (ring) | 2458 each |
| biquad | | 271 x 279 | 75516 |

The sizes are the bounding boxes of each cell's GDS, and the areas the sign-off's figures (CELL.area_um2 of `signoff run signoff/biquad.toml --only drc,lvs`). The cells and the two arrays take 54,100 um2 together and the rest is the routing column on the right and the gaps. The area row (0.06 mm2, stretch) is not met: the four transconductors alone take 38,200 um2, and the column is as wide as the transconductor. Each transconductor draws its divider in a second pfet row, so that the booster's long sources fit in the first without widening the cell.

The bias generator and the CMFB cell are drawn for a column of 150 um, at most 148 um wide, which `tests/test_layout_bias_generator.py` and `tests/test_layout_cmfb.py` hold. Before, the generator was 222.1 x 26.2 um (5826 um2) and set the column, and the CMFB cell 175.9 x 20.9 um (3679 um2). With the column still 210 um wide, their new rows add height and leave the biquad at 75,516 um2 against 75,318 um2 before (both from the same sign-off command).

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

Each node's array holds its integrating capacitor and its CMFB's Miller and hold units, all 3.55 um `cap_mim_m3_1` squares. Rows of units share a met3 bottom plate, and every unit's top plate joins a met4 strap in the gap above its row. From the bottom up the rows are:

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
- Vertical buses run beside the rows: the positive output on met4 at the left, cmfb on met3 and the negative output on met4 at the right. The two output buses stand at the same distance from the units.
- A ptap ring on vss surrounds the array and its buses. The vss plates reach it through via2 and via1 on its left side. No other wiring crosses the array on met3 or met4.

## Routing

The cell ports are met1 tracks inside the cells, which use only li1, met1 and met2. The biquad lands a via1 and via2 stack on each port where no met2 of the cell lies within 0.2 um, at a free place nearest the array side, or on the port's own met2 stub where the track is only a via (the bias generator's vbn). A grid router (`tenon_sizer/layout/router.py`) then joins the stacks, the arrays' buses and the biquad's ports on a 0.9 um grid, met3 horizontal and met4 vertical, with 0.4 um wires. A path of one net keeps 0.3 um from every other net's shape, and the arrays are closed to all routes. The routing area is the cells and arrays grown by 3 um, and every grid node's via pad lies inside it, so no route crosses its edge.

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

The drawn lengths below count the routes, the jogs to the terminals and the port stubs:

| net | um | net | um | net | um |
|---|---|---|---|---|---|
| bpp | 492.1 | lpp | 268.8 | cmfba | 378.6 |
| bpn | 491.4 | lpn | 269.5 | cmfbb | 335.6 |
| vcp | 343.2 | vcn | 343.0 | vcm | 157.4 |
| inp | 131.6 | inn | 119.6 | vbn, vbp | 349.3, 351.2 |
| vdd | 369.1 | vss | 579.0 | | |

Before the detours, the routes measure 465.1 and 491.4 um for bpp and bpn, 249.0 and 269.5 um for lpp and lpn, and 310.8 and 343.0 um for vcp and vcn.

## Wiring of the pairs

`python3 -m tenon_sizer.measure.wiring` reads the extraction (`signoff extract signoff/biquad.toml biquad`, build/extracted/biquad.spice) and sums, for every pair, the wiring capacitors of each side to every other net, and those between the two sides. Every other net is an AC ground for the differential signal, cmfb included. It prints each side, the capacitance between the sides and the sides' mismatch (their difference over the larger).

| pair | length (um) | wiring a side (fF) | mismatch | between the sides (fF) |
|---|---|---|---|---|
| bpp / bpn | 492.1 / 491.4 | 169.5 / 175.9 | 3.6% | 56.4 |
| lpp / lpn | 268.8 / 269.5 | 121.7 / 126.1 | 3.5% | 62.4 |
| vcp / vcn | 343.2 / 343.0 | 147.6 / 155.7 | 5.2% | 25.2 |

Before the pairs and edge ports (ports labelled at a stack, as on the parent commit), the extraction read:

| pair | length (um) | wiring a side (fF) | mismatch | between the sides (fF) |
|---|---|---|---|---|
| bpp / bpn | 410.2 / 487.8 | 165.1 / 187.2 | 11.8% | 55.4 |
| lpp / lpn | 190.5 / 256.0 | 118.8 / 129.5 | 8.3% | 58.2 |
| vcp / vcn | 225.9 / 259.0 | 139.6 / 149.4 | 6.6% | 23.5 |

- A side's wiring plus the capacitance between the sides equals Magic's own figure for that net in its extraction (the node's substrate capacitance and its coupling records), so each capacitor is counted once. `tests/test_wiring.py` checks this on vcp.
- The 3% aim is not met, and what is left is outside the routes. In both arrays the negative output's bus runs beside the cmfb bus (cmfb takes 27.8 fF of bpn against 14.6 fF of bpp, and 26.5 against 14.1 fF at node B), while the positive bus runs beside the array's vss connections (vss takes about 8 fF more of each positive side). That leaves about 4 fF on the negative side of each node. The transconductors load vcn with about 19 fF more than vcp inside the cells (to vdd, vss and their own nodes).
- The capacitance between the sides comes mostly from the arrays themselves, the top-plate straps and pads over the bottom plates.

The integrating nodes carry 173 fF a side at node A (mean of the sides) and 124 fF at node B. Together with the capacitance between the sides these add 143 fF to C1 (the floating capacitance plus half of one side) against its 548 fF of units, and 124 fF to C2 against 712 fF. The sizing step keeps the figures of an earlier layout (177.9 and 128.2 fF a side, 55.9 and 58.3 fF between), within 5.2 fF of these (`doc/sizing.md`).

## Extraction against schematic

At tt the schematic reaches 8 kHz at vc = -0.225 V. At that control `signoff sim signoff/biquad.toml biquad_point --corner tt --at vc=-0.225054` gives:

| netlist | f0 (Hz) | Q |
|---|---|---|
| schematic (`--schematic`) | 8003 | 2.743 |
| extracted | 6673 | 2.877 |

- f0 falls by 16.6%. The wiring above raises C1 by 27% and C2 by 18%, which by f0 = Gm / (2 pi sqrt(C1 C2)) gives -18.0%. The trim moves the 8 kHz control on the extraction to vc = 0.076 V at tt.
- Q rises by 4.9%. The same numbers raise sqrt(C1 / C2) by 3.8%, and the rest is the lag of the cells' own parasitics, which the table model does not see.
- The sizing step counts both: the wiring through each node's capacitance, and the rest as a measured excess of 3.2% on Q (`doc/sizing.md`). C1 is therefore 2 x 10 units against C2's 2 x 13, and the extracted biquad reads q_8k = 2.902 at tt, where the schematic reads 2.743.

## Checks

- drc, lvs and pex pass on all five cells in `signoff run signoff/biquad.toml`.
- `python3 -m tenon_sizer.layout.guard build/gds/biquad.gds` finds four input-pair rings and two array rings, each closed in tap, li1 and met1, with contacts along every side, and on vss by connectivity extracted from tap to met4 (`make guard`). The planted fault capacitor_guard_dropped removes node B's ring from a copy of the array generator, and the check fails on it.
- `tests/test_layout_capacitors.py` holds the arrays' unit counts to the schematic's, the halves to equal counts and a shared centroid, and every unit inside its ring. `tests/test_layout_router.py` and `tests/test_layout_biquad.py` cover the router's spacing, detours and refusals, and the biquad's instances, port order and stacks against the schematic.

## Open

- The area row is not met (75,516 against 60,000 um2). The bias generator and the CMFB cell fit a column of 150 um, and the transconductor is still 210 um wide.
- The routes of a node's two outputs differ in length, so the sides' wiring differs by up to 15%. A router that draws the two as a pair is not written.
- The ports are not at the cell's edge, and no LEF is written.
