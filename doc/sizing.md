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
| generator units | three pair units in series (6 x 0.42/10), multiplied branch four in parallel | a branch carries a third of the pair's current at the pair's current density, so K stays a ratio of sizes; with the reference stack in strong inversion a mirror error eps moves the current by eps/(sqrt(N) - 1), 2.41 eps at N = 2 and eps at N = 4 |
| replica | chain of up to sixteen tabled lengths that puts the branches at the pair's current over three, corrected for the tails' own VDS (twelve devices at N = 4) | |
| mirrors | unit 3/8 um at the branch current; tails and bypasses three fingers of it. The generator's pfet mirror MP1 and MP2 are each two series units of two parallel fingers, four times the unit's gate area at its W/L. The vbn master's pfet MP3 is two series units of four parallel fingers, twice MP1's W/L, and the nfet master MN3 two parallel units at twice the branch current | the mirror's area sets the bias current's spread, and MN3's threshold most of the range bottom's spread at ff_cold; each unit of MN3 at an array's current puts the bypasses at 1.004 of the tails in a schematic operating point (`tests/test_sizing.py`), where two series arrays left 0.943 and two single units 0.955 (read once, outside the repository) |
| fold and sink | 0.45 of the pair's current at L 12 um | THD at the top of the range at sf (0.4 gave 5.4%); 20 um pushed the extracted phase past -91.5 deg |
| pfet cascodes' booster | tail halves 0.16 of the pair's current each at L 16 um; loads 0.09 at L 20 um; pair 8/4 um; sources two series 0.42/20 um; cascodes 4/1 um; gate capacitors 4.5/4.5 um | the sources' VSG less the pair's VGS places the fold node, 0.32 V under vdd at tt in ngspice; loads at 0.12 put it at 0.37 V and took the range's bottom at ss_hot to 311 Hz (`doc/design_review.rst`, D3); the tail halves are wider than 2 um so that the model reads them within 2%; the gate capacitors keep the boost loop's phase margin at 45 deg or more (48.7 deg at worst in the extracted biquad, boost_phase_margin) |
| booster clamp | two diode-connected nfets, antiparallel between the booster's outputs, 0.42/1 um | holds the outputs within a threshold of each other after an overload; at 0.42/4 um the gates added 0.12 to 0.18 deg of integrator lag at the top of the range at -40 C and 3.0 V (extracted); the table model leaves their gates out of the boost pole |
| nfet booster | loads 0.08 of the pair's current, L 8 um or longer where 0.42 um carries too much; 4/1 um common-source stage | first cell |
| divider | pass 0.42/16, dump five times wider | L 16 um halved the first cell's phase lag |
| cascodes | 2/4 um | first cell |
| GmQ and Gm1 | the transconductor with three matched pass units, one to the fold node and two to the dump, and the dump tripled | Gm/3 from matched units, so Q = 3 sqrt(C1/C2) |
| CMFB sense pairs | 0.42 um, eight 20 um devices in series | four let node A's common mode fall 56 mV at 1 Vpp at ff_cold (biquad_ac), eight 21 mV |
| CMFB tails | 0.09 of the pair's current each, mirrored from the generator at L 8 um | about 0.09 uA for the cell at tt |
| CMFB loads and mirrors | 0.42/8 um | 20 um loads put the mirror poles near the loop's unity gain and left 38 to 44 deg at node B; they set the nodes' common mode under mismatch, and 0.84/20 um, which brought it from -144 to 121 mV to -58 to 57 mV, took cm_settling to 45 us at a crossing (Resizes tried) |
| CMFB capacitors | seven Miller units from each output to cmfb, six hold units from cmfb to vss, of the integrating capacitor's unit | five and fourteen left 45 to 52 deg at node B in biquad_cmfb, seven and six at least 57.5 deg at five corners |
| capacitors | each capacitor two antiparallel halves of whole units; for each C2 half count from 10 to 20 the C1 count and the unit side are solved together, and the pair that holds Q closest at tt is kept | Q = 3 sqrt(C1/C2); node A's extra cell outputs and input take the place of C1 units |
| unit side | centres 8 kHz between the range's ends on a log scale at all fifteen points, with the model's f0 at the bottom of the range read 15% higher | the model reads the bottom 13% under biquad_ac at ff_cold and the top 3 to 6% under it |

