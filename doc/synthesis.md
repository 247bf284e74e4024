# Filter synthesis

The front end's bandpass is a Butterworth low-pass prototype of order n carried to the centre frequency w0 by the substitution s -> (s^2 + w0^2)/(B s), with B = w0/Q and Q the overall Q of the cascade. `tenon_sizer.synthesis` does the transform in numpy and factors the result into n second-order bandpass sections.

## Method

The prototype poles are p_k = -sin(theta_k) + j cos(theta_k) with theta_k = (2k - 1) pi / 2n. Each prototype pole gives two bandpass poles, the roots of s^2 - p B s + w0^2. The roots are taken from the quadratic formula on the side without cancellation and from the product w0^2 for the other, so the double root at Q = 0.5 comes out exact.

The 2n bandpass poles are grouped into conjugate pairs. The pole with the greatest imaginary part takes the remaining pole nearest its conjugate, and a real pole takes the next real one. The real prototype pole of an odd order gives one such pair, complex for Q above 0.5 and two real poles below it. Each pair is the denominator s^2 + s w_i/Q_i + w_i^2, so w_i is the square root of the product of the poles and Q_i equals |p|/(-2 Re p) for a complex pair. Sections are sorted by frequency, then Q. The result does not depend on the order in which the poles arrive.

Each section is k_i s/(s^2 + s w_i/Q_i + w_i^2). The gain is split equally in dB at the centre. Every section has unit magnitude at w0, so the cascade does too, and a Butterworth bandpass peaks there. Because every prototype pole has unit magnitude, a section of unit peak has magnitude Q/Q_i at w0, and the equal split gives each section the peak gain Q_i/Q. In a Gm-C biquad with equal integrator capacitors, Gm/GmQ sets Q_i and Gm_in/GmQ sets the peak gain. At Q = 1 the input transconductor of every section therefore equals its integrator transconductors. The product of the k_i is checked against the full filter's gain B^n on every run.

## Order 4, Q = 1, 8 kHz

The table was printed by `tenon-sizer synth specs/biquad.toml`, which also writes `build/synth/sections.csv`. Ratio is w_i/w0.

| section | ratio | f (Hz) | Q | Gm/GmQ | peak gain | peak (dB) | at f0 (dB) |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 1 | 0.6355 | 5084.0 | 2.8863 | 2.8863 | 2.8863 | 9.21 | 0.00 |
| 2 | 0.8083 | 6466.2 | 1.1070 | 1.1070 | 1.1070 | 0.88 | 0.00 |
| 3 | 1.2372 | 9897.6 | 1.1070 | 1.1070 | 1.1070 | 0.88 | 0.00 |
| 4 | 1.5736 | 12588.5 | 2.8863 | 2.8863 | 2.8863 | 9.21 | 0.00 |

The specification's values appear as written. Q = 2.886 and 1.107 each occur twice, once above and once below the centre. The ratios above the centre are 1.574 and 1.237 and those below are their reciprocals, 0.6355 and 0.8083. The two sections from a conjugate pair of prototype poles share one Q, and the product of their frequencies is w0^2.

## The biquad

`specs/biquad.toml` asks for the highest-Q section, Q = 2.886, tuned to the centre frequency of 8 kHz. No section of the cascade sits at 8 kHz. The two Q = 2.886 sections are at 5084 Hz and 12588 Hz, so the built biquad carries the cascade's hardest Q at the centre frequency and stands in for sections 1 and 4. The reader checks `biquad.q` against the synthesized highest Q to 0.5 %.

## Checks

`tests/test_synthesis.py` compares the poles for orders 1 to 8 at Q = 0.5, 1, 2.886 and 10 with `scipy.signal.buttap` and `lp2bp_zpk` to 1e-9 relative, and the product of the sections with scipy's full response at 50 frequencies. It also covers order 1 against its closed form, the 0 dB peak at w0, the order of the input poles and the errors of the specification reader.
