# Biquad datasheet

The biquad is a Gm-C bandpass filter with Q = 2.886, tuned to 8 kHz by the differential control vc over -1.45 to 1.3 V, and built from SKY130's 5 V devices. Every figure here is simulated on the extracted netlists with wire resistance at the five sign-off corners.

The specification table is read from the sign-off's `spec/values.csv` of `signoff run signoff/biquad.toml` at commit 7e2bdb97091f. The characterisation is read from `views/biquad_characterisation.csv`, made by `make characterise` at commit dd55aea6acf9 with uncommitted changes.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.3 V nominal, 3.0 to 3.6 V over the corners |
| inp, inn | in | differential input, common mode at vcm |
| bpp, bpn | out | bandpass output |
| lpp, lpn | out | lowpass output |
| vcp, vcn | in | tuning control, vcp = 0.8 V + vc/2 and vcn = 0.8 V - vc/2, vc from -1.45 to 1.3 V |
| vcm | in | signal common-mode reference, 1.8 V |

## Corners

| Corner | Process | vdd (V) | Temperature (C) | R and C |
|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical |
| ss_hot | ss | 3 | 125 | high |
| ff_cold | ff | 3.6 | -40 | low |
| sf | sf | 3.3 | 27 | typical |
| fs | fs | 3.3 | 27 | typical |

## Specification

Min and Max are the least and greatest over the corners, and Typ is the value at tt. For a row under mismatch with a 3 sigma statistic, Min and Max are the mean minus and plus 3 sigma and Typ is the mean. For a row judged on every sample, they are the extreme samples and the mean. A row marked stretch gates nothing.

| Row | Unit | Min | Typ | Max | Limit | Status |
|---|---|---|---|---|---|---|
| tuning_ratio | - | 4.498 | 7.682 | 24.1 | at least 3 | met |
| f0_min | Hz | 593 | 2467 | 7261 | at most 8000 | met |
| f0_max | Hz | 10302 | 18951 | 34771 | at least 8000 | met |
| q_at_8k | - | 2.826 | 2.855 | 3.034 | 2.597 to 3.175 | met |
| thd | % | 0.5209 | 0.5578 | 0.6631 | at most 1 | met |
| supply_current | uA | 1.979 | 3.909 | 7.484 | at most 10 | met |
| dc_gain | dB | 70.86 | 81.98 | 89.85 | at least 40 | met |
| integrator_phase | deg | -91.27 | -90.78 | -90.55 | -91.5 to -88.5 | met |
| k_ratio | - | 1.387 | 1.557 | 1.668 | 1.25 to 1.75 | met |
| f0_sigma | - | - | 0.01809 | - | at most 0.02 | met (stretch) |
| input_noise | uV rms | 1164 | 1450 | 1913 | none | measured (stretch) |
| area | um2 | 53580 | 53580 | 53580 | at most 60000 | met (stretch) |
| gmi_textbook | - | 0.8767 | 0.8801 | 0.8823 | none | measured (stretch) |
| thd_at_f0 | % | 0.06552 | 0.07548 | 0.1331 | at most 1 | met (stretch) |
| startup | - | 1 | 1 | 1 | at least 1 | met (stretch) |
| decay | - | 0.1045 | 0.107 | 0.1224 | 0.0853 to 0.1369 | met |
| cmfb_phase_margin | deg | 57.41 | 59.8 | 59.8 | at least 45 | met |
| cm_settling | us | 7.36 | 15.67 | 36.91 | at most 40 | met |
| boost_phase_margin | deg | 51.84 | 57.13 | 61.43 | at least 45 | met |
| node_offset | mV | 36.51 | 289.2 | 1568 | at most 150 | missed |
| startup_settled | - | 1 | 1 | 1 | at least 1 | met |
| overload_recovery | V | 2.359e-09 | 5.868e-09 | 6.112e-08 | at most 0.01 | met |
| f0_min_spread | Hz | 6600 | 7206 | 7812 | at most 8000 | met |
| f0_max_spread | Hz | - | - | - | at least 8000 | not measured |
| supply_spread | uA | 6.252 | 7.431 | 8.611 | at most 10 | met |
| q_spread | - | 2.797 | 2.861 | 2.925 | 2.597 to 3.175 | met |
| cm_offset_spread | mV | -111.9 | 5.852 | 123.6 | -50 to 50 | missed |
| model_f0_error | % | 0.003562 | 0.003701 | 0.01325 | at most 2 | met |
| model_q_error | % | 0.004259 | 0.005235 | 0.01073 | at most 5 | met |
| model_gain_error | dB | 0.0001232 | 0.0002961 | 0.0003042 | at most 0.5 | met |