Two rules (the fold's length and the booster's load share) were set by extracted simulation of the cells this step wrote, because the tables, made at 0.42 and 2 um fingers, do not hold the model's width bins well enough to place the fold node within 50 mV at fs.

## Current budget

The budget is the schematic operating point of the model. Each CMFB cell takes its two tails and the two mirrored branches of its output stage. The target is 8 uA at ff_cold.

| part | branch | tt (nA) | ff_cold (nA) |
|---|---|---|---|
| each of four transconductors | V-I stage (M1, M9, M15), both sides | 505 | 951 |
| | fold and sink (M17, M11, M13, M19) | 194 | 384 |
| | pfet cascodes' booster (M21 to M24, M29 to M33, M36) | 125 | 250 |
| | nfet boost (M25, M27) | 41 | 71 |
| bias generator | three branches, the master's twice | 333 | 632 |
| each of two CMFB cells | tails and output stage | 90 | 207 |
| biquad | total | 3970 | 7674 |

Three levers of the plan were taken. The V-I stage runs at 0.25 uA a side with the pair lengthened from 18 to 20 um (about 0.06 uA a cell). The generator's branches run at a third of the pair's current, mirrored up by three fingers (0.79 uA of the first generator at tt down to 0.25 uA, the largest single saving). The fold runs at 0.45 of the pair's current and the two boosters at 0.33 in all (0.17 uA a cell). Gm1 and GmQ keep the full V-I stage and take a third of its signal current through the split pass group, so they cost as much as Gm2 and Gm3. The generator's master branch carries twice the branch current since MN3 became two units (0.16 uA at ff_cold). biquad_ac measures 3.92 uA at tt on the biquad's schematic, 1.2% under the model (`signoff sim signoff/biquad.toml biquad_ac --corner tt,ff_cold --schematic`). At ff_cold the schematic, which has no wiring, puts the range's bottom above 8 kHz, so its trim stops at the edge of the range and the bench gives no figure there; the extraction reads 7.53 uA, 1.9% under the model (doc/biquad.md). An ngspice operating point of the schematic puts one CMFB cell at 80 nA at tt, 10% under the model's 89 nA.

## Tuning range

The declared control is vc from -1.45 to 1.3 V about 0.8 V. The step prints f0 of the biquad at both ends at every point, with the capacitor's corner (high at ss, low at ff), each node's device capacitance from the tables, the CMFB's Miller units and sense gates, and each node's wiring from the biquad's extraction (below). C1:C2 = 2 x 10 : 2 x 13 units of 3.45 um (25.9 fF typical).

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 2.60 to 30.7 kHz (11.8:1) | 2.44 to 18.3 (7.5:1) | 2.06 to 10.3 (5.0:1) |
| ss, 3.0 V, high C | 0.25 to 35.8 (142:1) | 0.57 to 19.0 (33:1) | 0.77 to 9.26 (12:1) |
| ff, 3.6 V, low C | 6.53 to 34.9 (5.3:1) | 5.23 to 22.0 (4.2:1) | 3.91 to 13.1 (3.3:1) |
| sf | 0.18 to 61.0 (339:1) | 0.76 to 32.3 (42:1) | 1.26 to 14.5 (12:1) |
| fs | 4.38 to 21.4 (4.9:1) | 3.41 to 13.9 (4.1:1) | 2.52 to 8.51 (3.4:1) |

