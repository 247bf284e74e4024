# Sizing step

`tenon-sizer size specs/biquad.toml` writes `designs/biquad.json` from the specification and the gm/ID tables. It sizes the transconductor, the bias generator and the CMFB cell at tt, 27 C and 3.3 V, then runs a table model of the cells at all fifteen (corner, temperature) points and stops with one line naming the figure if the current budget, the tuning range, the Q ratio, the K window or a sink's saturation cannot be met. It writes the budget to `build/size/budget.csv` and, unless `--no-operating-point` is given, compares its predictions with an ngspice operating point of the generated netlists.

The design file is generated. Its first keys name the command and a sha256 of the table set's build inputs (the manifest without its per-file digests, which change with the archives' timestamps). `tests/test_sizing.py` reruns the step and requires the committed file byte for byte. A failing run writes nothing, and the file is written under a temporary name and renamed.

Every figure below comes from the run of `tenon-sizer size specs/biquad.toml` that wrote the committed design (tables digest `05a9c484`, declared control -1.45 to 1.3 V), unless it names a sign-off run.

## Table model

Each device is read from the table of the widest tabled finger under its own finger (0.42 or 2 um) and scaled by width. A series chain of n devices of length L is read as one device of length nL, which must be tabled or a whole multiple of a tabled length (the pair, 2 x 10 um, is read at 20 um, and the generator's units, 6 x 10 um, at 20 um with a third of the current). A triode device with no DC current (degeneration, divider) is read as 2 ID/VDS - gds at the lowest tabled VDS, exact for a square-law device at VDS = 0. Every node of such a chain sits at one voltage, so the chain's resistance is the sum of its devices'. Gates on vdd reach 3.6 V, above the tables' 3.3 V, and there the conductance is carried on linearly from the last 100 mV. Sources above the last tabled VSB row (1.2 V, the level shifter at 1.9 V) take a threshold shift from a body-effect law fitted to the rows' thresholds.

The bias generator is solved as VGS(MA) = VGS(MB) + I/g(replica). The cell is solved as a fixed point of its node voltages: the pair's source from the tail current, the fold node from the level shifter (ls1 = vdd - VSG21, f1 = ls1 + VGS29), the fold's excess over the V-I stage through the pfet cascode, and the nfet cascode's node from its booster. K = g3/gm, eta = gmb/gm and gmi = g3/(1 + K + eta) for each side, alpha = g5/(g5 + g6) and Gm = alpha gmi/2.

## Sizing rules

| group | rule | reason |
|---|---|---|
| input pair | 0.42 um, two series halves, L 20 um in all; its current is the least at which this keeps gm/ID at 3.65 /V at tt (0.25 uA) | the first cell's pair at 3.6 /V kept THD under 0.77% at five corners |
| degeneration | chain of tabled lengths of 0.42 um devices nearest K times gm, K chosen so that the fifteen points' K is centred in 1.25 to 1.75 | K window of the specification |
| generator units | three pair units in series (6 x 0.42/10), multiplied branch two in parallel | a branch carries a third of the pair's current at the pair's current density, so K stays a ratio of sizes |
| replica | chain of tabled lengths that puts the branches at the pair's current over three, corrected for the tails' own VDS | |
| mirrors | masters 3/8 um at the branch current; tails and bypasses three fingers of it | |
| fold and sink | 0.45 of the pair's current at L 12 um | THD at the top of the range at sf (0.4 gave 5.4%); 20 um pushed the extracted phase past -91.5 deg |
| boost loads | 0.22 (pfet boost) and 0.08 (nfet boost) of the pair's current, L 8 um or longer where 0.42 um carries too much | the pfet boost's current sets both its loop's speed and the fold node's level |
| level shifter | 0.06 of the pair's current; 5 um fingers at L 0.8 um, their count from the tables for the fold node 0.30 V under vdd at tt | 0.04 gave -91.54 deg at fs after extraction; 2 um fingers moved the fold node 50 to 65 mV nearer vdd at fs in ngspice |
| divider | pass 0.42/16, dump five times wider | L 16 um halved the first cell's phase lag |
| cascodes, boosters | 2/4 um, pfet boost 0.42/20, nfet boost 4/1 | first cell |
| GmQ and Gm1 | the transconductor with three matched pass units, one to the fold node and two to the dump, and the dump tripled | Gm/3 from matched units, so Q = 3 sqrt(C1/C2) |
| CMFB sense pairs | 0.42 um, eight 20 um devices in series | four let node A's common mode fall 56 mV at 1 Vpp at ff_cold (biquad_ac), eight 21 mV |
| CMFB tails | 0.09 of the pair's current each, mirrored from the generator at L 8 um | about 0.09 uA for the cell at tt |
| CMFB loads and mirrors | 0.42/8 um | 20 um loads put the mirror poles near the loop's unity gain and left 38 to 44 deg at node B |
| CMFB capacitors | seven Miller units from each output to cmfb, six hold units from cmfb to vss, of the integrating capacitor's unit | five and fourteen left 45 to 52 deg at node B in biquad_cmfb, seven and six at least 57.5 deg at five corners |
| capacitors | each capacitor two antiparallel halves of whole units; for each C2 half count from 10 to 20 the C1 count and the unit side are solved together, and the pair that holds Q closest at tt is kept | Q = 3 sqrt(C1/C2); node A's extra cell outputs and input take the place of C1 units |
| unit side | centres 8 kHz between the range's ends on a log scale at all fifteen points, with the model's f0 at the bottom of the range read 15% higher | the model reads the bottom 13% under biquad_ac at ff_cold and the top 3 to 6% under it |

Three rules (fold length, level shifter fingers and share) were set by extracted simulation of the cells this step wrote, because the tables, made at 0.42 and 2 um fingers, do not hold the model's width bins well enough to place the fold node within 50 mV at fs.

## Current budget

The budget is the schematic operating point of the model. Each CMFB cell takes its two tails and the two mirrored branches of its output stage. The target is 8 uA at ff_cold.

| part | branch | tt (nA) | ff_cold (nA) |
|---|---|---|---|
| each of four transconductors | V-I stage (M1, M9, M15), both sides | 501 | 945 |
| | fold and sink (M17, M11, M13, M19) | 189 | 367 |
| | pfet boost (M21, M23) | 110 | 255 |
| | nfet boost (M25, M27) | 40 | 70 |
| | level shifter (M29, M31) | 30 | 70 |
| bias generator | three branches | 245 | 467 |
| each of two CMFB cells | tails and output stage | 89 | 206 |
| biquad | total | 3904 | 7704 |

Three levers of the plan were taken. The V-I stage runs at 0.25 uA a side with the pair lengthened from 18 to 20 um (about 0.06 uA a cell). The generator's branches run at a third of the pair's current, mirrored up by three fingers (0.79 uA of the first generator at tt down to 0.25 uA, the largest single saving). The fold runs at 0.45 of the pair's current and the boosters and level shifter at 0.36 in all (0.19 uA a cell). Gm1 and GmQ keep the full V-I stage and take a third of its signal current through the split pass group, so they cost as much as Gm2 and Gm3. biquad_ac measures 3.88 uA at tt and 7.48 uA at ff_cold on the biquad's schematic (doc/biquad.md), 0.6% and 3% under the model. An ngspice operating point of the schematic puts one CMFB cell at 80 nA at tt, 10% under the model's 89 nA.

## Tuning range

The declared control is vc from -1.45 to 1.3 V about 0.8 V. The step prints f0 of the biquad at both ends at every point, with the capacitor's corner (high at ss, low at ff), each node's device capacitance from the tables, the CMFB's Miller units and sense gates, and each node's wiring from the biquad's extraction (below). C1:C2 = 2 x 10 : 2 x 13 units of 3.45 um (25.9 fF typical).

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.00 to 27.8 kHz (9.2:1) | 2.41 to 17.8 (7.4:1) | 1.82 to 10.8 (5.9:1) |
| ss, 3.0 V, high C | 0.60 to 28.9 (48:1) | 0.63 to 17.9 (28:1) | 0.59 to 10.3 (18:1) |
| ff, 3.6 V, low C | 6.71 to 33.3 (5.0:1) | 5.06 to 21.8 (4.3:1) | 3.59 to 13.4 (3.7:1) |
| sf | 0.12 to 61.0 (512:1) | 0.43 to 36.3 (85:1) | 0.74 to 18.1 (25:1) |
| fs | 4.92 to 19.2 (3.9:1) | 3.54 to 13.1 (3.7:1) | 2.41 to 8.45 (3.5:1) |

The model's tightest ends are the top at fs, 125 C (6% above 8 kHz, a point that no sign-off corner runs) and the bottom at ff, -40 C, which is ff_cold (with its 15% allowance). biquad_ac on the extracted biquad reads 7.37 kHz at the bottom at ff_cold and 10.6 kHz at the top at ss_hot, and 2.44 to 18.2 kHz at tt against the model's 2.41 to 17.8 (signoff run, doc/biquad.md). The range cannot be widened. At -1.5 V the pass device of sf turns off (the extracted cell's gain fell to 28 dB), and at 1.35 V sf's THD rose to 1.7%.

### Node wiring

The wiring of each node comes from the biquad's extraction, read by `tenon_sizer.measure.wiring` (`doc/biquad_layout.md`). It is kept in the rules as one side's capacitance to every other net, the mean of the two sides (177.9 fF at node A, 128.2 fF at node B), and the capacitance between the sides (55.9 and 58.3 fF), which adds to the floating capacitor in full. The first cell's wiring estimate that the step used before the layout existed (11.4 fF on an output, 9.9 fF on an input) is replaced by these figures. The bench capacitor of transconductor_ac is C2 with its wiring (19.8 um square), so the cell is judged against the capacitance it drives in the biquad.

A second simulation checks the model's Gm (`tests/test_sizing.py`, one cell with its outputs held at vcm, tt) at the two ends and the middle of the range within 10%.

## Q budget

The step prints each term at the 8 kHz control at every point. The unit counts are chosen for the extracted biquad, so three terms act together at tt: the unit ratio, node A's extra device, CMFB and wiring load, and a measured excess of the extraction. The last is the extracted biquad's q_8k at tt over the step's own Q with the wiring counted, 3.009 against 2.915 with C1 at 2 x 11 units (signoff run on commit a0f818b), and is put down to lag at the cells' own parasitic nodes that the table model does not see.

Several pairs of half counts land within a few hundredths of a percent of the target, and which is nearest turns on the last digit of the wiring. The step therefore takes the smallest array among the pairs within half the ratio tolerance (0.25%), and the nearest pair only when none is that close.

| term | model at tt 27 C |
|---|---|
| unit counts 10:13 | -8.83% |
| node A's extra load | +6.45% |
| extraction's excess | +3.20% |
| phase lag, 0.081 deg per integrator | +0.82% |
| finite gain, 77 dB modelled | -0.16% |
| sum | +1.49% |

The ratio check multiplies the first three, +0.16% at tt. biquad_ac reads q_8k from 2.852 (ff_cold) to 3.026 (ss_hot) on the extracted biquad at five corners, 2.912 at tt. The model's phase lag (the boost loop's single pole) is 0.04 to 0.14 deg at 8 kHz. The extracted transconductor bench measured 0.19 to 0.76 deg at 8 kHz at the top of the range, about five times the model.

## Headroom

Every tail and sink is checked in saturation (VDS at least the table's vdsat) at all fifteen points and at 3.0 and 3.6 V, with the inputs at vcm - 0.05 V +- 0.25 V. The low side's source is solved with the degeneration carrying the difference of the pair's currents. The least margins are the tail at fs, -40 C, 3.6 V (0.114 V against 0.069 V) and the sink at sf, 125 C, 3.0 V (0.293 against 0.077 V). The pfet sources on the fold node are printed and not gated. The model puts the fold node 40 to 60 mV nearer vdd than ngspice at fs, and at fs -40 and 27 C it starves the fold (marked in the step's output). The extracted cell at fs, 27 C meets every transconductor row (67.7 dB, -91.19 deg, 0.64% THD), so the fold does carry its current there. The fs, -40 C points were not simulated.

## Output offset

The offset current of node B's output stage is the fold and sink threshold mismatch of the kit (8.2 mV um for the nfet and 12 mV um for the pfet) times their gm, for both sides. Over Gm2 it gives node A's differential offset.

| point | alpha at the bottom | 3 sigma at the bottom | 3 sigma at the 8 kHz control |
|---|---|---|---|
| tt 27 C | 0.056 | 0.41 V | 0.12 V |
| ff -40 C | 0.076 | 0.32 V | 0.27 V |
| ss 27 C | 0.022 | 1.03 V | 0.08 V |
| sf -40 C | 0.002 | 13.4 V | 0.20 V |

This does not keep 1 Vpp inside the next cell's linear range at the bottom of the range, which is what the plan asks. The fold and sink sit at the mirrors' gm/ID (about 14 /V), and their headroom (0.1 to 0.3 V) leaves no room for a lower one. The step prints the figure and does not gate it. The mismatch bench measures the offset on the extracted biquad at tt, where the largest of 30 samples is 1492 mV against the 150 mV of the node_offset row (`doc/biquad.md`).

## Operating points

The step runs one transconductor and the generator in ngspice at tt and at ff_cold (the budget's worst corner), with the outputs held at vcm and the sinks on vbn, and prints the predicted ID, gm and gds of one device of each group beside ngspice's. Triode devices compare their conductance only, and series halves their current only. Of 97 figures, 47 differ by more than 10%. They are listed in `tests/cases/sizing_op_misses.txt`, and the test fails on a new one. The V-I stage's currents, the degeneration, the divider, the generator and the level shifter's current agree within 11%. The table model reads the fold's ID 24% high at tt, the pfet cascode's 29% high, the boosters' up to 33% high at ff_cold and the sinks' 16% low, and the output conductances of the tails and bypasses 24 to 31% low. The fold and boosters are mirrored to other lengths and widths than their masters, where the tables' width bins miss ngspice.

## Limits

- The tables hold 0.42 and 2 um fingers only. Mirrors to other widths and lengths and the level shifter's fold node miss ngspice by up to 33% and 60 mV, so three rules were set by extracted simulation and named so above.
- The modelled boost-loop lag is about a fifth of the extracted one.
- The node offset at the bottom of the range is far outside the linear range (above).
- At sf and -40 C the fold carries 0.9 of the peak signal current at the top of the range in the model, so THD there at 1 Vpp is expected above the sign-off corners' figures. That point is not a sign-off corner and was not simulated.

## Mismatch budget

`tenon-sizer size` ends with a mismatch budget of the design it has just sized (`tenon_sizer/sizing/mismatch.py`). It renders the netlists from the design text into `build/size/mismatch`, puts a zero source in series with the gates of one side of each device group, and runs the schematic biquad in ngspice at four points: tt at the control trimmed to 8 kHz (f0, Q, supply and bias current, both nodes' offset and common mode), tt at the bottom of the range (the nodes' offset), ff_cold at the bottom (the range's bottom, supply and bias current) and ss_hot at the top (the range's top). Each point is one ngspice process that starts from the nominal point's node voltages (`wrnodev`, then `.nodeset`) and moves every group in turn by 3 mV (`alter`, `op`, five AC points that a bandpass fit turns into f0 and Q, `destroy all`). A group's threshold sigma is that of the kit for each of its devices, combined as 1/sigma^2 summed over the side's devices (series and parallel units share a shift in proportion to their area). The second side of a p/n pair moves f0, Q, the currents and the common modes as the first and the offsets by the opposite amount, so it counts twice; unpaired devices (the generator, the CMFB's loads and mirrors) count once. The groups' variances add to sigma of each figure. A miss stops the step as the other budgets do, with the figure that misses most and the group that carries most of it; `--mismatch-advisory` prints the misses and writes the design, and `--no-mismatch` skips the budget.

### The kit's mismatch

The budget reads the expressions of both devices from `models_fet.spice` and the constants from `models_global.spice` and evaluates them for each device's W, L and mult with the mismatch switch on, every AGAUSS call a draw of its own; a parameter that is missing or does not parse, a `delvto` without a draw, a draw in an instance parameter other than `delvto`, `deltox` or `mulu0`, or a kit other than sky130 stops the step. In this kit:

- `sky130_fd_pr__nfet_g5v0d10v5`: `swx_vth` holds no mismatch term (it is the corner and process shift only); `delvto` multiplies `swx_vth` by its W/L factor and adds one draw, `sw_mm_vth0 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1) / sqrt(l w mult)`. Sigma of one nfet is 8.2 mV um / sqrt(W L mult). (The ESD nfet and the 1.8 V nfet carry a draw in `swx_vth` as well; the 5 V nfet does not.)
- `sky130_fd_pr__pfet_g5v0d10v5`: one draw, 12 mV um / sqrt(W L mult).
- The `deltox` lines of both are commented out and no other instance parameter draws: the kit models no current-factor mismatch, and the budget's beta sigma is zero.
- The kit divides by `mult`, a parameter of its subcircuit, and an instance line's `m=` is not `mult`: a schematic device with `m=3` is one draw for all three fingers. The extracted biquad, on which the Monte Carlo runs, holds each finger as an instance of its own, so the budget takes a drawn m-finger device as mult = m.

So the existing offset budget's 8.2 mV um for the nfet is the kit's whole threshold mismatch, and none of its figures change.

`tests/test_mismatch_budget.py` checks one device against a Monte Carlo of 200 instances in one ngspice deck, each its own draw, with the kit section's parameters and `MC_MM_SWITCH=1` as signoff's mismatch runs write them (`.option seed=7`, VGS = VDS = 1.5 V, `@m...[vth]` of each instance):

| device | kit, hand | ngspice, 200 draws |
|---|---|---|
| nfet 0.42/10 | 8.2 / sqrt(4.2) = 4.00 mV | 4.00 mV |
| nfet 3/8, `m=3` on one instance | 8.2 / sqrt(24) = 1.67 mV (mult = 1) | 1.64 mV |
| pfet 3/8 | 12 / sqrt(24) = 2.45 mV | 2.60 mV |

A second draw in the nfet's `swx_vth` would have given 7.8 mV for the 0.42/10 device.

### Figures of the committed design

Sigma of each figure, in % of the mean or mV, and the largest share of its variance, for the committed design (generator mirror 3/8 um, design sha256 `c9c94f47`, tables digest `05a9c484`), on which the Monte Carlo reports below were run:

| figure | sigma | largest share |
|---|---|---|
| f0 at the 8 kHz control, tt | 4.62% | generator mirror MP1 57%, MP2 35% |
| Q at 8 kHz, tt | 0.86% | boost p load 21%, tail 20%, generator mirror 29%, divider pass 15% |
| supply current, tt / ff_cold | 16.0% / 15.4% | generator mirror MP1 and MP2 98% |
| bias current, tt / ff_cold | 13.0% / 12.6% | generator mirror MP1 and MP2 98% |
| range bottom, ff_cold | 2.80% | generator masters MP3 and MN3 52%, boost p load 21% |
| range top, ss_hot | 9.82% | generator mirror MP1 and MP2 84% |
| node A / B offset at the bottom, tt | 271 / 485 mV | boost p load 55%, boost p 18%, fold 12%, sink 6%, level shifter sink 7% |
| node A / B offset at the 8 kHz control | 171 / 323 mV | boost p load 63%, boost p 20% |
| node A / B common mode | 28.0 / 28.0 mV | CMFB loads MP1 to MP4 71%, mirrors MN1 and MN2 29% |

The nodes' offset comes from the cells' output stages, but most of it from the boost amplifier of the pfet cascode rather than from the fold and sink. The amplifier's input offset (its load M23, 1.68/8 um and 2.2 mV, and its input M21, 0.42/20) moves the level at which the boost loop holds the fold node, and the divider's conductance turns that shift into output current. The table model's offset budget, which counts the fold and sink only, does not see it. The common mode is set by the CMFB's 0.42/8 loads and mirrors (6.5 and 4.5 mV), which the sense pairs' low gm refers back to the node at 1.8 to 2.4 mV per mV. The sense pairs themselves give 0.2% of it.

Against the targets (`rules.py`, block MISMATCH; means of the range ends and of the supply from the step's own model, the bottom read 15% higher as for the capacitor, and of the common mode from the schematic's operating point, 0.7 mV):

| target | corner | budget | bound | |
|---|---|---|---|---|
| bias current sigma/mean | tt | 13.0% | 4% | missed |
| f0 sigma/mean (stretch, printed) | tt | 4.62% | 2% | missed |
| range bottom, mean + 3 sigma | ff_cold | 8369 Hz (7.72 kHz + 3 x 2.80%) | 8000 Hz | missed |
| range top, mean - 3 sigma | ss_hot | 7245 Hz (10.30 kHz - 3 x 9.82%) | 8000 Hz | missed |
| supply, mean + 3 sigma | ff_cold | 11.26 uA (7.70 uA + 3 x 15.4%) | 10 uA | missed |
| Q sigma/mean | tt | 0.86% | 1.8% | met |
| node A / B offset at the bottom, 3 sigma | tt | 814 / 1456 mV | 150 mV | missed |
| node A / B common mode, mean + 3 sigma | tt | 85 / 85 mV | 50 mV | missed |

With the extracted biquad's 7.37 kHz at the bottom at ff_cold (biquad_ac) in place of the model's, the bottom would read 7.99 kHz and pass; with its 10.6 kHz at the top at ss_hot, the top would read 7.48 kHz and still miss. The step therefore stops on the committed design with `mismatch budget: node B offset at the bottom, 3 sigma is 1456 mV at tt, over 150 mV (boost p load 55% of its variance); 7 more target(s) missed`, so `make size` stops too, and only `tenon-sizer size specs/biquad.toml --mismatch-advisory` rewrites the committed design.

The gate area that each group would need is printed for every target, at the least total area with no group below its area now and each group's variance going as 1/area with its sensitivity held. The bias current needs the generator's mirror MP1 and MP2 at about 295 um2 each (24 now), 567 um2 more in all; the f0 stretch row 326 um2 more, within the area row's 60,000 um2; the supply at ff_cold 68 um2 and the range's top 47 um2, both in the mirror. Held sensitivities flatter a longer mirror, whose gm/ID rises toward weak inversion, so these are lower bounds. The plan's other lever, a larger multiplied-device ratio N in the beta multiplier (a mirror error eps gives about eps/ln N), needs a replica about twice as long as the eight-device chain allows and is not in the budget. The nodes' offset at the bottom needs 25,000 (node A) and 84,000 um2 (node B) more, mostly in the boost loads, the fold and the sinks: area cannot bring it to 150 mV.

### Resizes tried

Two resizes were run through the budget and the extracted benches and are not in the committed design.

- The generator's pfet mirror (MP1 to MP3) at three 2.5/20 um fingers, the cells' W/L at 6.25 times the area. A single device reaches no more at the kit's longest 20 um, and a series chain lifts VSG by its body effect, which every cell's pfet mirror would follow. The budget read 5.47% for the bias current, 2.07% for f0, 8291 Hz at the bottom, 8795 Hz at the top and 9.31 uA of supply. 30 samples at ff_cold put the supply at 8.61 uA (mean + 3 sigma), and 300 at tt put f0 at 3.29% and the supply at 6.53%. But the sign-off run of that design failed three binding rows of the transconductor: thd 23.9% at sf and 6.9% at ss_hot, k_ratio 9.0 at sf, both at low control, and integrator_phase -91.73 deg at fs. The 20 um master sets vbp about 6% lower in current for the cells' 8 um bypass devices than the 8 um master did (238 against 253 nA at tt in an ngspice operating point of the schematic), which the tables did not predict. We read the failures as the bypass carrying less than the pair's tail, so that the divider must carry the rest, which at low control it cannot, and the pair's drains fall. That reading fits the failures being at low control, but it was not traced device by device. At ss_hot, 21 of 30 samples had no response at the bottom of the range, against 10 of 30 before.
- The boost loads M23 and M24 and the level shifters' sinks M31 and M32 at 20 um, about 7 times their area at nearly their W/L. The budget read 696 / 1232 mV of offset at the bottom (from 876 / 1564 mV on the enlarged mirror), with M21 then the largest share, and the step's model moved the capacitor unit from 3.45 to 3.6 um, which would shift every nominal row. The offset stays five to eight times over its row.

### Against the Monte Carlo

Each sigma against the Monte Carlo of the extracted biquad at tt: `make mc300` (doc/monte_carlo.md), the sign-off run's 30 samples (doc/biquad.md) and, for the nodes' own offsets and the common modes, `signoff sim signoff/biquad.toml mismatch --corner tt --samples 30` (the sign-off's seeds; its f0, Q, supply and node offset agree with the sign-off run's table to the digit). The node offset of the reports is the larger |offset| of the two nodes; its rms, sqrt(mean^2 + sigma^2), stands for the larger node's sigma. The figures are held in `tests/cases/mismatch_budget_mc.txt`.

| figure | budget | 300 samples | 30 samples |
|---|---|---|---|
| f0 sigma/mean | 4.62% | 6.61% (-30.1%, miss) | 6.41% (-28%) |
| Q sigma/mean | 0.86% | 3.82% (-77%, miss) | 2.99% (-71%, miss) |
| supply sigma/mean | 16.0% | 15.2% (+5%) | 15.3% (+5%) |
| larger node's offset at the bottom | 485 mV | 667 mV rms (-27%) | 588 mV rms (-18%) |
| node A offset at the bottom | 271 mV | | 322 mV (-16%) |
| node B offset at the bottom | 485 mV | | 560 mV (-13%) |
| node A common mode | 28.0 mV | | 34.3 mV (-18%) |
| node B common mode | 28.0 mV | | 29.5 mV (-5%) |
| supply sigma/mean at ff_cold | 15.4% | | 12% (plan's 30 samples, +28%) |
| range bottom sigma/mean at ff_cold | 2.80% | | 4.1% (plan's 30 samples, -32%, miss) |

The misses:

- Q: the budget is linear and the Monte Carlo's Q spread is mostly second order in the nodes' offset. Over the 30 samples ln Q regresses on the squares of the two nodes' offsets at the bottom (correlation of Q with node B's offset squared -0.83), and the residual spread is 1.5% against 3.0% in all; the budget's 0.86% is the first-order part. A node held 300 mV off centre moves the next cell's pair and divider off their operating point, and an offset current at node A near Gm3's full scale compresses Gm3 (M2 in `doc/design_review.rst`). The Q target at 1.8% therefore rests on the nodes' offset as much as on the cells' matching.
- f0: the same term. Over the 30 samples ln f0 regresses on ln idd with a slope of 0.38 and leaves 2.5%; adding the offsets' squares leaves 1.7%. The budget's part of the cells is 0.6%, and its bias-driven part (4.58%) reads the Monte Carlo's (0.38 x 15.3% = 5.8%) 21% low, as the generator's own budget did (doc/biquad.md). At 300 samples the budget is 30.1% under, just past the bound.
- The range bottom at ff_cold spreads 2.80% in the budget against the plan's 4.1% from 30 samples, for the same reason: the bottom sits where the offset is largest.

The budget runs the nominal and 91 perturbed points (each group in each cell that holds it) at each of the four points: per group two operating points at tt's 8 kHz control (the `op` and the one the AC analysis solves), one at tt's bottom, two at ff_cold and one at ss_hot, each about 0.1 s of six Newton iterations from the node set. With two ngspice processes the budget took 37 to 59 s in `tests/test_mismatch_budget.py` (machine load 6 to 9 on 8 cores, with sign-off runs beside it) and 63 to 85 s at load 9 with `taskset -c 0,1`; the four decks alone on one core took 29, 13, 25 and 12 s and the three start points (an `op` from nothing, 1 to 3 s each) 7 s.
