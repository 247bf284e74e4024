# Transconductor

The transconductor is the fully differential Gm cell of the biquad. It follows the structure of the reference paper on wide-range tunable Gm-C bandpass filters (section 2.1): a degenerated NMOS input pair, a triode current divider for tuning, a bypass that carries the bias around the divider, and a folded-cascode output with regulated cascodes. Every size comes from `designs/biquad.json`, and the netlist and layout are both generated from it.

## Circuit

- M1 and M2 are the input pair. Each is two series halves of W/L = 0.42/10, so that the pair can be drawn ABBA in one row with a dummy at each end. Each carries the tail current of M15 or M16, 0.25 uA at tt.
- M3 and M4 are the degeneration. Each is a stack of three triode nfets (0.42/20, 0.42/20, 0.42/16) with the gates on vdd, joined at the node `mid`, which is a virtual ground for the differential signal. Each source therefore sees the conductance of one stack, which is gm(int).
- M9 and M10 supply the bias current of the pair from vdd, so the divider carries signal current only.
- M5 to M8 are the divider, pfets in triode with L = 16 um. M5 and M7 (gate vcn) pass a share alpha of the signal current to the fold nodes f1 and f2. M6 and M8 (gate vcp, five times wider) return the rest to the node `dump`, which the two sides hold as a virtual ground.
- Every size comes from `tenon-sizer size` (`doc/sizing.md`). By the tables the fold sources and sinks carry 0.45 of the pair's current, the pfet cascodes' booster 0.32 in its tail and 0.09 in each load, and the nfet boost 0.08. The fold's current is one of the figures that the sizing step's operating-point comparison lists as differing from ngspice by more than 10% (`tests/cases/sizing_op_misses.txt`).
- M17 and M18 are the fold sources, M11 and M12 the pfet cascodes, M13 and M14 the nfet cascodes, and M19 and M20 the sinks, whose gate `cmfb` sets the output common mode.
- The pfet cascodes M11 and M12 share one fully differential booster, a folded cascode. Its nfet pair M21 and M22 (8/4 um) senses the fold nodes f1 and f2 directly, and the tail halves M29 and M36 carry its bias. The pfet sources M30 and M31, each two series 0.42/20 um devices, and the pfet cascodes M32 and M33 fold the pair's current into the loads M23 and M24 at g11 and g12. The gates of the sources and cascodes sit on the pair's common source bt, which closes the booster's common-mode loop: the fold nodes settle where VSG of a source less VGS of a pair device puts them, about 0.3 V below vdd at tt. The differential loop holds f1 and f2 together to within the pair's offset. This matters because the divider turns any difference between the fold nodes into output current, which single-ended boosters left at 14 to 16 mV sigma (M2 in `doc/design_review.rst`).
- The nfet gates M34 and M35 (4.5/4.5 um) on g11 and g12 set the boost loop's unity gain below the fold node's pole. Without them a start-up transient grew at 0.5 to 0.7 MHz. The nfet cascodes keep a plain common-source booster (M25, M26, loaded by M27, M28).
- M37 and M38 (0.42/1 um) are diode-connected nfets, antiparallel between g11 and g12, that hold the booster's outputs within about a threshold of each other (with the body effect, 1.05 to 1.45 V at 10 nA over the corners for a 0.42/4 um device, in the reviewer's schematic runs). A 1 Vpp signal at 1 kHz moves g11 and g12 apart by at most 0.09 V at tt and the top of the range, where they carry nothing. When an overload draws more current from a fold node than its source gives, the booster drives that side's output toward vdd and the other far down. Without the clamp its slow return from there lagged both integrators of the biquad at large amplitude, and the biquad kept oscillating at the top of the range after the overload ended (overload_recovery in `doc/biquad.md`).

Gm is the differential short-circuit output current, out of outp and into outn, over the differential input voltage. One side carries gmi times half the input, so Gm = alpha gmi / 2.

## Bias generator