The model's tightest ends are the top at fs, 125 C (6.4% above 8 kHz, a point that no sign-off corner runs) and the bottom at ff, -40 C, which is ff_cold (with its 15% allowance). biquad_ac on the extracted biquad reads 7.31 kHz at the bottom at ff_cold and 10.34 kHz at the top at ss_hot, and 2.48 to 19.1 kHz at tt against the model's 2.44 to 18.3 (signoff run, doc/biquad.md). The range cannot be widened. On an earlier design, at -1.5 V the pass device of sf turned off (the extracted cell's gain fell to 28 dB), and at 1.35 V sf's THD rose to 1.7%.

### Node wiring

The wiring of each node comes from the biquad's extraction, read by `tenon_sizer.measure.wiring` (`doc/biquad_layout.md`). It is kept in the rules as one side's capacitance to every other net, the mean of the two sides (177.9 fF at node A, 128.2 fF at node B), and the capacitance between the sides (55.9 and 58.3 fF), which adds to the floating capacitor in full. The first cell's wiring estimate that the step used before the layout existed (11.4 fF on an output, 9.9 fF on an input) is replaced by these figures. The bench capacitor of transconductor_ac is C2 with its wiring (19.8 um square), so the cell is judged against the capacitance it drives in the biquad.

A second simulation checks the model's Gm (`tests/test_sizing.py`, one cell with its outputs held at vcm, tt) at the two ends and the middle of the range within 10%.

## Q budget

The step prints each term at the 8 kHz control at every point. The unit counts are chosen for the extracted biquad, so three terms act together at tt: the unit ratio, node A's extra device, CMFB and wiring load, and a measured excess of the extraction. The last is the extracted biquad's q_8k at tt over the step's own Q with the wiring counted, 3.009 against 2.915 with C1 at 2 x 11 units (signoff run on commit a0f818b), and is put down to lag at the cells' own parasitic nodes that the table model does not see.

Several pairs of half counts land within a few hundredths of a percent of the target, and which is nearest turns on the last digit of the wiring. The step therefore takes the smallest array among the pairs within half the ratio tolerance (0.25%), and the nearest pair only when none is that close.

| term | model at tt 27 C |
|---|---|
| unit counts 10:13 | -8.83% |
| node A's extra load | +6.26% |
| extraction's excess | +3.20% |
| phase lag, 0.080 deg per integrator | +0.81% |
| finite gain, 77.5 dB modelled | -0.15% |
| sum | +1.28% |

The table above is of the design before the differential booster (unit 3.55 um). On the committed design biquad_ac reads q_8k from 2.823 (ff_cold) to 3.021 (ss_hot) on the extracted biquad at five corners, 2.855 at tt. The model's phase lag (the boost loop's single pole) is 0.04 to 0.14 deg at 8 kHz. The extracted transconductor bench measured 0.19 to 0.76 deg at 8 kHz at the top of the range, about five times the model.

## Headroom

