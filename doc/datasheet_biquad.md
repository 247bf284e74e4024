# Biquad datasheet

The biquad is a Gm-C bandpass filter with Q = 2.886, tuned to 8 kHz by the differential control vc over -1.45 to 1.3 V, and built from SKY130's 5 V devices. Every figure here is simulated on the extracted netlists with wire resistance at the five sign-off corners.

The specification table is read from the sign-off's `spec/values.csv` of `signoff run signoff/biquad.toml -j 5` at commit 9bda05f7e158. The characterisation is read from `views/biquad_characterisation.csv`, made by `make characterise` at commit b454ee05f855.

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
| tuning_ratio | - | 4.497 | 7.679 | 24.07 | at least 3 | met |
| f0_min | Hz | 593.6 | 2467 | 7262 | at most 8000 | met |
| f0_max | Hz | 10298 | 18947 | 34763 | at least 8000 | met |
| q_at_8k | - | 2.825 | 2.851 | 3.016 | 2.597 to 3.175 | met |
| thd | % | 0.5208 | 0.5577 | 0.6631 | at most 1 | met |
| supply_current | uA | 1.979 | 3.908 | 7.482 | at most 10 | met |
| dc_gain | dB | 70.87 | 81.99 | 89.85 | at least 40 | met |
| integrator_phase | deg | -91.2 | -90.74 | -90.53 | -91.5 to -88.5 | met |
| k_ratio | - | 1.387 | 1.557 | 1.668 | 1.25 to 1.75 | met |
| f0_sigma | - | - | 0.0213 | - | at most 0.02 | missed (stretch) |
| input_noise | uV rms | 1168 | 1451 | 1914 | none | measured (stretch) |
| area | um2 | 53235 | 53235 | 53235 | at most 60000 | met (stretch) |
| gmi_textbook | - | 0.8767 | 0.8801 | 0.8823 | none | measured (stretch) |
| thd_at_f0 | % | 0.06582 | 0.07554 | 0.1296 | at most 1 | met (stretch) |
| startup | - | 1 | 1 | 1 | at least 1 | met (stretch) |
| decay | - | 0.1044 | 0.1066 | 0.1208 | 0.0853 to 0.1369 | met |
| cmfb_phase_margin | deg | 57.39 | 59.8 | 59.8 | at least 45 | met |
| cm_settling | us | 7.338 | 15.62 | 36.8 | at most 40 | met |
| boost_phase_margin | deg | 49.56 | 55.09 | 59.67 | at least 45 | met |
| node_offset | mV | 23.69 | 256.4 | 1529 | at most 150 | missed |
| startup_settled | - | 1 | 1 | 1 | at least 1 | met |
| overload_recovery | V | - | - | - | at most 0.01 | not measured |
| f0_min_spread | Hz | 6520 | 7197 | 7874 | at most 8000 | met |
| f0_max_spread | Hz | - | - | - | at least 8000 | not measured |
| supply_spread | uA | 6.313 | 7.599 | 8.886 | at most 10 | met |
| q_spread | - | 2.789 | 2.847 | 2.905 | 2.597 to 3.175 | met |
| cm_offset_spread | mV | -102.4 | -4.736 | 92.94 | -50 to 50 | missed |
| model_f0_error | % | 0.01252 | 0.01363 | 0.05736 | at most 2 | met |
| model_q_error | % | 0.005881 | 0.03083 | 0.03083 | at most 5 | met |
| model_gain_error | dB | 0.0001081 | 0.003011 | 0.003011 | at most 0.5 | met |

## Characterisation

At each corner, the ends of the control range and the control nearest 8 kHz:

| Corner | f0 at -1.45 V (Hz) | f0 at 1.3 V (Hz) | vc nearest 8 kHz (V) | f0 there (Hz) | Q there | Peak gain there (dB) | Supply current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 2468 | 18958 | 0.05 | 8442 | 2.855 | 0.2004 | 3.908 to 3.909 |
| ss_hot | 593.6 | 10293 | 1.05 | 8071 | 3.017 | 0.7492 | 1.976 to 1.979 |
| ff_cold | 7258 | 34758 | -1.45 | 7258 | 2.823 | 0.03183 | 7.483 to 7.484 |
| sf | 1180 | 28424 | -0.2 | 7226 | 2.83 | 0.1267 | 4.234 to 4.235 |
| fs | 3275 | 14731 | 0.05 | 7952 | 2.855 | 0.2572 | 3.572 to 3.578 |

### Tuning law

Centre frequency and Q against vc at every corner. The dashed line is 8 kHz.

![Tuning law](datasheet_biquad/tuning.png)

From `views/biquad_characterisation.csv`, made by `make characterise` at commit b454ee05f855.

### Response

Bandpass gain at tt at the two ends of the control range and at the control nearest 8 kHz.

![Response](datasheet_biquad/response.png)

From `views/biquad_response.csv`, made by `make characterise` at commit b454ee05f855.

### Distortion

THD of the bandpass output at tt with an 8 kHz sine and the control trimmed to 8 kHz, against the differential input amplitude. The drive's own THD is at most 1.034e-06%, so it does not limit the measurement.

![Distortion](datasheet_biquad/distortion.png)

From `views/biquad_distortion.csv`, made by `make characterise` at commit b454ee05f855.

### Monte Carlo

f0 and Q of 30 mismatch samples at tt, at the control that gives 8 kHz without mismatch. f0 has a mean of 7996 Hz and a sigma of 170.3 Hz, and Q a mean of 2.847 and a sigma of 0.0194. The dashed lines are the q_spread limits.

![Monte Carlo](datasheet_biquad/mismatch.png)

From `views/biquad_mismatch.csv`, made by `make characterise` at commit b454ee05f855.

## Not measured yet

- overload_recovery: the sign-off run gave no value for this row.
- f0_max_spread: the sign-off run gave no value for this row.
- Noise: only the input-referred noise integrated over the -3 dB band at 8 kHz is measured (the input_noise row). Its spectral density is not plotted and it has no limit yet.
- Every figure here is simulated. None is measured on silicon.