K = gm(int)/gm(ext) is held over corners by the bias generator, a beta multiplier whose resistor is a replica of the degeneration stack. Each generator unit is three input-pair units in series (six 0.42/10 halves), so a branch carries a third of the pair's current at the pair's current density. The reference branch has one unit, the multiplied branch four in parallel (N = 4). The replica is a stack of eleven 0.42/20 devices and one 0.42/12, which puts the branches at 81 nA at tt. The pfet mirror MP1 and MP2 and the pfet master MP3 of vbn are each two series units of two parallel 3/8 um fingers, and the nfet master MN3 is one 3/8 um unit; the tails and bypasses are three fingers of the 3/8 um unit. N = 4 and the arrays cut the bias current's spread under the kit's mismatch from 13% to 3.8% in the sizing step's budget (`doc/sizing.md`). A single nfet (MS1, 0.42/20) from vdd into the reference node, with its gate on vbp, starts the generator: with no current vbp sits near vdd and MS1 conducts, and once the mirror runs vbp falls by a pfet threshold and MS1 is cut off. It draws no static current. A supply ramp of 100 us started the generator at every corner and at the crossings ss at -40 C and 3.0 V, ff at 125 C and 3.0 V, and fs at -40 C and 3.0 V (ngspice transient from zero, schematic).

## Ports

| port | meaning |
|---|---|
| vdd, vss | supply, 3.0 to 3.6 V |
| inp, inn | differential input, common mode 1.8 V |
| outp, outn | differential output |
| vcp, vcn | differential control |
| vbn, vbp | bias from the bias generator |
| cmfb | output common-mode control from the CMFB cell |

The input pair's source nodes `srcp` and `srcn` are labelled in the top cell so that benches can probe them after extraction.

## Measurement of K

K is measured electrically so that it survives extraction. With a_dm the differential gain from the gates to the sources and a_cm the common-mode gain, K = (1 - a_dm)/a_dm - eta, where eta = (1 - a_cm)/a_cm. The common-mode gain leaves the degeneration out, because both of its ends move together, so eta is gmb/gm of the input device plus the small conductance of the tail over gm. The difference of the two terms is then g3/gm exactly. `tests/test_k_measure.py` compares the bench's K with g3/gm from the schematic's device parameters at tt (K 1.556 against 1.558).

