# RC extraction

The sign-off simulates the project's own extraction of every cell, named by `extracted = "build/rc/CELL.spice"` in `signoff/biquad.toml`. Each netlist holds Magic's devices, the capacitors of Magic's lumped extraction and the wire resistors of Magic's resistance extraction that are left once every resistor under 200 ohm is shorted. The sign-off accepts a netlist only when it matches the schematic and holds at least half of the wiring capacitance that its own Magic run finds. Ours holds all of it, because the capacitors are Magic's.

The netlists are written by `tenon_sizer/layout/resistance.py`. The layout step (`python3 -m tenon_sizer.cli layout biquad`) runs it after the GDS, so the sign-off's fault builds get fresh netlists too. `make rc` runs it again before `extract`, `signoff` and `mc300` in case a schematic changed after the layout. A cell is extracted again only when its GDS (without the dates in its header), the schematics or the module change; the digest is kept in `build/rc/CELL.digest`.

## Method

For each cell:

- KLayout flattens `build/gds/CELL.gds` and keeps only the top cell's texts, which name the ports and the probed inner nets (srcp and srcn in the transconductors).
- One Magic session extracts the flat cell with lumped resistance and coupling capacitance. `ext2spice lvs` writes it with capacitors (`lumped.spice`) and without (`lvs.spice`). Then `extresist simplify off`, `extresist all` and `ext2spice extresist on` write the resistor networks (`wired.spice`).
- netgen matches `lvs.spice` with the schematic (all of `build/netlist`, with the labelled inner nets added as pins so that the halves of a differential cell cannot swap), and `matching node` gives every Magic node its schematic net. A net inside an instance, `transconductor:GM1/f1` in netgen's terms, is named `xgm1_f1`, as the sign-off names it. Shorted dummy devices are left out of the match only.
- Resistors under the tolerance are shorted. Nodes that are neither a device terminal nor a net's own node are then removed by star-mesh steps of up to eight branches, which are exact, and both steps repeat until nothing changes. A net's other pieces keep the names `NET__tN` and `NET__nN`, as in the sign-off's own "rc" netlists.
- The capacitors come from the lumped extraction and sit on each net's own node, so that each coupling capacitor is counted once. Magic keeps an unlabelled net's name only on its capacitors, so one of the net's pieces takes that name.
- The netlist must have the schematic's ports in order and at least one wire resistor, or the step fails.

The CMFB and booster loop benches open the loop at device terminals, and the noise bench groups devices by their nets. These read a piece `NET__tN` as the net `NET`, which also lets them run on the sign-off's "rc" netlists.

## Tolerance

Magic 8.3.629 cannot set the tolerance for us:

- `extresist tolerance` changed nothing. On the transconductor, 0.01, 1, 10 and 100 all gave 24,043 resistors (only the 13 labelled nets without `extresist all`).
- `extresist threshold` acts through Magic's own simplification, unevenly. It gave 21,299 resistors at 1 ohm, 17,515 at 10 ohm, 11,793 at 100 ohm and 11,544 at 1 kohm, where vss was left out but vdd kept whole.

So the tolerance is applied after Magic. Most of Magic's resistors are supply and tap contacts of about 600 ohm each, tens to hundreds in parallel. After the star-mesh steps their combinations fall under 100 ohm, and the count drops sharply between 30 and 100 ohm:

| tolerance (ohm) | transconductor | biquad |
|---|---|---|
| 10 | 4,915 | 34,136 |
| 30 | 3,100 | 23,536 |
| 100 | 60 | 567 |
| 200 | 43 | 405 |
| 500 | 12 | 81 |
| 1,000 | 0 | 0 |

We chose 200 ohm, twice that knee. What is left sits on the supplies, the bias lines vbn and vbp, the CMFB lines, the bias generator's mirror nodes and the transconductors' divider nodes, 200 ohm to a few kilohm each, with the links of up to a few megohm that the star-mesh steps leave between device terminals. The nodes of the filter sit at tens of kilohms and more with femtofarads to picofarads, so no wire left out moves a pole in any bench's band.

## Resistor counts and times

Magic's extraction succeeds on all five cells, so every cell uses its own netlist. Magic numbers the pieces of a net differently from run to run, and the reduction follows that order, so a count can move by a few resistors between runs (404 to 405 on the biquad, 73 to 77 on the bias generator). The times come from this machine, one core per process, with other jobs sharing it, so they spread by about 20%.

