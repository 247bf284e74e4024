# Verilog-A biquad

The model `veriloga/biquad.va` is the biquad of `doc/biquad.md` as two ideal integrators in the circuit's own terms. Node A integrates Gm1's input current, GmQ's damping and Gm3's feedback on the floating C1, and node B integrates Gm2's output on the floating C2. It has the biquad cell's ports in the same order, so it can stand in for the cell's bandpass outputs in a system simulation. Its lowpass outputs are not compared with the extraction. The model builds its Gm values from the drawn C1 and C2, so they follow the drawn capacitor ratio and not the extracted one.

We write it with `make veriloga` (`python3 -m tenon_sizer.views.veriloga`), which reads only the characterisation table `views/biquad_characterisation.csv` and `designs/biquad.json`, writes `build/veriloga/biquad.va` and compiles it with OpenVAF to `build/veriloga/biquad.osdi`. The committed copy must equal the built one (the `[[rebuilt]]` entry of `signoff/biquad.toml`).

## Law

- C1 and C2 are 2 x 10 and 2 x 13 MiM units of 3.45 um at the kit's typical capacitance, 518 fF and 674 fF.
- At each row of the table, Gm = 2 pi f0 sqrt(C1 C2), GmQ = Gm sqrt(C1/C2) / Q and Gm1 = GmQ 10^(gain/20), where gain is the peak gain in dB.
- Between the table's twelve controls, ln Gm, Q, the peak gain and the supply current follow cubic splines in vc. The written model holds each segment's knot value and its polynomial, so Gm and Q can be read off the file at every table control.
- vc = V(vcp, vcn) is held inside -1.45 to 1.3 V.

With Gm2 = Gm3 = Gm the loop gives exactly the table's f0, Q and peak gain at every table control.

| parameter | default | meaning |
|---|---|---|
| corner | 0 | 0 tt, 1 ss_hot, 2 ff_cold, 3 sf, 4 fs |
| c1, c2 | 518 fF, 674 fF | integrating capacitors |
| limit | 1.9 V | input stage limit, Gm1 limit tanh(v/limit) |
| gcm | 1 mS | common-mode conductance of each output to vcm |

The input stage limits like the transconductor. A tanh stage has a third harmonic of (v/limit)^2/12, and 1.9 V gives 0.58% at 0.5 V differential peak, where the extracted cell reads 0.52 to 0.66% (`doc/transconductor.md`). The outputs' common mode is held at vcm by gcm, which sees no differential signal. The supply current is the table's at the control, drawn from vdd to vss with no dynamic part.

## Comparison with the extraction

The command bench `biquad_model` (`benches/biquad_model.sp`, `tenon_sizer/measure/model_error.py`) compiles `build/veriloga/biquad.va` into its run folder, loads it with `pre_osdi`, and runs the extracted biquad and the model side by side in one ngspice process at each corner. The controls are -1.45 V, the control where the table's spline of ln f0 passes 8 kHz, and 1.3 V. Each AC sweep runs 400 points a decade from 100 Hz to 300 kHz, and f0, Q and the peak gain are measured as in `biquad_ac`. The rows take the worst over the three controls: model_f0_error at most 2%, model_q_error at most 5% and model_gain_error at most 0.5 dB. The bench also prints model_idd_error, the worst supply current error in %, which no row holds.

From the sign-off run of the committed design (`signoff run signoff/biquad.toml`), with the table that `make characterise` measured on the same extraction:

| corner | model_f0_error (%) | model_q_error (%) | model_gain_error (dB) | model_idd_error (%) |
|---|---|---|---|---|
| tt | 0.004 | 0.005 | 0.0003 | 0.009 |
| ss_hot | 0.004 | 0.004 | 0.0002 | 0.023 |
| ff_cold | 0.013 | 0.011 | 0.0003 | 0.001 |
| sf | 0.004 | 0.005 | 0.0001 | 0.011 |
| fs | 0.004 | 0.009 | 0.0002 | 0.011 |

The errors are small because the table was measured on the same extraction. They show the interpolation and the law, not the model's reach beyond small signals, for which the tanh stage is only a first-order description.

## Tests

`tests/test_veriloga.py` and `tests/test_model_error.py` use a fixture table in `tests/cases/` made from `biquad_ac`'s sweeps. They hold:

- the sweep's f0, Q and peak gain within 0.02%, 0.05% and 0.002 dB on ideal second-order responses from 594 Hz to 34.8 kHz
- errors just past and just inside each row's bound, read from `signoff/biquad.toml`, and the worst of three controls in all six orders
- a missing model, a model that OpenVAF refuses and garbled or missing table rows, each of which stops the bench
- the compiled model's f0 in ngspice at vc = 0.05 V against Gm / (2 pi sqrt(C1 C2)) with Gm, C1 and C2 read from the written file, within 0.2%, which a factor of 2 in Gm would miss by 41% or more
