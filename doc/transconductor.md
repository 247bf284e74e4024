# Transconductor

The transconductor is the fully differential Gm cell of the biquad. It follows the structure of the reference paper on wide-range tunable Gm-C bandpass filters (section 2.1): a degenerated NMOS input pair, a triode current divider for tuning, a bypass that carries the bias around the divider, and a folded-cascode output with regulated cascodes. Every size comes from `designs/biquad.json`, and the netlist and layout are both generated from it.

## Circuit

- M1 and M2 are the input pair. Each is two series halves of W/L = 0.42/9, so that the pair can be drawn ABBA in one row with a dummy at each end. Each carries the tail current of M15 or M16.
- M3 and M4 are the degeneration. Each is a stack of three triode nfets (0.42/20, 0.42/20, 0.42/12) with the gates on vdd, joined at the node `mid`, which is a virtual ground for the differential signal. Each source therefore sees the conductance of one stack, which is gm(int).
- M9 and M10 supply the bias current of the pair from vdd, so the divider carries signal current only.
- M5 to M8 are the divider, pfets in triode with L = 16 um. M5 and M7 (gate vcn) pass a share alpha of the signal current to the fold nodes f1 and f2. M6 and M8 (gate vcp, five times wider) return the rest to the node `dump`, which the two sides hold as a virtual ground.
- M17 and M18 are the fold sources, M11 and M12 the pfet cascodes, M13 and M14 the nfet cascodes, and M19 and M20 the sinks, whose gate `cmfb` sets the output common mode.
- The pfet cascodes are regulated by a level-shifted amplifier: an nfet follower (M29, M30, with sinks M31, M32) drives a long pfet common-source stage (M21, M22) loaded by M23 and M24. This holds f1 about 0.3 V below vdd instead of a pfet threshold below it, which keeps the output swing at vdd = 3.0 V. The nfet cascodes have a plain common-source booster (M25, M26, loaded by M27, M28).

Gm is the differential short-circuit output current, out of outp and into outn, over the differential input voltage. One side carries gmi times half the input, so Gm = alpha gmi / 2.

## Bias generator

K = gm(int)/gm(ext) is held over corners by the bias generator, a beta multiplier whose resistor is a replica of the degeneration stack. The reference branch has one input-pair unit, the multiplied branch two. The replica is a shorter stack (0.42/20, 0.42/12, 0.42/12), which sets K near 1.5 at tt. A single nfet (MS1, 0.42/20) from vdd into the reference node, with its gate on vbp, starts the generator: with no current vbp sits near vdd and MS1 conducts, and once the mirror runs vbp falls by a pfet threshold and MS1 is cut off. It draws no static current. A supply ramp of 100 us started the generator at every corner and at the crossings ss at -40 C and 3.0 V, ff at 125 C and 3.0 V, and fs at -40 C and 3.0 V (ngspice transient from zero, schematic).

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

The bench drives vcp = 0.8 V + vc/2 and vcn = 0.8 V - vc/2 with vc at -1.2, 0 and 1.2 V (low, mid and high control). The range was chosen so that one biquad capacitor can place 8 kHz inside the range at every corner: from the short-circuit Gm over the control range, a capacitor between about 1.0 and 1.2 pF does so, which is the value in the bench.

## Results

Extracted netlists, `signoff run signoff/biquad.toml` on the commit that set the divider length to 16 um, each figure the worst over the three control points.

| corner | dc_gain (dB) | integrator_phase (deg) | K | THD (%) | gmi_ratio | unity gain low / mid / high (kHz) |
|---|---|---|---|---|---|---|
| tt | 70.1 | -90.46 | 1.556 | 0.62 | 0.881 | 2.6 / 7.1 / 16.0 |
| ss_hot | 64.1 | -90.48 | 1.393 | 0.75 | 0.878 | 0.75 / 3.0 / 9.0 |
| ff_cold | 73.1 | -90.46 | 1.664 | 0.56 | 0.879 | 7.3 / 15.4 / 29.3 |
| sf | 67.2 | -90.58 | 1.522 | 0.77 | 0.883 | 1.2 / 7.5 / 25.5 |
| fs | 69.2 | -90.48 | 1.592 | 0.68 | 0.878 | 3.4 / 6.7 / 12.2 |

The cell is 201.9 x 34.2 um (6909 um2) with 649 fF of extracted wiring capacitance. The bias generator is 82.0 x 19.9 um (1627 um2) with 174 fF.

The divider length was 4 um at first. The integrator phase then reached -91.22 deg at fs and high control, 0.28 deg from the limit. The lag comes from the pfet boost loop: the fold node is a virtual ground only up to the loop's bandwidth, so the divider's share picks up a lag of about (g5 || g6)/gm11 times f/f_boost. Longer divider devices lower g5 || g6. At 16 um the worst phase is -90.58 deg, the DC gain rises by about 9 dB because the fold node sees a higher resistance through the divider, and THD rises from 0.71 to 0.77 percent at worst.

## Known limits

- The boost loop's bandwidth still sets the integrator's phase lag, which grows with the unity-gain frequency (0.58 deg at 25.5 kHz at sf). In the biquad this lag raises Q.
- One transconductor draws 1.06 uA at tt and 2.03 uA at ff_cold, and the bias generator 0.79 and 1.49 uA (schematic operating points). Four cells and the generator already take 9.6 uA at ff_cold before the CMFB cells, so the biquad's 10 uA limit needs lower branch currents.
- The open-output copies in the AC bench have a DC servo with a 1e12 s time constant. Without it the differential output of an open-loop cell with 60 dB of gain rails on the smallest asymmetry of the extracted netlist.
