# gm/ID tables

The sizing flow reads both 5 V devices from tables of their own ngspice sweeps. `make tables` (or `tenon-sizer tables`) builds them into `build/tables/`, and every query goes through the class `Table` in `tenon_sizer/gmid/table.py`. Tables are build output and are never committed.

## Grid and storage

| axis | points |
|---|---|
| VGS | 0 to 3.3 V in 25 mV steps (133) |
| VDS | 0.05 to 0.5 V in 50 mV steps, then 0.75 to 3.25 V in 0.25 V steps (21) |
| VSB | 0, 0.4, 0.8, 1.2 V |
| L | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8, 12, 16, 20 um |
| finger width | 0.42 and 2 um |
| corner, temperature | tt, ss, ff, sf, fs at -40, 27 and 125 C |

Each point holds id, gm, gds, gmbs, vth, vdsat, cgg, cgs, cgd and cdd of one finger. For the pfet the axes are VSG, VSD and VBS and every value is a magnitude. A separate `.noise` pass at VDS = 1 V and VSB = 0 gives the thermal and flicker densities of the drain current at 1 kHz on a 0.1 V VGS grid. It found no negative thermal noise at that bias. The kit's negative value appears only deep in triode (W 5 um, L 0.5 um, VGS 3.3 V at VDS 0.05 V), where the builder stores NaN with a flag.

There is one float32 `.npz` per device, corner and temperature, 30 in all, with a manifest of the kit's model digest, the grid, the ngspice version and a digest per file. An unchanged manifest skips the build, and a damaged file stops the command until `--force` rebuilds it. The mantissas are cut to 12 bits before compression (at most 2.4e-4 relative), because two finger widths with full mantissas take 333 MB against a limit of 200 MB. The set is 161 MB.

One ngspice process per device and corner loads the models once and runs all three temperatures, four VSB values, 13 lengths and both widths. On this machine the set took 52 s with 8 workers and 125 s with 2. `make bench-tables` builds the same grid with one model load per corner and temperature: with 2 workers that took 197 s against 107 s for ours in the same run (1.84 times), and with 8 workers 54.5 s against 59.9 s, where the finer split keeps all cores busy.

## Interpolation

ln(ID) and gm/ID are interpolated against VGS with a monotone cubic, which is exact in weak inversion. gds and gmbs are read as logarithms of their ratios to ID, and the other quantities linearly. Between VDS points the blend is linear. Between VSB rows it is linear too, but each row is read at the same VGS - vth, because VSB acts mainly as a threshold shift. Lengths and finger widths are never interpolated, and a query off the grid is an error.

A device is sized on the widest tabled finger not wider than itself and split into equal fingers no narrower than that, so a finger is scaled up from the table by less than two.

## Accuracy

`tenon-sizer tables --check` (and `tests/test_gmid_accuracy.py`) runs ngspice operating points on a fixed grid and compares id, gm and gds with the tables. The grid holds both devices at tt 27 C, ss 125 C and ff -40 C: off-grid biases from weak to strong inversion at tabled widths and lengths, two-finger devices, untabled finger widths (1, 3 and 5 um), untabled lengths (9 and 18 um) and a stack of three 0.42/20 devices.

| kind | within 10% |
|---|---|
| off-grid bias, tabled width and length | 3751 of 4032 |
| two fingers | 36 of 36 |
| untabled finger width | 296 of 486 |
| untabled length | 6 of 108 |
| triode stack | 12 of 12 |

Of all 4674 figures, 87.7% lie within 10% and 77.2% within 5%. The misses are listed in `tests/cases/gmid_misses.txt`, and a new one fails the check. The widths were chosen by this check. With 1 and 5 um the untabled 0.42 um finger, which the design uses most, was off by up to 67%, and with 0.42 and 5 um the 2 and 3 um fingers scaled from 0.42 um missed two figures in three. With 0.42 and 2 um the misses are 94 of 162 figures at 1 um (scaled from 0.42 um), 62 at 5 um and 34 at 3 um (scaled from 2 um).

Each table must show its own low-VGS plateau of gm/ID, within 3% of the greatest gm/ID over the two lowest decades of ID, on one saturated curve per width and length. 68 of the 780 curves have none. They are nfets of L 1.5 to 6 um whose gm/ID is greatest at VGS = 0 or 25 mV, with femtoamps to tens of picoamps of drain current, so their plateau lies below the table's VGS range. They are listed in `tests/cases/gmid_plateau_misses.txt`.

The figures above come from the build and check of the commit that added this note.

## Queries

`tenon-sizer device nfet --gm 1.3u --gmid 5 --l 12 --vds 1 --vsb 0.2 --corner all` sizes one device at all fifteen points. `doc/gmid_sizing.md`, written by `python3 -m tenon_sizer.gmid.report`, answers one question per transconductor device group as the starting point of the transconductor's sizing study.