The project's own runs at the crossings that the specification's ranges allow beyond these corners show binding rows missed at -40 C and 3.0 V: the transconductor's THD at both ends of the control range with ss and ff devices and at the top with tt devices (also at 0 C), and its dc_gain and integrator phase at the bottom of the range with ss devices, where the pass devices are off. There an input at f0 smaller than the THD row's 1 Vpp, or a start from railed nodes, in the upper part of the range can also leave the biquad oscillating until its supply is cycled, which at the five corners above it does not. At 3.0 V this is not confined to -40 C: with tt devices it happens at 0 C as well. At ss, 125 C and 3.0 V with low capacitance the integrator's phase at the top of the range lags past its limit (Design review, findings D9, D10, C1 and C5).

## Characterisation

At each corner, the ends of the control range and the control nearest 8 kHz:

| Corner | f0 at -1.45 V (Hz) | f0 at 1.3 V (Hz) | vc nearest 8 kHz (V) | f0 there (Hz) | Q there | Peak gain there (dB) | Supply current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 2468 | 18960 | 0.05 | 8442 | 2.86 | 0.2134 | 3.908 to 3.909 |
| ss_hot | 593.1 | 10297 | 1.05 | 8073 | 3.036 | 0.8025 | 1.976 to 1.979 |
| ff_cold | 7258 | 34760 | -1.2 | 8818 | 2.828 | 0.04872 | 7.483 to 7.484 |
| sf | 1180 | 28430 | -0.2 | 7226 | 2.833 | 0.1337 | 4.234 to 4.236 |
| fs | 3275 | 14733 | 0.05 | 7952 | 2.861 | 0.275 | 3.573 to 3.578 |

### Tuning law

Centre frequency and Q against vc at every corner. The dashed line is 8 kHz.

![Tuning law](datasheet_biquad/tuning.png)

From `views/biquad_characterisation.csv`, made by `make characterise` at commit dd55aea6acf9 with uncommitted changes.

### Response

Bandpass gain at tt at the two ends of the control range and at the control nearest 8 kHz.

![Response](datasheet_biquad/response.png)

From `views/biquad_response.csv`, made by `make characterise` at commit dd55aea6acf9 with uncommitted changes.

### Distortion

THD of the bandpass output at tt with an 8 kHz sine and the control trimmed to 8 kHz, against the differential input amplitude. The drive's own THD is at most 1.034e-06%, so it does not limit the measurement.

![Distortion](datasheet_biquad/distortion.png)

From `views/biquad_distortion.csv`, made by `make characterise` at commit dd55aea6acf9 with uncommitted changes.

### Monte Carlo

f0 and Q of 30 mismatch samples at tt, at the control that gives 8 kHz without mismatch. f0 has a mean of 7928 Hz and a sigma of 143.4 Hz, and Q a mean of 2.861 and a sigma of 0.02136. The dashed lines are the q_spread limits.

![Monte Carlo](datasheet_biquad/mismatch.png)

From `views/biquad_mismatch.csv`, made by `make characterise` at commit dd55aea6acf9 with uncommitted changes.

## Not measured yet

- f0_max_spread: the sign-off run gave no value for this row.
- Noise: only the input-referred noise integrated over the -3 dB band at 8 kHz is measured (the input_noise row). Its spectral density is not plotted and it has no limit yet.
- Every figure here is simulated. None is measured on silicon.
