# tenon-sizer

tenon-sizer turns a filter or regulator specification into sized, simulated and laid-out circuits on the SKY130 5 V devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`) with `cap_mim_m3_1` capacitors. Its first block is the front end of a battery-powered vibration-sensing ASIC: a tunable Gm-C bandpass biquad at 8 kHz with Q = 2.886 on a 3.3 V rail, fed by a capless LDO from a 4.5 to 5.5 V battery.

The sizes of every device live in `designs/biquad.json`, which `make size` (`tenon-sizer size specs/biquad.toml`) writes from the specification and the gm/ID tables. Jinja2 templates in `templates/` turn them into SPICE netlists, and a Python layout generator turns them into Magic Tcl that places the kit's own device generators and writes GDS. Benches in `benches/` are plain ngspice decks.

## Set-up

On a fresh machine with the tools below, from the repository's root:

```
make          # installs the package, builds the gm/ID tables, writes netlists and layouts, extracts the cells with wire resistance
make check    # runs the tests, then the sign-off of the biquad
```

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, benches over corners, faults) |
| Magic, netgen, KLayout | layout generation, extraction and checks |
| ngspice | all simulation |
| Python 3.11 | the package; `make` installs its Python dependencies |

The kit is read from `$PDK_ROOT/sky130A`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which CI prints on every run.

## Status

The gm/ID tables of both devices are built and checked against ngspice (`doc/gmid_tables.md`). The sizing step writes the transconductor, its constant-K bias generator, the GmQ variant, the CMFB cell and the capacitor arrays from them for a biquad budget of 7.67 uA at ff_cold (`doc/sizing.md`). It ends with a mismatch budget from the kit's own mismatch expressions, which holds the rows that the sign-off judges at 3 sigma of 30 samples 3.9 sigma inside their bounds. The committed design meets its bias current, f0, supply and Q targets and misses the nodes' offset, the range's ends and the common mode, so `make size` stops and `--mismatch-advisory` rewrites the design. The transconductor and the generator are drawn and run through the sign-off, with the guard-ring check (`make guard`) and three planted faults (`doc/transconductor.md`). The biquad is drawn whole in generated Magic layout: four transconductors, two CMFB cells, the bias generator and two capacitor arrays with guard rings, wired by a grid router on met3 and met4 (`make layout`). It is clean in DRC and LVS, and its binding rows are met after extraction at five corners, with the planted faults damping_inverted and capacitor_guard_dropped (`doc/biquad.md`). The sign-off simulates the project's own RC extraction of every cell, Magic's devices and capacitors with the wire resistors over 200 ohm, which runs about as fast as the capacitance-only netlist and keeps f0, Q and the supply current at tt within 0.15% of the sign-off's full "rc" netlist (`make rc`, `doc/rc_extraction.md`). Its cells stand in one column about 150 um wide with both capacitor arrays in a row between Gm2 and Gm3, the ports reach the cell's edge in the port table's order, and the two outputs of each node are routed as a pair of equal length. The biquad is 149 x 359 um, 53,580 um2 against the area row's 60,000 (`doc/biquad_layout.md`). The biquad's distortion at f0, its noise, the phase margin of every cell's booster loop, its start-up from discharged nodes, 30 fixed-seed mismatch samples at tt and 30 at each of ff_cold and ss_hot run in every sign-off (`make mc300` runs 300 at tt and starts each of them twice, at the bottom of the range for 3 ms; on the committed design only its mismatch run was repeated, `doc/monte_carlo.md`). Under mismatch the supply, Q and the range's bottom hold their rows, and f0's spread reads 1.81% over 30 samples (1.90% over 300) against the 2% stretch row; the nodes' offset, the range's top (unmeasured while samples at ss_hot latch at the bottom of the range) and the common mode miss theirs, all on the pending list. The pfet cascodes' differential booster holds the fold nodes together, and the fold sources and sinks now set most of the nodes' offset (`doc/sizing.md`, `doc/design_review.rst`). After an input overload or a start from railed nodes at the top of the range the biquad returns to rest at the five corners, because two antiparallel diodes between each booster's outputs keep the booster from running to a rail when a fold node starves (overload_recovery, `doc/biquad.md`). At the crossing ss, -40 C, 3.0 V, which the sign-off's corners leave out, the booster's loop has 42 deg of margin, and the transconductor misses its THD at both ends of the range and, because the pass devices are off at the bottom of the range, its dc_gain and integrator phase there. At -40 C and 3.0 V the transconductor also misses its THD with ff devices at both ends of the range and with tt devices at the top (with tt devices at 0 C too), and after an input at f0 smaller than the THD row's 1 Vpp, or a start from railed nodes, in the upper part of the tuning range the biquad can keep oscillating there until its supply is cycled. At 3.0 V this is not confined to -40 C: with tt devices it happens at 0 C as well (overload_in_range in `signoff/crossings.toml`). At ss, 125 C, 3.0 V with low capacitance the integrator's phase lags 0.12 deg past its limit (`doc/design_review.rst`, D8, D9, C1 and C5). The input-referred noise over the -3 dB band is 1.2 to 1.9 mV rms at the five corners, from the output stages: the sinks, the boost amplifiers, the divider and the fold sources. `doc/design_review.rst` holds the review cases and what covers them. An xschem symbol and a LEF abstract of the biquad are generated from its subcircuit and layout and committed under `xschem/` and `lef/`, and the sign-off holds them to a fresh build (`make views`, `doc/views.md`). A Verilog-A model of the biquad, written from a characterisation of the extracted biquad at twelve controls and five corners (`make characterise`), is compiled by OpenVAF and compared with the extraction at the low, 8 kHz and high control of every corner, where its f0, Q and peak gain lie within 0.014%, 0.011% and 0.001 dB (`doc/veriloga.md`). The LDO is not built yet; `signoff/pending` lists every open row.