Every tail and sink is checked in saturation (VDS at least the table's vdsat) at all fifteen points and at 3.0 and 3.6 V, with the inputs at vcm - 0.05 V +- 0.25 V. The low side's source is solved with the degeneration carrying the difference of the pair's currents. The least margins are the tail at fs, -40 C, 3.6 V (0.115 V against 0.069 V) and the sink at sf, 125 C, 3.0 V (0.295 against 0.077 V). The pfet sources on the fold node, and the booster's sources and cascodes, are printed and not gated. The model starves the fold at fs, 125 C, 3.6 V (0.070 V against a vdsat of 0.122 V), where ngspice puts the fold node 0.15 to 0.21 V under vdd at fs at 3.0 to 3.6 V and -40 to 125 C (schematic operating points of the committed design). The booster's sources sit at the edge of saturation, -0.035 V of margin at sf, -40 C, 3.6 V, because their VSD is their own VSG less the cascodes' (D6 in `doc/design_review.rst`).

## Output offset

The offset current of node B's output stage is the fold and sink threshold mismatch of the kit (8.2 mV um for the nfet and 12 mV um for the pfet) times their gm, for both sides. Over Gm2 it gives node A's differential offset.

| point | alpha at the bottom | 3 sigma at the bottom | 3 sigma at the 8 kHz control |
|---|---|---|---|
| tt 27 C | 0.056 | 0.40 V | 0.12 V |
| ff -40 C | 0.076 | 0.32 V | 0.27 V |
| ss 27 C | 0.022 | 1.01 V | 0.08 V |
| sf -40 C | 0.002 | 12.7 V | 0.19 V |

This does not keep 1 Vpp inside the next cell's linear range at the bottom of the range, which is what the plan asks. The fold and sink sit at the mirrors' gm/ID (about 14 /V), and their headroom (0.1 to 0.3 V) leaves no room for a lower one. The step prints the figure and does not gate it. The mismatch bench measures the offset on the extracted biquad at tt, where the largest of 30 samples is 782 mV against the 150 mV of the node_offset row (`doc/biquad.md`).

## Operating points

The step runs one transconductor and the generator in ngspice at tt and at ff_cold (the budget's worst corner), with the outputs held at vcm and the sinks on vbn, and prints the predicted ID, gm and gds of one device of each group beside ngspice's. Triode devices compare their conductance only, and series halves their current only. Of 116 figures, 36 differ by more than 10%. They are listed in `tests/cases/sizing_op_misses.txt`, and the test fails on a new one. The V-I stage's currents, the degeneration, the divider, the generator's branches and the currents of the booster's pair and tail agree within 6%. The table model reads the fold's ID 25% high at tt, the booster's loads and cascodes 18% (tt) to 39% (ff_cold) high, the nfet boost's 12% low and the sinks' 11% low, and the output conductances of the bypasses 18 to 41% low. These devices are mirrored to other lengths and widths than their masters, where the tables' width bins miss ngspice.

## Limits

- The tables hold 0.42 and 2 um fingers only. Mirrors to other widths and lengths miss ngspice by up to 39%, so two rules were set by extracted simulation and named so above.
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

Sigma of each figure, in % of the mean or mV, and the largest share of its variance, for the committed design (the pfet cascodes' differential booster with the generator's master branch doubled, design sha256 `70d6e300`, tables digest `05a9c484`), on which the Monte Carlo reports below were run. The figures of the design before it (the same with a single-array MP3 over one unit of MN3, sha256 `6c7f22e4`) stand beside them.

| figure | sigma | before | largest share |
|---|---|---|---|
| f0 at the 8 kHz control, tt | 1.36% | 1.43% | generator mirror MP1 55%, MP2 24%, master MN3 8% |
| Q at 8 kHz, tt | 0.66% | 0.66% | tail 41%, divider pass 27%, mirror MP1 6% |
| supply current, tt / ff_cold | 5.37% / 5.26% | 5.40% / 5.29% | generator mirror MP1 and MP2 94% |
| bias current, tt / ff_cold | 3.77% / 3.80% | 3.77% / 3.80% | generator mirror MP1 and MP2 92%, reference stack 6% |
| range bottom, ff_cold | 2.18% | 2.87% | master MN3 60%, master MP3 15%, bypass 8% |
| range top, ss_hot | 4.63% | 5.10% | mirror MP1 57%, MP2 15%, master MN3 15%, MP3 6% |
| node A / B offset at the bottom, tt | 125 / 221 mV | 125 / 221 mV | fold 55%, sink 36%, boost pair 6% |
| node A / B offset at the 8 kHz control | 53 / 93 mV | 53 / 93 mV | fold 42%, sink 27%, boost pair 20% |
| node A / B common mode | 27.8 / 27.8 mV | 27.8 / 27.8 mV | CMFB loads MP1 to MP4 71%, mirrors MN1 and MN2 29% |

MN3 sets vbn, and with it every tail against the bypasses on vbp, so its threshold moves the range's bottom at ff_cold, where the pass devices sit near their threshold. Two parallel units at twice the branch current halve its threshold variance at the same VGS, and MP3 doubles with it so that each unit of MN3 still carries one array's current. Four units with MP3 four times MP1 put the bottom at 1.73% and the top at 4.37%, but the current budget at 7.999 of its 8 uA at ff_cold, so two were taken.

The differential booster holds the fold nodes to its pair's offset (1.45 mV a side at 8/4 um), so the booster's groups carry 10% of the nodes' offset at the bottom, where the single-ended boosters and their level shifters carried 79%. The fold sources and sinks set the rest: their offset current flows into the node whatever alpha is, while Gm3 falls with alpha, so the offset grows as 1/alpha toward the bottom of the range. The common mode is set by the CMFB's 0.42/8 loads and mirrors (6.5 and 4.5 mV), which the sense pairs' low gm refers back to the node at 1.8 to 2.4 mV per mV. The range's ends spread more than before because the fold node's level now follows the booster's pair and sources, whose VGS and VSG move with the generator's currents (master MN3 and mirror MP1).

Against the targets (`rules.py`, block MISMATCH). The means of the range's ends, of the supply and of Q come from the step's own model, with the bottom read 15% higher as for the capacitor and Q with the Q budget's total at tt (2.952). The common modes' means come from the schematic's operating point.

The rows that the sign-off judges at mean +- 3 sigma of 30 samples (f0_min_spread, f0_max_spread, supply_spread, q_spread and cm_offset_spread) are held at 3.9 sigma. A mean + 3 sigma estimated from 30 samples is itself uncertain by about 0.43 sigma, so a design sized to exactly 3 sigma passes or fails its row with the draw. f0_min_spread read 7993 Hz on the sign-off's draw and 8008 Hz on another. The nodes' offset stays at 3 sigma, because node_offset holds every sample. The 3 sigma column is the same budget at the old count.

| target | corner | budget | at 3 sigma | before | bound | |
|---|---|---|---|---|---|---|
| bias current sigma/mean | ff_cold | 3.80% | | 3.80% | 4% | met |
| f0 sigma/mean (stretch, printed) | tt | 1.36% | | 1.43% | 2% | met |
| range bottom, mean + 3.9 sigma | ff_cold | 8152 Hz | 8004 Hz | 8356 Hz | 8000 Hz | missed |
| range top, mean - 3.9 sigma | ss_hot | 7592 Hz | 7974 Hz | 7417 Hz | 8000 Hz | missed |
| supply, mean + 3.9 sigma | ff_cold | 9.25 uA | 8.89 uA | 9.06 uA | 10 uA | met |
| Q sigma/mean | tt | 0.64% | | 0.66% | 1.8% | met |
| Q, mean -+ 3.9 sigma | tt | 2.869 to 3.015 | | 2.877 to 3.028 | 2.5974 to 3.1746 | met |
| node A / B offset at the bottom, 3 sigma | tt | 375 / 664 mV | | 375 / 664 mV | 150 mV | missed |
| node A / B common mode, mean + 3.9 sigma | tt | 109 / 109 mV | 84 / 84 mV | 109 / 109 mV | 50 mV | missed |

The step therefore still stops on the committed design with `mismatch budget: node B offset at the bottom, 3 sigma is 664 mV at tt, over 150 mV (fold 55% of its variance); 5 more target(s) missed`, so `make size` stops too, and only `tenon-sizer size specs/biquad.toml --mismatch-advisory` rewrites the committed design. These figures are from that command on the committed design (the booster's output clamp with the boost capacitors at 3.42/4 um, which moved the Q budget from 0.66% to 0.64% and the range's ends by 1 and 4 Hz).

The range's ends read from the model's means, which put the bottom 2.8% higher and the top 10% lower than the extraction. On the extracted biquad (biquad_ac) the bottom at ff_cold is 7310 Hz and the top at ss_hot 10345 Hz, which with the budget's sigmas give 7932 and 8477 Hz at 3.9 sigma (7788 and 8908 Hz at 3 sigma), so both ends meet their 3.9 sigma targets on the extraction's means. The sign-off's 30 samples of mismatch_ends read 7780 Hz at the bottom, mean + 3 sigma, with the mean 4.38 sigma under 8000 Hz (3.03 sigma before the master's resize, on another draw), and no figure at the top, because 4 samples have no response at the bottom of the range. The 26 that respond put the top at 8988 Hz, mean - 3 sigma.

The gate area that each group would need is printed for every target, at the least total area with no group below its area now and each group's variance going as 1/area with its sensitivity held. The nodes' offset at the bottom needs tens of thousands of um2 more, nearly all in the fold sources and sinks: area cannot bring it to 150 mV. The budget's shares also set a floor. With the fold sources and sinks taken out entirely, the groups left (the booster's pair, sources and loads, the bypass and the rest, 9% of node B's variance) still give node B 66 mV of sigma at the bottom, 199 mV at 3 sigma. node_offset holds every one of 30 samples, whose largest lies near 2.4 sigma, so it needs node B near 60 mV of sigma, a quarter of today's 221 mV. Every group whose offset current reaches the node without scaling with alpha would have to shrink with the fold sources and sinks.

A circuit in which the output branches' DC current scales with alpha would remove the 1/alpha growth for all of these groups at once, and it would also keep the fold from starving at the top of the range, where the model puts fold over peak at 0.79 at ss, -40 C (D9 in `doc/design_review.rst`). The divider would carry a DC current besides the signal, so that the fold node receives alpha times it, and the sinks would follow a replica of the divider. Two parts of such a change are open and must be worked out before it goes to review:

- The dump's share must return to vss through a node held near the fold nodes' level, or the divider's ratio moves.
- The CMFB can no longer act through the sinks, whose gm would fall with alpha by 20 to 300 times between the top and the bottom of the range over the corners, which the cm_settling row at low control does not allow. A separate actuator at a fixed current would need a gm near 0.3 uS, a seventh of today's sinks, with a second pole near 95 kHz on the node's 0.5 pF, so the CMFB's own gain and compensation would change with it.

### Resizes tried

Each design below was sized by the step with the rules named, run through the budget and, where said, through a whole sign-off run of its extraction. Only the last generator is in the committed design.

- The generator's pfet mirror (MP1 to MP3) at three 2.5/20 um fingers, the cells' W/L at 6.25 times the area (previous session's design). The budget read 5.47% for the bias current, 2.07% for f0, 8291 Hz at the bottom, 8795 Hz at the top and 9.31 uA of supply. 30 samples at ff_cold put the supply at 8.61 uA (mean + 3 sigma), and 300 at tt put f0 at 3.29% and the supply at 6.53%. But the sign-off run of that design failed three binding rows of the transconductor: thd 23.9% at sf and 6.9% at ss_hot, k_ratio 9.0 at sf, both at low control, and integrator_phase -91.73 deg at fs. The 20 um master sets vbp about 6% lower in current for the cells' 8 um bypass devices than the 8 um master did (238 against 253 nA at tt in an ngspice operating point of the schematic), which the tables did not predict.
- N = 4 with MP1, MP2, MP3 and MN3 each 2 x 2 units of 3/8 um (degeneration 20 + 20 + 12 + 6 um, unit 3.45 um). The budget read 3.78% for the bias current and 1.72% for f0. The sign-off run failed thd 5.27% at sf, dc_gain 35.3 dB at sf and integrator_phase -91.53 deg at fs. A schematic operating point of the generator with a bypass and a tail copy puts the bypass at 0.943 of the tail at every corner, against 0.955 for the design before: the nfet array MN3 carries less than one unit at its VGS (the pfet 2 x 2 array carries 5.7% less than one unit at VSG = VSD = 1.15 V, `tests/test_sizing.py`), so the tails rise against the bypasses, and the divider must carry the difference from the fold nodes, which at low control it cannot. This is the reading that the failures at sf and low control fit; it was read from the generator's copies, not traced in the cell.
- N = 4 with MP1 and MP2 arrays and both masters one unit (unit 3.5 um). Bypass over tail 0.955 as before. The sign-off run held every binding row at five corners, but q_spread missed (2.544 at mean - 3 sigma) and one sample of 30 at ff_cold had no response at the bottom of the range.
- N = 4 with MP1, MP2 and MP3 arrays and MN3 one unit (unit 3.55 um, degeneration 20 + 20 + 16 um): bypass over tail 1.004 at tt and 1.007 at sf. Every binding row held at five corners in two sign-off runs (the second with the generator's chains split over rows), and q_spread and supply_spread were met. The committed design keeps this generator with its master branch doubled (below).
- On the committed generator, the CMFB's loads and mirrors at 0.84/16 um (four times the area): cm_offset_spread read -52 to 51 mV against 50 mV, the CMFB loop's least margin 55.0 deg at fs and cm_settling 37.4 us at ss_hot (a sign-off run of the spec group). At 0.84/20 um, five times the area, the budget read 36 mV and a whole sign-off run -58 to 57 mV, with every binding row held at five corners (margin 52.7 deg at ff_cold, cm_settling 37.9 us at ss_hot). But at the crossing ss, 125 C, 3.0 V, low C, cm_settling read 45.0 us against 40 us and the margin 46.0 deg at ff, 125 C, 3.0 V (signoff sim on the four crossings). In weak inversion the loads' gm does not follow their size, so their area lowers the mirror poles and slows the loop. Not kept: the common mode needs a faster CMFB loop or another sense, not longer loads.
- The boost loads M23 and M24 and the level shifters' sinks M31 and M32 at 20 um, about 7 times their area at nearly their W/L (previous session). The budget read 696 / 1232 mV of offset at the bottom (from 876 / 1564 mV on the enlarged mirror), with M21 then the largest share, and the step's model moved the capacitor unit from 3.45 to 3.6 um, which would shift every nominal row.
- On the committed generator, the boost loads at 16 um (3.88/16, about 4.5 times the area): the budget read 609 / 1088 mV at the bottom, but the step moved the capacitor unit to 3.65 um and the range's bottom at ff_cold to 8363 Hz (mean + 3 sigma, MN3 then 53% of it). Not kept.
- On the committed generator (budget only, the rest of the design unchanged): the divider's pass and dump at 20 um instead of 16 read node B's offset sigma at 419 mV (from 491 mV on that design); the boost loads at 3.32/16, the level shifters' sinks at 0.9/16 and the boost inputs M21 twice as wide read 158 / 283 mV sigma (474 / 849 mV at 3 sigma). A wider M21 also lowers its VSG and lifts the fold node toward vdd, where the step already marks the fold as starved at fs. The 8 kHz integrator's phase at fs has 0.15 deg left, and a longer divider adds lag at its nodes, so neither was taken to a sign-off run.

- The differential booster of the pfet cascodes (`doc/design_review.rst`, "Differential booster as built") in three sign-off runs of the spec group, each with every binding row held at five corners. With hand-chosen loads (1.42/16 um) and the unit at 3.55 um, node_offset read 568 mV, f0_min_spread 7770 Hz, f0_sigma 2.49% and 1 of 30 samples at ss_hot had no response at the bottom. With the loads at 0.12 of the pair's current (fold node 0.37 V under vdd at tt) and the unit at 3.45 um, f0_min_spread read 7523 Hz and the top at ss_hot rose to 12.05 kHz, but the bottom at ss_hot fell to 311 Hz, 14 of 30 samples there had no response and node_offset read 1853 mV. With the loads at 0.09 (fold node 0.32 V under vdd) and the unit at 3.45 um: node_offset 782 mV, f0_min_spread 7993 Hz, f0_sigma 1.88% and 4 of 30 without a response. The committed design keeps these loads.

- The generator's master branch for the range bottom's spread at ff_cold, on the booster's design (budget with `--mismatch-advisory`, rules MASTER_P_ARRAY and MASTER_N_ARRAY). MN3 as four parallel units and MP3 as two series units of eight: the bottom's sigma 1.73%, 8019 Hz at 3.9 sigma, and the top's 4.37%, but the current budget at 7.999 uA at ff_cold against its 8 uA. MN3 as two units and MP3 as two series units of four: the bottom's sigma 2.18% and 8151 Hz at 3.9 sigma on the model's mean, for 0.16 uA at ff_cold. The bypass over the tail stays at 1.004 at tt and 1.007 at sf (`tests/test_sizing.py`), and a whole sign-off run held every binding row at five corners with f0_min_spread at 7780 Hz. This is the committed design.

Three area-only attempts on the nodes' offset (the 20 um loads and sinks, the 16 um loads, the loads, sinks and inputs together) leave node B's 3 sigma between 0.85 and 1.23 V against 150 mV, and the longer divider 1.26 V. The offset is the boost amplifiers' single-ended input offset times the divider's conductance over the pair's Gm, about 16 from the fold node to the output at the bottom of the range, so it needs another circuit rather than more area: a differential boost amplifier, whose input pair would set the two fold nodes against each other, or a slow offset loop around node B. Either is a new cell or loop of the plan, and both went to one reviewer (`doc/design_review.rst`, "Offset of the integrating nodes: two proposed fixes"), who would take the differential booster built as an nfet-input folded cascode and found the offset loop unable to fix node A. The booster is built and cuts the offset at the bottom to about half (above); the fold sources and sinks now carry it, so node_offset, f0_max_spread and the latch at the bottom of the range stay on `signoff/pending`.

### Against the Monte Carlo

Each sigma against the Monte Carlo of the extracted biquad at tt: `make mc300` (doc/monte_carlo.md) and the sign-off run's 30 samples (doc/biquad.md), whose mismatch bench also gives the nodes' own offsets and the common modes, and the sign-off run's 30 samples of mismatch_ends at ff_cold and ss_hot. All are of the committed design. The sigmas are sample standard deviations (n - 1). The node offset of the reports is the larger |offset| of the two nodes; its rms, sqrt(mean^2 + sigma^2), stands for the larger node's sigma. The figures are held in `tests/cases/mismatch_budget_mc.txt`.

| figure | budget | 300 samples | 30 samples |
|---|---|---|---|
| f0 sigma/mean | 1.36% | 1.90% (-28%) | 1.81% (-25%) |
| Q sigma/mean | 0.64% | 0.80% (-20%) | 0.75% (-15%) |
| supply sigma/mean | 5.37% | 5.71% (-6%) | 5.27% (+2%) |
| larger node's offset at the bottom | 221 mV | 273 mV rms (-19%) | 398 mV rms (-44%, miss) |
| node A offset at the bottom | 125 mV | | 316 mV (-60%, miss) |
| node B offset at the bottom | 221 mV | | 336 mV (-34%, miss) |
| node A common mode | 27.8 mV | | 30.6 mV (-9%) |
| node B common mode | 27.8 mV | | 29.5 mV (-6%) |

The 300-sample figures are from the mismatch run of `make mc300` on the committed design (the booster's output clamp), whose start-up runs were not repeated (doc/monte_carlo.md). The budget meets f0 within 30% on this draw (it missed by 31 to 36% on the design before, another draw, because adding devices renumbers the draws). The sign-off's 30 samples miss the offsets, because sample 22 sits with node A at +1.57 V: one railed sample sets the sigma of 30. The 300 samples, in which the same sample is the largest, read the larger node within 19%. The rows of mismatch_ends at ff_cold and ss_hot were not compared on this design; at ss_hot 9 of 30 samples give no response at the bottom of the range (signoff run).

The budget runs the nominal and 95 perturbed points (each group in each cell that holds it) at each of the four points: per group two operating points at tt's 8 kHz control (the `op` and the one the AC analysis solves), one at tt's bottom, two at ff_cold and one at ss_hot, each about 0.1 s of six Newton iterations from the node set. With two ngspice processes the budget took 37 to 59 s in `tests/test_mismatch_budget.py` (machine load 6 to 9 on 8 cores, with sign-off runs beside it) and 63 to 85 s at load 9 with `taskset -c 0,1`; the four decks alone on one core took 29, 13, 25 and 12 s and the three start points (an `op` from nothing, 1 to 3 s each) 7 s.
