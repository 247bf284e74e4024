# Biquad

The biquad is a two-integrator loop of four transconductors and two floating MiM capacitors. Node A (bpp, bpn) is the bandpass output and node B (lpp, lpn) the lowpass output.

- Gm1 drives node A from the input, and GmQ feeds node A back onto itself with its outputs crossed, which damps the loop.
- Gm2 drives node B from node A, and Gm3 feeds node B back onto node A with its outputs crossed.
- With Gm2 = Gm3 = Gm, f0 = Gm / (2 pi sqrt(C1 C2)) and Q = (Gm / GmQ) sqrt(C1 / C2). Gm1 = GmQ, so the gain at f0 is 0 dB.

Gm2 and Gm3 are the signed-off transconductor. Gm1 and GmQ are `transconductor_q`, the same cell with its pass device M5 (M7) split into three matched 0.42/16 units. One unit goes to the fold node and two go to the dump node, and the dump device is tripled so that the divider's share alpha(vc) is unchanged. A third of the divided signal current reaches the output, so GmQ = Gm/3 and Q = 3 sqrt(C1/C2) at every corner and control. Each capacitor is two antiparallel halves of whole 3.45 um units, 2 x 10 for C1 and 2 x 13 for C2. Node A carries two more cell outputs, one more input and more wiring than node B, and the sizing step gives C1 the unit count that makes up for that load on the extracted biquad (`doc/sizing.md`). The layout is described in `doc/biquad_layout.md`.

Each node has a CMFB cell that senses both outputs against vcm and drives the sinks (M19, M20) of every transconductor on its node through `cmfb`. The constant-K bias generator with its start-up device biases every cell. The biquad has no ideal element: `tests/test_biquad_netlist.py` holds every line of the generated netlists to kit devices and the project's cells.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 3.3 V nominal, 3.0 to 3.6 V |
| inp, inn | in | differential input, common mode at vcm |
| bpp, bpn | out | bandpass output (node A) |
| lpp, lpn | out | lowpass output (node B) |
| vcp, vcn | in | tuning control, vcp = 0.8 V + vc/2 and vcn = 0.8 V - vc/2, vc from -1.45 to 1.3 V |
| vcm | in | signal common-mode reference, 1.8 V |

## CMFB

The CMFB cell is a differential difference amplifier. Two nfet pairs of 0.42 um x 8 x 20 um devices, each with a 22 nA tail from vbn, compare outp and outn with vcm. The drains on the outp/outn side meet at a pfet diode and those on the vcm side at a second one. The first diode's mirror sources current into cmfb and the second's current is mirrored through an nfet mirror that sinks it from cmfb. A rising output common mode therefore raises cmfb, and the sinks pull the outputs down. For a differential swing the two pairs' currents move in opposite directions by the same amount, so their sum does not move the common mode for any odd transfer curve of the pairs.

The output stage sits between two saturation voltages of the rails, which the sinks need: at ss_hot they run with cmfb at 0.62 V, below the sense pairs' sources. Node A's cell draws 80 nA at tt in an ngspice operating point of the schematic netlists, with both inputs at vcm and vc = 0. The sizing model reads 89 nA.

The floating capacitors carry no common-mode current, so the common mode of a node is loaded only by its parasitics. Each CMFB loop is compensated by seven Miller units from each output to cmfb and six hold units from cmfb to vss, placed in the node's capacitor array. The Miller units add 7 x 25.9 fF to each output to ground, which the sizing step counts in each node's differential capacitance. The hold units load only cmfb.

## Benches

`benches/biquad_ac.sp` runs the biquad cell:

- AC at twelve controls from -1.45 to 1.3 V, 2 Hz to 1 MHz. f0 is the peak of |H| refined by a parabola in log f, and Q is f0 over the distance of the -3 dB points. The figures are f0_min_hz, f0_max_hz and tuning_ratio.
- A bisection of vc for 8 kHz (12 steps, the sign of the bandpass phase at 8 kHz), then AC at 200 points a decade at that control for q_8k, and the supply current at every control (idd_ua, the largest).
- A transient at the trimmed control with a 0.2 V, 10 us differential pulse at the input. decay is the ratio of the ringing two cycles after its first positive peak to that peak, measured from the output before the pulse. The later value is the largest in a window one period wide about the expected peak, so that a growing oscillation, whose period drifts as it rails, still reads above one. A second-order bandpass gives exp(-2 pi / (Q sqrt(1 - 1/(4 Q^2)))), 0.0853 at Q = 2.6 and 0.1369 at Q = 3.2. The decay row holds that window, because an AC response reads a growing pole pair as a decaying one.
- A transient at the trimmed control with a 1 Vpp differential 8 kHz sine at the input (a quarter volt peak on each side; before this note's last revision the deck drove twice that, 2 Vpp, and read 12.8 to 23.0 mV). cm_error_mv is the largest distance of either node's common mode from vcm over the last three periods. It is a figure, not a row (a new row that cannot be met before the layout exists would need a pending row that only the lock may hold).

`benches/biquad_cmfb.sp` measures the CMFB loops, run by `tenon_sizer/measure/cmfb_loop.py` as a command bench. The biquad has no port at cmfb, so the command writes a copy of the biquad's sign-off netlist in which each loop is broken between the CMFB cell's output and the rest of the net (the Miller and hold capacitors, the sinks' gates and the wiring), where every loop through the CMFB amplifier passes. On the extraction the drains and sources on cmfba and cmfbb, which only the CMFB output devices have, move to the new net. On the schematic the CMFB cell's output pin moves. Middlebrook's voltage and current injections give T = (Tv Ti - 1) / (Tv + Ti + 2), with the other node's loop closed, at low, mid and high control. The phase margin is the least of 180 deg - |angle T| over the crossings of |T| = 1. A 50 mV step of vcm at 20 us on the biquad cell itself gives the settling time to 1 mV, the last time that either node's common mode is more than 1 mV from its final value. `tests/test_biquad_netlist.py` and `tests/test_cmfb_loop.py` check the break on the schematic and on a flat extraction.

`benches/biquad_boost.sp` measures the differential loop of each cell's pfet-cascode booster, run by `tenon_sizer/measure/boost_loop.py` as a command bench. The command writes a copy of the extracted biquad in which the gates of each booster's input pair (M21, M22, found as the devices whose gate is the cell's fold node and whose drain or source is its booster output b1 or b2) move to nets of their own. Every other use of the fold nodes stays: the cascodes' sources, the fold sources, the divider and the wiring. The deck injects a series voltage and a shunt current on both sides of one cell at a time, in antiphase, so that the common-mode loop through bt stays closed, and takes Middlebrook's T from the differential node voltages and the mean of the two sides' currents at low, mid and high control. The schematic holds the fold nodes inside the transconductor, so the bench runs on the flat extraction only. `tests/test_boost_loop.py` checks the break on a flat excerpt and compares the antiphase injection with the return ratio of a differential RC loop in ngspice (within 1% at 100 Hz and 1 MHz). The figures below are from `signoff sim signoff/biquad.toml biquad_boost` on the committed design.

| corner | least booster margin (deg) | where | unity gain (MHz) |
|---|---|---|---|
| tt | 55.1 | Gm2, low control | 0.66 to 0.94 |
| ss_hot | 58.3 | Gm2, low control | 0.22 to 0.37 |
| ff_cold | 52.0 | Gm2, low control | 1.70 to 2.19 |
| sf | 49.6 | Gm2, low control | 0.77 to 1.09 |
| fs | 59.7 | Gm2, low control | 0.55 to 0.79 |

The row boost_phase_margin of the project's own holds the least over the four cells and three controls to 45 deg. At sf the margin has 6.8 deg left (51.8 deg in the sign-off run of the committed design). The booster's common-mode loop, through bt, is not broken by this bench.

`benches/overload.sp` runs the biquad at the top of the control range (vc = 1.3 V), where f0 is highest. An AC run finds f0 at that control, where the bandpass phase falls through zero. Three transients of 3 ms follow:

- a 0.5 ms differential burst of 1.5 Vpp at f0, from the operating point,
- a 0.5 ms burst of 2 Vpp at 8 kHz, from the operating point,
- a release with no input from nodes held at the rails for the initial point (bpp and lpn at vdd, bpn and lpp at 0).

`tenon_sizer/measure/overload.py` takes the differential peak-to-peak of nodes A and B in each run from 2.5 ms, 2 ms after the bursts end, to the end of the run. overload_vpp is the largest of the six, and the row overload_recovery of the project's own holds it to 10 mV. A ring of Q = 2.886 at 8 kHz or more falls by exp(-pi f0 t / Q), to less than 1e-7 of its size in 2 ms, so anything over 10 mV in the window is a sustained oscillation. The post also fails a run that ends before its stop time and a release that does not start at the rails. The bursts start within 10 uV of the operating point, because ngspice cannot switch the release's .ic off and the deck holds the nodes at their own operating point instead, read back to six digits.

From the sign-off run of the committed design (`signoff run signoff/biquad.toml`), in Vpp over the window:

| corner | f0 at 1.3 V (Hz) | burst at f0, A / B | burst at 8 kHz, A / B | release, A / B |
|---|---|---|---|---|
| tt | 18913 | 0.6e-9 / 0.7e-9 | 0.8e-9 / 0.9e-9 | 5.3e-9 / 5.9e-9 |
| ss_hot | 10249 | 1.4e-9 / 2.0e-9 | 1.9e-9 / 2.2e-9 | 2.1e-9 / 2.4e-9 |
| ff_cold | 34705 | 0.5e-9 / 0.5e-9 | 0.4e-9 / 0.4e-9 | 61e-9 / 16e-9 |
| sf | 28342 | 10e-9 / 55e-9 | 0.7e-9 / 0.5e-9 | 14e-9 / 3.7e-9 |
| fs | 14695 | 0.8e-9 / 0.8e-9 | 0.8e-9 / 0.8e-9 | 26e-9 / 16e-9 |

Every run returns to rest. Before the booster's outputs were clamped (`doc/transconductor.md`), the same bench left the biquad oscillating below f0 at tt, ss_hot and sf, at up to 4.1 Vpp (sf), because the booster of a cell whose fold node starved drove its outputs to opposite rails and took several microseconds to come back. overload_hz is the rate of mean crossings of the worst waveform, so where every run recovers it reads the solver's residue and has no meaning. `tests/test_overload.py` checks the figures on synthetic rings and tones, including a sine on an uneven time grid against its hand peak-to-peak.

The bench covers one control and three drives. A wider set ran once, outside CI, with ngspice decks of the same drive on the extracted biquad with the clamp at 0.42/4 um at the end of its row: bursts of 1.5, 2 and 3 Vpp at f0 and at 8 kHz and the release from railed nodes, at vc = 0.8, 1.05 and 1.3 V and the 8 kHz control, at the five corners (140 runs). The largest peak-to-peak 2 ms after the drive was 2.9 uV, the decaying ring at ss_hot and vc = 0.8 V. A reviewer's 125 schematic runs with the 0.42/4 um clamp, over the same kinds of drive plus 3 Vpp at f0/2, and its runs of five mismatch samples at ss_hot and tt also all settled (`doc/design_review.rst`, C1 to C5). The 0.42/1 um clamp of the design settled the release at sf and tt, 3 Vpp at f0 at sf and 2 Vpp at 8 kHz at ss_hot in the schematic. At -40 C and 3.0 V the biquad still oscillates after an input at f0 smaller than the THD row's 1 Vpp, or a start from railed nodes, in the upper part of the range, because the fold node starves there already under 1 Vpp. At 3.0 V this is not confined to -40 C: with tt devices it happens at 0 C as well (Crossings, below).

The measurements are `tenon_sizer/measure/biquad.py` and `tenon_sizer/measure/loop.py`. Their tests build second-order responses, ringing and two-pole loops with known f0, Q, decay and margin, and check them within 0.5% of Q, 1% of decay and 0.5 deg of margin. One test runs an RC loop in ngspice and compares the loop gain with its exact return ratio. Further cases sit just either side of each row's limit (Q 10% off, a tuning ratio of 2.996 and 3.004, the decay window, a 45 deg margin, 40 us of settling) and check that the figure falls on the right side. A trim that ends at either end of the range, a response with no peak inside the sweep, a missing figure and a garbled line each stop the post-processing with a message and no figure.

q_8k was compared with a second measurement in the same run. The deck's own `meas` of the -3 dB points, with f0 taken as their geometric mean, gives q_8k_meas. At tt it reads 2.8989 against 2.9021, 0.11% apart (signoff run on the committed design).

## Results at five corners

From `signoff run signoff/biquad.toml` on the committed design, with every cell and the biquad extracted. Every binding row of the biquad is met at all five corners; the rows under mismatch are further down.

| corner | f0_min (Hz) | f0_max (Hz) | tuning_ratio | vc at 8 kHz (V) | q_8k | supply_current (uA) | decay | cm_error (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 2467 | 18949 | 7.68 | -0.034 | 2.851 | 3.91 | 0.1066 | 2.7 |
| ss_hot | 594 | 10298 | 17.4 | 1.044 | 3.016 | 1.98 | 0.1208 | 4.0 |
| ff_cold | 7262 | 34769 | 4.79 | -1.330 | 2.825 | 7.48 | 0.1044 | 3.5 |
| sf | 1180 | 28413 | 24.1 | -0.083 | 2.837 | 4.24 | 0.1054 | 2.1 |
| fs | 3275 | 14729 | 4.50 | 0.064 | 2.855 | 3.58 | 0.1070 | 3.6 |

| corner | CMFB phase margin, least of both nodes (deg) | loop unity gain, node A / node B (kHz) | cm_settling (us) |
|---|---|---|---|
| tt | 59.8 | 44 / 47 | 15.6 |
| ss_hot | 59.1 | 19 / 20 | 36.8 |
| ff_cold | 57.4 | 101 / 111 | 7.3 |
| sf | 59.5 | 53 / 55 | 13.2 |
| fs | 59.8 | 36 / 39 | 18.9 |

cm_settling at ss_hot rose from 31.6 us on the layout before the cells were narrowed to 35.5 us with the narrower transconductors and 36.8 us in the one-column floorplan, 3.2 us inside its 40 us. The loop's unity gain and margin barely moved, so the slower settling comes from the nodes' larger wiring (about 8 fF more a side) and is not yet traced further.

The margins are the least over low, mid and high control, and the unity-gain frequencies are at mid control. The tightest rows are f0_min at ff_cold, 8.6% under 8 kHz, q_8k at ss_hot, +4.7%, and cm_settling at ss_hot, 31.6 of 40 us (34.6 us before the generator's master branch was doubled; what moved it was not traced). The extracted cells' own rows are in `doc/transconductor.md`. With the transconductor bench's capacitor C2 with its wiring (19.8 um), integrator_phase reads -91.17 deg at ss_hot, 0.33 deg inside its limit, and -90.77 deg at fs.

## Q and current budgets as measured

At tt q_8k is 2.855, -1.1% of 2.886. The unit ratio 3 sqrt(10/13) is 2.631 (-8.8%), and node A's extra cell outputs, input, CMFB load and wiring and the extraction's own excess make up the rest, as the sizing step set them. The schematic reads 2.755 at its own 8 kHz control (`signoff sim signoff/biquad.toml biquad_ac --corner tt --schematic` on the committed design, vc_8k -0.304 V), because it has no wiring (`doc/biquad_layout.md`). Across the corners q_8k runs from -2.2% at ff_cold to +4.7% at ss_hot. At ss_hot the trimmed control sits near the top of the range, where the boost loops' lag is largest.

The supply current matches the sizing step's budget within 2% (3.97 and 7.67 uA modelled at tt and ff_cold, 3.92 and 7.53 uA measured after extraction), and leaves 2.5 uA of the 10 uA limit at ff_cold before mismatch.

## Swing, start-up and mismatch

`benches/biquad_swing.sp` trims the control to 8 kHz as biquad_ac does, then drives a 1 Vpp differential 8 kHz sine (a quarter volt peak on each side) for 1.5 ms and takes the THD of the bandpass output over the last four periods with the transconductor's THD code (`tenon_sizer/measure/swing.py`). The bandpass gain at f0 is one, so the output is 1.01 to 1.08 Vpp. The drive's own THD in the same window reads 1e-6 %, which bounds the method's floor. Gm1 and GmQ are the same cell and see nearly the same signal at f0, so most of their distortion cancels, and thd_pct stays well below the cell's own 0.5 to 0.7%.

`benches/startup.sp` solves the running operating point, then ramps vdd from 0 in 100 us with every node discharged (uic) and runs for its `stop` parameter, 1.2 ms in the sign-off. The post reads the stop time back from the deck and fails a run that ends before it. `tenon_sizer/measure/startup.py` gives settled = 1 only when, over the last quarter of the run, the supply current stays within 5% of the operating point's and both nodes' common modes and differential outputs stay within 90 mV (5% of vcm) of the operating point's. The common modes are held to the operating point rather than to vcm, so that the CMFB's own offset under mismatch is not read as a failed start, and the differential outputs are held too, because a latch with both outputs railed in opposite directions keeps its common mode. `tests/test_startup.py` has that latch as a case. The row startup_settled of the project's own holds it at every corner, beside the specification's stretch row. `tests/test_startup.py` removes the start-up device MS1 from a copy of the bias generator (`tests/cases/startup_removed.patch`), and the schematic then gives settled = 0 at tt, where the drawn one gives 1.

`benches/mismatch.sp` runs each sample at vc = -0.0438 V, the extracted biquad's 8 kHz control at tt without mismatch (biquad_ac's vc_8k in the sign-off run of the committed design), and at the bottom of the range for the nodes' DC offset. The sign-off runs 30 fixed-seed samples, and `make mc300` runs 300 and writes `doc/monte_carlo.md`.

| corner | thd_pct at f0 | swing (Vpp) | settled | supply at the end, off the operating point |
|---|---|---|---|---|
| tt | 0.076 | 1.018 | 1 | 0.01% |
| ss_hot | 0.130 | 1.091 | 1 | 0.02% |
| ff_cold | 0.066 | 1.002 | 1 | 0.03% |
| sf | 0.070 | 1.015 | 1 | 0.01% |
| fs | 0.089 | 1.025 | 1 | 0.20% |

| mismatch at tt | 30 samples (signoff run) | 300 samples (make mc300's mismatch run) | before the clamp, 30 / 300 |
|---|---|---|---|
| f0 sigma/mean | 1.81% | 1.90% | 2.13% / 2.14% |
| Q sigma/mean | 0.75% | 0.80% | 0.68% / 0.77% |
| Q least | 2.827 | 2.793 | 2.801 / 2.803 |
| supply sigma/mean | 5.27% | 5.71% | 5.62% / 6.07% |
| node offset at the bottom, largest | 1568 mV | 1568 mV | 1529 / 861 mV |
| samples over 150 mV at the bottom | 22 of 30 | 185 of 300 | 20 of 30 / 191 of 300 |
| common mode less vcm, farther node, least to greatest | -57 to 81 mV | -95 to 99 mV | -53 to 85 / -94 to 89 mV |

The committed design's columns are the sign-off run and the 300-sample mismatch run of `make mc300` on the same RC netlists (doc/monte_carlo.md). The booster's clamp adds devices, so the same seeds draw other values, and the columns differ by draw as well as by design. The 300 samples' start-ups were not rerun on the committed design.

- The nodes' offset at the bottom of the range exceeds the 150 mV of the node_offset row in 22 of the 30 samples and 185 of the 300, with an rms of 273 mV over 300. The fold sources and sinks carry about 90% of it (doc/sizing.md, "Mismatch budget"). The row stays on `signoff/pending`. The largest value, 1568 mV in sample 22, has node A at the rail.
- Q spreads by 0.75% over the sign-off's 30 samples and 0.80% over 300, and its least value over 300 is 2.793.
- f0 spreads by 1.81% over the sign-off's 30 samples and 1.90% over 300, inside the stretch row's 2%. Every one of the 300 samples gave f0 and Q at the fixed control.
- No sample of the 300 misses the Q window or the supply row at the fixed control (doc/monte_carlo.md).

## Rows under mismatch

`benches/mismatch_ends.sp` is the short deck for the yield rows: an operating point and an AC sweep from 10 Hz to 200 kHz at each end of the declared range, nothing else, because every sample costs a model load. `tenon_sizer/measure/ends.py` takes f0 at each end as the peak of |H| refined by a parabola in log f, and the supply current as the larger of the two ends. A peak that stands less than 6 dB above both ends of the sweep is no response, and the sample then gives no figure. The mismatch bench also prints each node's common mode less vcm at the 8 kHz control, and the farther of the two, with its sign, as cm_offset_mv. Without mismatch (`signoff sim signoff/biquad.toml mismatch_ends --samples 0` at the five corners) the bench's ends agree with biquad_ac's of the sign-off run on commit 009f15e: f0_min 7375.8 against 7370.6 Hz at ff_cold, f0_max 10625 against 10620 Hz at ss_hot, 324.55 against 324.60 Hz at sf, and the supply 7.4799 against 7.4799 uA at ff_cold.

| row | figure | samples, corner | bound | committed design |
|---|---|---|---|---|
| f0_min_spread | mismatch_ends.f0_min_hz | 30, ff_cold, 3 sigma | at most 8000 Hz | 7874 Hz, met (7780 Hz before the one-column floorplan, 7993 Hz before the master was doubled) |
| f0_max_spread | mismatch_ends.f0_max_hz | 30, ss_hot, 3 sigma | at least 8000 Hz | not measured, 5 samples without a response at the bottom (4 before); the 25 that respond give 8932 Hz |
| supply_spread | mismatch_ends.idd_ua | 30, ff_cold, 3 sigma | at most 10 uA | 8.89 uA, met (8.70 uA before) |
| q_spread | mismatch.q | 30, tt, 3 sigma | 2.5974 to 3.1746 | 2.789 to 2.905, met (2.807 to 2.912 before) |
| cm_offset_spread | mismatch.cm_offset_mv | 30, tt, 3 sigma | -50 to 50 mV | -102 to 93 mV (-126 to 96 mV before) |

The figures come from the sign-off run of the committed design on its RC netlists; the figures before from the same rows on the layout before the one-column floorplan. Each new layout draws the samples anew, because the extraction numbers the devices anew, so the two columns are two draws as well as two layouts. At ss_hot, 5 of the 30 samples (1, 9, 15, 18 and 26) have no response at the bottom of the range, as M3 in `doc/design_review.rst` describes; in sample 9 the largest gain is -87.8 dB at 751 Hz, less than 6 dB above the sweep's ends. The 25 that respond put the top at 8932 Hz, mean - 3 sigma.

`make mc300` also starts each of its 300 samples from a supply ramp at the start-up bench's own control over 1.2 ms and at the bottom of the range over 3 ms (`--at vc=-1.45 --at stop=3m`), and `doc/monte_carlo.md` lists every sample that misses. At the bottom f0 is near 2.5 kHz with Q near 2.9, and the ringing after the ramp takes about 2 ms to fall inside the 90 mV band, so the report refuses a bottom run shorter than 3 ms. Every one of the 300 starts at the bench's control, and 299 settle at the bottom, every node within 9.1 mV of its operating point (sample 142) and the supply within 0.12%. Sample 247 gives no figure at the bottom: its operating point there failed gmin and source stepping, and ngspice's transient fallback stopped at -63 uA of supply with both common modes near vss, so the bench cannot judge it and the report lists it. Its 3 ms transient ends steady, every node within 1.7 mV over the last quarter and the supply at 3.50 uA, with node A at -254 mV and node B at +55 mV (D5 in `doc/design_review.rst`). With the 1.2 ms window at the bottom, 142 of the 300 samples of the design before had been counted as not starting while still ringing (D7). No sample misses the Q window or the supply row at the fixed control.

## Noise

`benches/biquad_noise.sp` trims the control to 8 kHz as biquad_ac does and runs `.noise` on the differential output from one source that drives both inputs, so the result is referred to the differential input. It is run by `tenon_sizer/measure/noise.py` as a command bench. The command writes a flat copy of the biquad's sign-off netlist, sorts every transistor into a device group by its type and the nets it joins, and takes the -3 dB band from the same run's AC response. vn_in_uvrms is the input-referred density integrated over that band, 6.7 to 9.5 kHz. Each group's share is printed beside it.

The degeneration stacks (gates on vdd, no DC current) and the divider (signal current only) are triode groups that carry no DC current, for which the kit can give negative or non-finite thermal noise. The command reduces each such group to two-terminal elements by series and parallel steps, one degeneration element and three divider elements (d1 to f1, d2 to f2, and d1 to d2 through dump) in each transconductor. The deck prints the gds and id of every device of the groups at the operating point and runs one AC analysis with a unit current across each element. A group in which the kit gives any negative or non-finite density is taken out of the kit's sum and counted as 4kT G |Z|^2 of its elements instead, where Z is the transfer from the element's current to the output. Such a group must carry no current (id/gds under 50 mV in every device), and a negative or non-finite density in any other group fails the run. The bench prints both figures for the two triode groups on every run.

| corner | vn_in (uV rms) | density at f0 (uV/rtHz) | boost amplifiers | sinks | divider | fold | input pair | degeneration, kit / 4kT G |
|---|---|---|---|---|---|---|---|---|
| tt | 1455 | 27.5 | 837 | 881 | 569 | 536 | 67 | 41.4 / 45.4 |
| ss_hot | 1170 | 22.7 | 884 | 451 | 466 | 336 | 86 | 66.4 / 73.0 |
| ff_cold | 1927 | 36.2 | 609 | 1545 | 581 | 775 | 57 | 26.5 / 29.1 |
| sf | 1363 | 25.7 | 631 | 934 | 494 | 561 | 67 | 41.1 / 45.0 |
| fs | 1572 | 29.7 | 1074 | 799 | 634 | 501 | 67 | 41.5 / 45.5 |

The groups are in uV rms over the band, each alone. The figures come from the sign-off run of the committed design (the biquad_noise bench on the extracted biquad). At none of the five corners did the kit give a negative density, so no group was replaced. Its figure for the zero-current stacks is 7 to 10% below 4kT G in rms, which does not matter against the total.

- The input noise is set by the output stages, not by the V-I stage. The input pair and the degeneration give 40 to 90 uV, while the fold sources, the sinks and the boost amplifiers put their noise currents onto the outputs, where the signal current is only a share alpha of the V-I stage's and then a third of that in Gm1.
- The boost amplifiers gave most of it with single-ended boosters (3750 of 3911 uV rms at tt on the design before, whose boost loads M23 and M24 gave 69% of the output noise power at 8 kHz in one run outside CI). The differential booster senses the fold nodes with an 8/4 um pair in weak inversion, and its share fell to 837 uV at tt. The sinks, the divider and the fold sources now give about as much each, so the band's total fell from 2.8 to 5.5 mV to 1.2 to 1.9 mV rms over the corners.
- With 1 Vpp at the output (0.35 V rms) the band's signal-to-noise ratio is 45 to 50 dB. The specification's row is a stretch row with no limit.

The method was checked twice. `tests/test_noise.py` runs a zero-current stack of two nfets (0.42/20, one of them m=2) between two resistors in ngspice and compares 4kT G |Z|^2 from the stack's gds with ngspice's noise of an ideal resistor of the same conductance, which agree within 0.5% (7.04e-16 against 7.03e-16 V^2/Hz). The kit's own figure for that stack is 5.86e-16 V^2/Hz, 17% low. The band integral was compared with ngspice's own: a `.noise` of the same trimmed tt run over exactly 6748.7 to 9498 Hz gives inoise_total = 1.5612e-5 V^2, 3951.4 uV rms, against the bench's 3951.6 uV. The other tests of the module cover a density just below zero in a non-triode group (fails) and in a triode group (replaced), a replaced group just over and under the 50 mV drop, a band edge outside the sweep, a trim at either end of the range, a sum of generators that misses onoise_spectrum by 1%, and missing and garbled records.

## Crossings

Every biquad bench but the mismatch benches was run once, outside CI, on the extracted biquad at the crossings that the specification's ranges allow: `signoff sim signoff/crossings.toml biquad_ac biquad_cmfb biquad_swing startup biquad_noise --corner ss_cold,ff_hot,ss_low_c,ff_high_c`. `signoff/crossings.toml` adds those four corners to the sign-off's configuration. The mismatch benches sample the sign-off corners only.

| crossing | f0_min (Hz) | f0_max (Hz) | tuning_ratio | q_8k | supply (uA) | decay | cm_error (mV) | CMFB margin (deg) | cm_settling (us) | THD at f0 (%) | settled |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 3.0 V, high C (ss_cold) | under 2 | - | - | - | - | - | - | 63.6 | 16.2 | 0.092 | 1 |
| ff, 125 C, 3.0 V, low C (ff_hot) | 1585 | 15785 | 9.96 | 2.972 | 2.67 | 0.1171 | 3.7 | 50.5 | 25.9 | 0.087 | 1 |
| ss, 125 C, 3.0 V, low C (ss_low_c) | 766 | 13280 | 17.3 | 3.055 | 1.98 | 0.1243 | 4.2 | 50.7 | 39.5 | 0.131 | 1 |
| ff, -40 C, 3.6 V, high C (ff_high_c) | 5624 | 26931 | 4.79 | 2.798 | 7.48 | 0.1020 | 3.5 | 64.6 | 8.4 | 0.066 | 1 |

The table comes from one run of that command with biquad_boost added, on the RC netlists of the one-column floorplan before the booster's clamp. On the committed design (the clamp, boost capacitors at 3.42/4 um) biquad_boost, biquad_cmfb and transconductor_ac were run again at the four crossings (`signoff sim signoff/crossings.toml biquad_boost transconductor_ac biquad_cmfb --corner ss_cold,ff_hot,ss_low_c,ff_high_c`). The booster's margin reads 42.4 deg at ss_cold (40.4 before), 4.6 deg short of its 45 deg (D8 in `doc/design_review.rst`), and at least 54.4 deg at the other three. The CMFB's margin is 50.5 deg at ff_hot and higher elsewhere, and cm_settling reads 39.9 us at ss_low_c against 40 us, the crossing row closest to its limit. The start-up, swing and noise benches were not rerun on this design.

`signoff/crossings.toml` also holds tt and ff at -40 C and 3.0 V (tt_cold and ff_cold_low_v), for the transconductor's THD, and tt at 0 C and 3.0 V (tt_zero). Its own bench overload_inrange gives bursts at f0 of 0.6, 0.7 and 1.0 Vpp, inputs under the THD row's 1 Vpp, at vc = 1.2 and 1.3 V, and its row overload_in_range judges them in the overload_recovery row's window. On the committed design:

| crossing | THD low / mid / high (%) | dc_gain (dB) | integrator_phase (deg) | overload (Vpp) | overload in range (Vpp), the least burst that sets it off |
|---|---|---|---|---|---|
| ss, -40 C, 3.0 V, high C (ss_cold) | 1.29 / 0.77 / 20.5 | 19.7 | -84.05 | 1.00 | 1.04, 0.6 Vpp at vc = 1.3 V |
| tt, -40 C, 3.0 V (tt_cold) | 0.79 / 0.73 / 15.5 | 56.9 | -90.89 | 1.19 | 1.22, 0.7 Vpp at vc = 1.3 V |
| ff, -40 C, 3.0 V, low C (ff_cold_low_v) | 1.05 / 0.70 / 10.8 | 70.2 | -91.03 | 1.33 | 1.35, 1.0 Vpp at vc = 1.2 V |
| tt, 0 C, 3.0 V (tt_zero) | 0.94 / 0.67 / 8.07 | 67.5 | -90.98 | 1.10 | 1.12, 1.0 Vpp at vc = 1.3 V |
| ff, 125 C, 3.0 V, low C (ff_hot) | | 76.9 | -91.44 | | settles (2.4 nV) |
| ss, 125 C, 3.0 V, low C (ss_low_c) | | 70.9 | -91.62 | | settles (1.5 nV) |
| ff, -40 C, 3.6 V, high C (ff_high_c) | | 89.8 | -90.43 | | settles (0.8 nV) |

The figures come from `signoff sim signoff/crossings.toml transconductor_thd transconductor_ac overload --corner ss_cold,tt_cold,ff_cold_low_v,tt_zero` and the run above; the last column from `signoff sim signoff/crossings.toml overload_inrange` at each of its seven crossings. At tt_cold 0.7 Vpp at vc = 1.3 V sets it off while 1.0 Vpp there settles, so the threshold is not a plain amplitude. At -40 C and 3.0 V the top of the range misses THD on every process, and at 0 C and 3.0 V with tt devices: the divider passes nearly all of the signal current to the fold node, and the fold source no longer covers it. The clamp raised these figures from 13.7, 11.1 and 8.05% (the same bench before it), because while one fold node starves it drags the other side's cascode gate along. The same starvation leaves the biquad oscillating after an input at f0 smaller than the THD row's 1 Vpp, or a start from railed nodes, at vc = 1.2 and 1.3 V there, and with tt devices at 0 C and 3.0 V as well (C1 in `doc/design_review.rst`). At the bottom of the range the pass device is near its threshold, so ss and ff miss THD there too, and at ss_cold the pass devices are off (Gm near zero, unity gain at 1.7 Hz), so dc_gain and integrator_phase miss (D9). integrator_phase at ss_low_c reads -91.62 deg against -91.5, where it read -91.496 before the clamp. All of these misses are outside the sign-off's corners and stand on the pending list. At ss, -40 C the bottom of the range lies under the sweep's 2 Hz, because the pass devices are off there, so biquad_ac gives that crossing no f0_min and, as the same bench's post-processing stops, none of its other figures. The rows that need the range's bottom are therefore not measured at ss_cold. CMFB loads and mirrors at 0.84/20 um, which were tried for the common mode under mismatch on an earlier design, took cm_settling at ss_low_c to 45.0 us. The misses at -40 C and 3.0 V come from the control's common mode, fixed at 0.8 V while the divider's sources follow vdd. Three variants that referred it to vdd and raised the fold to 0.6 of the pair's current met THD, dc_gain and integrator_phase at every crossing, but each failed overload_recovery at sf or f0_min_spread at the sign-off corners, so none is kept, and a fourth, with the dump device three times the pass device, stops in the sizing step (`doc/design_review.rst`, Control referred to the supply). A control centre taken from a replica of the fold node cured the nominal misses in a reviewer's schematic runs but failed f0_min_spread, f0_max_spread, Q's spread and the supply under mismatch as sized, so it is not built (`doc/design_review.rst`, Control centre from a replica of the fold node).

## Planted faults

damping_inverted swaps GmQ's outputs in a copy of the biquad template and of the layout generator, so the fault run simulates an extraction with the swap. The AC response still reads q_8k from 2.57 to 2.80 at the five corners, inside the Q row's window at four of them, while the ringing grows: decay reads 9.7 to 13.8. The fault entry requires the decay row to fail, and it does at every corner (signoff run on the committed design).

capacitor_guard_dropped removes node B's array ring from a copy of the array generator, and the guard check on the biquad fails on it.

## Open

- GmQ's ratio to Gm is not exact at fs: the bypass M9 carries part of the divider's input current there, and the split pass group triples the divider's conductance but not M9's.
- The extraction's excess on Q is one figure measured at tt. At ss_hot the extracted Q is 5.5% above its target, against 0.6% at tt.
- The nodes' DC offset at the bottom of the range fails the node_offset row under mismatch (M2 in `doc/design_review.rst`); it comes from the boost amplifiers' single-ended offset and needs another circuit (`doc/sizing.md`, "Resizes tried"). f0 spreads by 2.9% against the 2% stretch row, and the common mode and the range's bottom at ff_cold miss their rows under mismatch.
- The input noise is 2.8 to 5.5 mV rms over the band, set by the boost amplifiers' loads and the output stages (see Noise). No row limits it.
- The f0 spread was compared with the sizing step's linear budget only, not with a hand calculation.
- A gain-margin figure of the CMFB loops and a common-mode current kick at each node were not added.
- The phase margin is the angle between T and -1 at each crossing of |T| = 1, so a loop whose phase had run past -180 deg at a crossing would still read a positive margin. The vcm step on the biquad cell is what shows each loop settling.