The textbook ratio gmi_ratio is the V-I stage's simulated transconductance over gm(int)/(1 + K), which reduces to a_dm (1 + K) because gm cancels. It is about 0.88, the loss that the body effect of the input device causes. It counts the current of the degeneration stack and leaves out the share that flows into the tail's output conductance, about 1% at tt (`tests/test_k_measure.py` checks both against the schematic's device parameters).

## Control range

The bench drives vcp = 0.8 V + vc/2 and vcn = 0.8 V - vc/2 with vc at -1.45, 0 and 1.3 V (low, mid and high control), the declared range of the specification. Its integrating capacitor is one square MiM of 19.8 um, equal to C2's 2 x 13 units with node B's extracted wiring (`doc/sizing.md`). The sizing step chooses the unit so that 8 kHz lies inside the biquad's range at every point, and a test holds the bench's capacitor and controls to the design file.

## Layout

The cell is generated from the design file by `tenon_sizer/layout/transconductor.py`. Devices sit in rows between horizontal met1 channels, and each terminal reaches its channel by a met2 stub. Nets that span rows cross them in met2. Every side-two device is the mirror image of its side-one twin about the cell's centre.

- The nfet rows share one substrate ring. From the bottom up they hold the degeneration stacks (r1), the ABBA input pair with a dummy at each end inside its own guard ring, between the tails (r2), and the sinks, nfet cascodes and the booster's nfets (r3).
- The pfet rows share one well ring above. r4 holds the bypass, the booster's pfet cascode and its series sources.
- In the plain cell, r5 holds the divider at the centre, then the fold source, the pfet cascode and the nfet booster's load.
- In `transconductor_q` the pass device is drawn as one finger per unit of `q_split` and the dump device has as many fingers, so each of them takes most of a row. The pass device leads r5, with its fold column outermost next to the fold source and pfet cascode. The dump device leads r6 with the nfet booster's load. Each dump column lies over a pass column on the same net, and the two meet in the channel between.

The widest nfet row, r3, sets the width of both cells, and no pfet row is wider. Before this floorplan every pfet but the divider sat in r4, which made both cells 209.9 um wide (9480 and 9606 um2).

| cell | width x height (um) | area (um2) |
|---|---|---|
| transconductor | 147.4 x 49.5 | 7288 |
| transconductor_q | 147.4 x 54.0 | 7954 |

The sizes are the bounding boxes of `build/gds`, and the areas the figures of `signoff run signoff/biquad.toml --only drc,lvs`, in which both cells are clean. A test holds both cells to at most 150 um wide.

## Results

Extracted netlists, `signoff run signoff/biquad.toml` on the design that `tenon-sizer size` wrote (tables digest 05a9c484), each figure the worst over the three control points. The phase at 8 kHz is the integrator's at the top of the range.

| corner | dc_gain (dB) | integrator_phase (deg) | phase at 8 kHz (deg) | K | THD (%) | gmi_ratio | unity gain low / mid / high (kHz) |
|---|---|---|---|---|---|---|---|
| tt | 82.0 | -90.78 | -90.29 | 1.557 | 0.56 | 0.880 | 2.73 / 9.04 / 20.9 |
| ss_hot | 70.9 | -91.27 | -90.89 | 1.387 | 0.65 | 0.877 | 0.66 / 3.89 / 11.4 |
| ff_cold | 89.8 | -90.55 | -90.11 | 1.668 | 0.52 | 0.878 | 8.00 / 19.63 / 38.3 |
| sf | 75.9 | -90.86 | -90.22 | 1.523 | 0.66 | 0.882 | 1.30 / 9.51 / 31.3 |
| fs | 84.1 | -90.84 | -90.41 | 1.594 | 0.62 | 0.877 | 3.63 / 8.59 / 16.3 |

The booster's clamp, with its wires between the halves and the gate capacitors at 3.42/4 um, moved the integrator phase at ss_hot from -91.20 to -91.27 deg and the other figures by no more than their last digits. These figures are from the run with the declared control at -1.45 to 1.3 V. The range was widened from -1.4 to 1.2 V for the biquad's tuning range. On an earlier design, at -1.5 V the pass device of sf turned off and the gain fell to 28 dB, and at 1.35 V sf's THD reached 1.7% (extracted, ngspice on the sign-off run's decks with the controls changed).

The planted faults of the cell fail their rows: boost_removed gives -143 dB at ss_hot, triode_widened 5.00 for K at fs and 9.7% THD at sf (signoff run of the committed design), and guard_dropped fails the guard check.

The first cell (0.42/18 pair at 0.26 uA, generator branches at the pair's current) met the same rows with 70.1 dB, -90.58 deg, K 1.39 to 1.66 and 0.77% THD at worst, but drew 2.03 uA a cell and 1.49 uA in the generator at ff_cold. The divider length of 16 um came from that cell: at 4 um the integrator phase reached -91.22 deg at fs, because the fold node is a virtual ground only up to the boost loop's bandwidth, so the divider's share picks up a lag of about (g5 || g6)/gm11 times f/f_boost.

## Known limits

- The boost loop's bandwidth still sets the integrator's phase lag: -91.27 deg at unity gain at ss_hot, the least over the corners and 0.23 deg inside the limit, and -90.84 deg at fs. Its gate capacitors M34 and M35 trade this lag against the loop's phase margin, 51.8 deg at worst in the extracted biquad (sf), which the row boost_phase_margin holds to 45 deg (`doc/biquad.md`).
- The fold node's level comes from the booster's sources and pair. It sits 0.32 V under vdd at tt, 0.15 to 0.21 V at fs and 0.45 to 0.49 V at sf (ngspice, schematic), which also moves the divider's range between the corners.
- The open-output copies in the AC bench have a DC servo with a 1e12 s time constant. Without it the differential output of an open-loop cell with 60 dB of gain rails on the smallest asymmetry of the extracted netlist.