| cell | Magic's resistors | sign-off "rc" | ours at 200 ohm | our capacitors |
|---|---|---|---|---|
| transconductor | 24,803 | 4,497 | 43 | 200 |
| transconductor_q | 26,955 | 4,812 | 57 | 217 |
| cmfb | 25,700 | 601 | 58 | 121 |
| bias_generator | 29,854 | 1,995 | 73 | 113 |
| biquad | 193,366 | 20,766 | 405 | 1,256 |

| step at tt | C only | sign-off "rc" | ours |
|---|---|---|---|
| extraction of the five cells | 9 s (`signoff extract`) | 79 s (`signoff extract`) | 110 to 115 s (`make rc`), 79 to 90 s of it on the biquad |
| biquad_ac (12 AC sweeps, the 8 kHz search and the kick) | 39 to 47 s | 29 min | 46 to 49 s |
| biquad_cmfb | 62 to 69 s | over 30 min, stopped by the sign-off | 70 to 77 s |
| biquad_boost | 22 s | 21 min | 23 s |
| startup | 15 s | 12 min | 16 s |
| biquad_swing | 25 s | 20 min | 29 s |
| biquad_noise | 24 s | 27 min | 25 s |
| transconductor_ac | 5 s | 47 s | 7 s |
| transconductor_thd | 13 s | 3.5 min | 17 s |
| mismatch, 3 samples | 18 s | 9 min | 19 s |
| mismatch_ends, 3 samples | 20 s | 13 min | 21 s |
| mismatch, 30 samples | 95 s | not run | 93 to 123 s |
| mismatch_ends, 30 samples | 105 s | not run | 111 to 115 s |

Each run of the sign-off's "rc" includes its own extraction of about 80 s. Where a range is given, the bench ran more than once, twice of them back to back on one core. Ours costs about 2 minutes more in the layout step and in each fault build that changes a layout, and its benches run within 15% of C only.

## Figures at tt

The table gives each row's worst figure at tt. C only is the sign-off's own extraction, as used before this change. Sign-off "rc" is a copy of the configuration with `parasitics = "rc"` on every cell, and ours is `signoff/biquad.toml` as committed. Rows with samples ran the same seeds in all three. The sign-off's "rc" takes two to four minutes a sample, so those rows were compared over the first three samples, and C only and ours also over all 30. The rows of mismatch_ends belong to ff_cold and ss_hot in the sign-off and ran here at tt.

| row | C only | sign-off "rc" | ours |
|---|---|---|---|
| tuning_ratio | 7.7138 | 7.6621 | 7.6604 |
| f0_min | 2478.9 Hz | 2483.2 Hz | 2480.7 Hz |
| f0_max | 19122 Hz | 19026 Hz | 19003 Hz |
| q_at_8k | 2.8571 | 2.8589 | 2.8628 |
| thd | 0.55778 % | 0.55799 % | 0.55798 % |
| supply_current | 3.9208 uA | 3.9037 uA | 3.9068 uA |
| dc_gain | 81.975 dB | 81.988 dB | 81.991 dB |
| integrator_phase | -90.725 deg | -90.727 deg | -90.727 deg |
| k_ratio | 1.5574 | 1.5573 | 1.5573 |
| f0_sigma (sigma/mean, 30 samples) | 0.019843 | not run | 0.019827 |
| f0_sigma (sigma/mean, 3 samples) | 0.02606 | 0.025998 | 0.02602 |
| input_noise | 1455.4 uV rms | 1454.1 uV rms | 1453.8 uV rms |
| area | 75,318 um2 | 75,318 um2 | 75,318 um2 |
| gmi_textbook | 0.88003 | 0.88008 | 0.88008 |
| thd_at_f0 | 0.072966 % | 0.073305 % | 0.072764 % |
| startup | 1 | 1 | 1 |
| decay | 0.10714 | 0.10731 | 0.10764 |
| cmfb_phase_margin | 60.58 deg | timed out after 30 min | 60.489 deg |
| cm_settling | 13.841 us | timed out after 30 min | 13.893 us |
| boost_phase_margin | 54.203 deg | 54.262 deg | 54.214 deg |
| node_offset (every sample, 30 samples) | 380.84 mV | not run | 377.95 mV |
| node_offset (every sample, 3 samples) | 380.84 mV | 377.42 mV | 377.95 mV |
| startup_settled | 1 | 1 | 1 |
| f0_min_spread (3sigma, 30 samples at tt) | 2795.6 Hz | not run | 2795 Hz |
| f0_min_spread (3sigma, 3 samples at tt) | 2712.5 Hz | 2714.1 Hz | 2712.1 Hz |
| f0_max_spread (3sigma, 30 samples at tt) | 16492 Hz | not run | 16401 Hz |
| f0_max_spread (3sigma, 3 samples at tt) | 16474 Hz | 16386 Hz | 16363 Hz |
| supply_spread (3sigma, 30 samples at tt) | 4.5323 uA | not run | 4.5169 uA |
| supply_spread (3sigma, 3 samples at tt) | 5.0032 uA | 4.9817 uA | 4.9866 uA |
| q_spread (3sigma, 30 samples) | 2.8065 | not run | 2.8118 |
| q_spread (3sigma, 3 samples) | 2.7783 | 2.7799 | 2.7832 |
| cm_offset_spread (3sigma, 30 samples) | -126.16 mV | not run | -126.09 mV |
| cm_offset_spread (3sigma, 3 samples) | 168.12 mV | 168.01 mV | 168.01 mV |

