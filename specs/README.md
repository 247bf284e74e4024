# Specifications

A specification names the filter, its supply and the section that the first biquad builds. Frequencies are in Hz, voltages in V and currents in A.

`filter.overall_q` is the Q of the whole cascade, the centre frequency over the 3 dB bandwidth. The sections of the cascade have higher Q than that. `biquad.builds = "highest_q"` builds one section with the cascade's highest section Q, tuned to `biquad.centre_frequency`, and `biquad.q` must agree with the synthesized value to 0.5 %. `tenon-sizer synth` reads the file and prints the sections (`doc/synthesis.md`).