Against the sign-off's "rc", ours holds f0 at the ends of the range within 0.12%, Q at 8 kHz within +0.14%, the supply current within +0.08% and the decay within +0.3%, where C only is off by up to -0.67% (tuning ratio). Every transconductor row, the booster's margin, the noise and the mismatch rows agree to 0.2% or better. THD at f0 is the loosest, 0.0728% against 0.0733%, with C only between them. The sign-off's "rc" gives no CMFB rows, because the bench does not finish within the sign-off's 30 minutes.

The figures were made with `signoff sim CONFIG BENCH --corner tt`, and `--samples 3` for the three-sample columns, where CONFIG is `build/compare/c_only.toml` (the committed configuration without the `extracted` lines), `build/compare/full_rc.toml` or `signoff/biquad.toml`. Area is the layout's and does not depend on the extraction.

## Every row on the one-column layout

After the cells were narrowed and the floorplan became one column, the whole sign-off ran twice on the same layout: once on the sign-off's capacitance-only extraction (commit 88e8e4f, before the `extracted` lines) and once on the RC netlists above (commit efb6c0c). Each figure is the row's worst over its corners, as the sign-off prints it. Both runs used `signoff run signoff/biquad.toml -j 5` on five cores of this machine.

| row | C only | ours (RC) |
|---|---|---|
| tuning_ratio | 4.5171 at fs | 4.4970 at fs |
| f0_min | 7263.6 Hz at ff_cold | 7261.7 Hz at ff_cold |
| f0_max | 10332 Hz at ss_hot | 10298 Hz at ss_hot |
| q_at_8k | 3.0128 at ss_hot | 3.0158 at ss_hot |
| thd | 0.6645% at sf | 0.6631% at sf |
| supply_current | 7.5260 uA at ff_cold | 7.4838 uA at ff_cold |
| dc_gain | 70.851 dB at ss_hot | 70.873 dB at ss_hot |
| integrator_phase | -91.199 deg at ss_hot | -91.201 deg at ss_hot |
| k_ratio | 1.6683 at ff_cold | 1.6676 at ff_cold |
| decay | 0.12049 at ss_hot | 0.12076 at ss_hot |
| cmfb_phase_margin | 57.47 deg at ff_cold | 57.39 deg at ff_cold |
| cm_settling | 36.73 us at ss_hot | 36.80 us at ss_hot |
| boost_phase_margin | 49.55 deg at sf | 49.56 deg at sf |
| node_offset | 1527 mV, 20 of 30 over (missed) | 1529 mV, 20 of 30 over (missed) |
| startup_settled | 1 | 1 |
| f0_min_spread | 7883 Hz | 7874 Hz |
| f0_max_spread | no figure, 5 of 30 without a response | no figure, 5 of 30 without a response |
| supply_spread | 8.934 uA | 8.888 uA |
| q_spread (low end) | 2.7839 | 2.7891 |
| cm_offset_spread | -102.5 to 93.0 mV (missed) | -102.4 to 92.9 mV (missed) |
| f0_sigma (stretch) | 2.132% (missed) | 2.130% (missed) |
| input_noise (stretch) | 1452.6 uV rms | 1451.0 uV rms |
| thd_at_f0 (stretch) | 0.1295% | 0.1297% |
| area (stretch) | 53,235 um2 | 53,235 um2 |

The two extractions pass and miss the same rows. The largest move is the top of the range at ss_hot, -0.33%, and the supply current at ff_cold, -0.56%. Both runs are of the layout before the booster's output clamp, which was not compared this way.

| step of the run | C only | ours (RC) |
|---|---|---|
| spec | 320 s | 304 s |
| faults | 221 s | 313 s |
| whole run | 9.0 min | 10.3 min |

The faults take longer because every fault build that changes a layout extracts the RC netlists again. In the two guard faults the guard ring's removal splits the substrate, so netgen cannot match the cell and the layout step leaves that cell without an RC netlist; those faults are judged by the guard check alone.
