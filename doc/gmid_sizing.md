# gm/ID sizing of the transconductor

Each table below answers one sizing question for a device group of the transconductor at all fifteen (corner, temperature) points of the gm/ID tables. The tables hold one finger of each tabled width; a device is sized on the widest tabled finger not wider than itself and split into equal fingers no narrower than that, so its currents, conductances and capacitances scale with width from the tabled finger. ln(ID) and gm/ID are read in VGS with monotone cubic (PCHIP) interpolation, gds and gmbs as logarithms of their ratios to ID and the rest linearly. All of them are linear in VDS and in VSB, where the two VSB rows are read at equal VGS - vth; lengths are never interpolated. A triode stack of n devices is taken as 1/n of one device. For the pfet every voltage and current is a magnitude. A note names a width below the kit's minimum or the reason a point has no answer.

Written by `python3 -m tenon_sizer.gmid.report` from the tables in `build/tables` (sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5).

## Input pair

Drawn now (M1, M2): W 0.42 um, L 10 um, series 2.

nfet, L 20 um: gm 1.0 uS at gm/ID 3.5 /V, VDS 1.5 V, VSB 0.35 V; the drawn pair is two series halves.

| corner | T (C) | W (um) | fingers | finger W (um) | VGS (V) | ID | gm | gm/ID (/V) | gds | gmbs | vth (V) | vdsat (V) | cgg | cgs | cgd | cdd | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.305 | 1 | 0.305 | 1.564 | 288 nA | 1.01 uS | 3.50 | 1 nS | 319 nS | 1.012 | 0.447 | 13.2 fF | 11.1 fF | 0.00851 fF | 0.00946 fF | width 0.305 um is below the kit's minimum 0.42 um |
| tt | 27 | 0.445 | 1 | 0.445 | 1.469 | 287 nA | 1 uS | 3.50 | 988 pS | 326 nS | 0.924 | 0.450 | 19.1 fF | 16.1 fF | 0.0118 fF | 0.0131 fF |  |
| tt | 125 | 0.690 | 1 | 0.690 | 1.328 | 286 nA | 1 uS | 3.50 | 1 nS | 339 nS | 0.796 | 0.453 | 29.2 fF | 24.6 fF | 0.017 fF | 0.0189 fF |  |
| ss | -40 | 0.355 | 1 | 0.355 | 1.591 | 287 nA | 1 uS | 3.50 | 1.05 nS | 312 nS | 1.039 | 0.438 | 15.4 fF | 13.1 fF | 0.0093 fF | 0.0106 fF | width 0.355 um is below the kit's minimum 0.42 um |
| ss | 27 | 0.515 | 1 | 0.515 | 1.494 | 285 nA | 999 nS | 3.50 | 1.04 nS | 320 nS | 0.949 | 0.441 | 22.2 fF | 18.8 fF | 0.0128 fF | 0.0146 fF |  |
| ss | 125 | 0.795 | 1 | 0.795 | 1.351 | 285 nA | 998 nS | 3.50 | 1.07 nS | 333 nS | 0.819 | 0.443 | 33.9 fF | 28.6 fF | 0.0184 fF | 0.0209 fF |  |
| ff | -40 | 0.265 | 1 | 0.265 | 1.536 | 287 nA | 1 uS | 3.50 | 953 pS | 321 nS | 0.983 | 0.454 | 11.4 fF | 9.61 fF | 0.00779 fF | 0.00852 fF | width 0.265 um is below the kit's minimum 0.42 um |
| ff | 27 | 0.390 | 1 | 0.390 | 1.442 | 287 nA | 1 uS | 3.50 | 943 pS | 330 nS | 0.897 | 0.457 | 16.6 fF | 14 fF | 0.0109 fF | 0.0119 fF | width 0.390 um is below the kit's minimum 0.42 um |
| ff | 125 | 0.605 | 1 | 0.605 | 1.304 | 286 nA | 999 nS | 3.50 | 941 pS | 343 nS | 0.771 | 0.460 | 25.5 fF | 21.4 fF | 0.0156 fF | 0.0171 fF |  |
| sf | -40 | 0.300 | 1 | 0.300 | 1.493 | 286 nA | 1 uS | 3.50 | 995 pS | 315 nS | 0.940 | 0.448 | 12.9 fF | 11 fF | 0.0084 fF | 0.00933 fF | width 0.300 um is below the kit's minimum 0.42 um |
| sf | 27 | 0.440 | 1 | 0.440 | 1.398 | 286 nA | 1 uS | 3.50 | 988 pS | 325 nS | 0.852 | 0.450 | 18.9 fF | 15.9 fF | 0.0117 fF | 0.013 fF |  |
| sf | 125 | 0.680 | 1 | 0.680 | 1.257 | 286 nA | 1 uS | 3.50 | 999 pS | 339 nS | 0.724 | 0.453 | 28.8 fF | 24.3 fF | 0.0167 fF | 0.0186 fF |  |
| fs | -40 | 0.305 | 1 | 0.305 | 1.635 | 285 nA | 997 nS | 3.50 | 989 pS | 316 nS | 1.083 | 0.446 | 13.2 fF | 11.1 fF | 0.00849 fF | 0.00943 fF | width 0.305 um is below the kit's minimum 0.42 um |
| fs | 27 | 0.450 | 1 | 0.450 | 1.540 | 287 nA | 1 uS | 3.50 | 987 pS | 327 nS | 0.996 | 0.450 | 19.3 fF | 16.3 fF | 0.0119 fF | 0.0132 fF |  |
| fs | 125 | 0.695 | 1 | 0.695 | 1.400 | 285 nA | 997 nS | 3.50 | 993 pS | 338 nS | 0.868 | 0.453 | 29.4 fF | 24.8 fF | 0.0171 fF | 0.019 fF |  |

## Degeneration stack

Drawn now (M3, M4): W 0.42 um, L 20 + 20 + 12 + 6 um in series.

nfet, L 20 um: 1.6 uS per side from 0.42 um devices with the gates on vdd (VGS 2.9 V), VSB 0.35 V, conductance ID/VDS at the lowest tabled VDS.

| corner | T (C) | series | W (um) | fingers | L (um) | one device | stack | stack / wanted | gds of one | note |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 3 | 0.420 | 1 | 20 | 5.42 uS | 1.81 uS | 1.129 | 5.34 uS |  |
| tt | 27 | 2 | 0.420 | 1 | 20 | 3.87 uS | 1.93 uS | 1.209 | 3.81 uS |  |
| tt | 125 | 2 | 0.420 | 1 | 20 | 2.64 uS | 1.32 uS | 0.825 | 2.6 uS |  |
| ss | -40 | 3 | 0.420 | 1 | 20 | 4.65 uS | 1.55 uS | 0.968 | 4.57 uS |  |
| ss | 27 | 2 | 0.420 | 1 | 20 | 3.34 uS | 1.67 uS | 1.045 | 3.29 uS |  |
| ss | 125 | 2 | 0.420 | 1 | 20 | 2.3 uS | 1.15 uS | 0.720 | 2.27 uS |  |
| ff | -40 | 4 | 0.420 | 1 | 20 | 6.21 uS | 1.55 uS | 0.971 | 6.13 uS |  |
| ff | 27 | 3 | 0.420 | 1 | 20 | 4.41 uS | 1.47 uS | 0.919 | 4.35 uS |  |
| ff | 125 | 2 | 0.420 | 1 | 20 | 2.99 uS | 1.49 uS | 0.934 | 2.95 uS |  |
| sf | -40 | 4 | 0.420 | 1 | 20 | 5.67 uS | 1.42 uS | 0.887 | 5.6 uS |  |
| sf | 27 | 3 | 0.420 | 1 | 20 | 4.04 uS | 1.35 uS | 0.842 | 3.99 uS |  |
| sf | 125 | 2 | 0.420 | 1 | 20 | 2.75 uS | 1.38 uS | 0.861 | 2.72 uS |  |
| fs | -40 | 3 | 0.420 | 1 | 20 | 5.16 uS | 1.72 uS | 1.076 | 5.08 uS |  |
| fs | 27 | 2 | 0.420 | 1 | 20 | 3.69 uS | 1.85 uS | 1.154 | 3.64 uS |  |
| fs | 125 | 2 | 0.420 | 1 | 20 | 2.53 uS | 1.26 uS | 0.790 | 2.49 uS |  |

## Divider unit

Drawn now (M5, M7): W 0.42 um, L 16 um.

pfet, L 16 um: One triode pfet of 1.2 uS at VSG 1.6 V, VBS 0.3 V (source about 0.3 V below vdd), conductance ID/VSD at the lowest tabled VSD.

| corner | T (C) | series | W (um) | fingers | L (um) | one device | stack | stack / wanted | gds of one | note |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1 | 0.870 | 2 | 16 | 1.21 uS | 1.21 uS | 1.005 | 1.12 uS |  |
| tt | 27 | 1 | 0.960 | 2 | 16 | 1.2 uS | 1.2 uS | 1.003 | 1.14 uS |  |
| tt | 125 | 1 | 1.060 | 2 | 16 | 1.2 uS | 1.2 uS | 0.999 | 1.15 uS |  |
| ss | -40 | 1 | 1.030 | 2 | 16 | 1.2 uS | 1.2 uS | 0.999 | 1.11 uS |  |
| ss | 27 | 1 | 1.120 | 2 | 16 | 1.2 uS | 1.2 uS | 0.999 | 1.13 uS |  |
| ss | 125 | 1 | 1.230 | 2 | 16 | 1.2 uS | 1.2 uS | 1.003 | 1.15 uS |  |
| ff | -40 | 1 | 0.735 | 1 | 16 | 1.2 uS | 1.2 uS | 0.999 | 1.12 uS |  |
| ff | 27 | 1 | 0.825 | 1 | 16 | 1.2 uS | 1.2 uS | 1.000 | 1.14 uS |  |
| ff | 125 | 1 | 0.930 | 2 | 16 | 1.2 uS | 1.2 uS | 1.004 | 1.16 uS |  |
| sf | -40 | 1 | 1.040 | 2 | 16 | 1.2 uS | 1.2 uS | 1.002 | 1.11 uS |  |
| sf | 27 | 1 | 1.100 | 2 | 16 | 1.2 uS | 1.2 uS | 0.998 | 1.13 uS |  |
| sf | 125 | 1 | 1.180 | 2 | 16 | 1.2 uS | 1.2 uS | 1.000 | 1.15 uS |  |
| fs | -40 | 1 | 0.740 | 1 | 16 | 1.2 uS | 1.2 uS | 1.000 | 1.13 uS |  |
| fs | 27 | 1 | 0.840 | 2 | 16 | 1.2 uS | 1.2 uS | 0.996 | 1.14 uS |  |
| fs | 125 | 1 | 0.960 | 2 | 16 | 1.2 uS | 1.2 uS | 0.998 | 1.15 uS |  |

## Bypass

Drawn now (M9, M10): W 3 um, L 8 um, fingers 3.

pfet, L 8 um: 0.3 uA at gm/ID 8 /V, VSD 0.3 V, source and body on vdd.

| corner | T (C) | W (um) | fingers | finger W (um) | VGS (V) | ID | gm | gm/ID (/V) | gds | gmbs | vth (V) | vdsat (V) | cgg | cgs | cgd | cdd | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.920 | 4 | 0.480 | 1.268 | 299 nA | 2.39 uS | 8.00 | 40.8 nS | 804 nS | 1.050 | 0.200 | 27.4 fF | 23.9 fF | 0.477 fF | 0.512 fF |  |
| tt | 27 | 2.655 | 1 | 2.655 | 1.212 | 300 nA | 2.4 uS | 8.00 | 37.6 nS | 794 nS | 0.974 | 0.206 | 37.4 fF | 31.8 fF | 0.832 fF | 0.941 fF |  |
| tt | 125 | 3.685 | 1 | 3.685 | 1.045 | 300 nA | 2.4 uS | 8.00 | 43.7 nS | 763 nS | 0.789 | 0.215 | 50 fF | 41.3 fF | 1.78 fF | 2 fF |  |
| ss | -40 | 2.085 | 1 | 2.085 | 1.367 | 300 nA | 2.4 uS | 8.00 | 33.3 nS | 810 nS | 1.139 | 0.196 | 30.6 fF | 26.6 fF | 0.503 fF | 0.57 fF |  |
| ss | 27 | 2.750 | 1 | 2.750 | 1.251 | 300 nA | 2.4 uS | 8.00 | 37.5 nS | 793 nS | 1.012 | 0.206 | 38.7 fF | 32.9 fF | 0.857 fF | 0.969 fF |  |
| ss | 125 | 3.820 | 1 | 3.820 | 1.083 | 300 nA | 2.4 uS | 8.00 | 43.9 nS | 764 nS | 0.828 | 0.216 | 51.8 fF | 42.8 fF | 1.85 fF | 2.08 fF |  |
| ff | -40 | 1.740 | 4 | 0.435 | 1.237 | 300 nA | 2.4 uS | 8.00 | 40.3 nS | 810 nS | 1.018 | 0.200 | 24.9 fF | 21.7 fF | 0.435 fF | 0.468 fF |  |
| ff | 27 | 2.560 | 1 | 2.560 | 1.174 | 300 nA | 2.4 uS | 8.00 | 37.4 nS | 793 nS | 0.936 | 0.206 | 36.1 fF | 30.7 fF | 0.797 fF | 0.903 fF |  |
| ff | 125 | 3.560 | 1 | 3.560 | 1.007 | 300 nA | 2.4 uS | 8.00 | 43.6 nS | 764 nS | 0.751 | 0.215 | 48.3 fF | 39.9 fF | 1.72 fF | 1.94 fF |  |
| sf | -40 | 1.960 | 4 | 0.490 | 1.336 | 299 nA | 2.39 uS | 8.00 | 40.9 nS | 804 nS | 1.118 | 0.200 | 27.9 fF | 24.4 fF | 0.488 fF | 0.524 fF |  |
| sf | 27 | 2.710 | 1 | 2.710 | 1.291 | 300 nA | 2.4 uS | 8.00 | 37.6 nS | 792 nS | 1.052 | 0.206 | 38.1 fF | 32.4 fF | 0.849 fF | 0.961 fF |  |
| sf | 125 | 3.760 | 1 | 3.760 | 1.123 | 300 nA | 2.4 uS | 8.00 | 43.7 nS | 763 nS | 0.868 | 0.216 | 51 fF | 42.2 fF | 1.81 fF | 2.04 fF |  |
| fs | -40 | 1.900 | 4 | 0.475 | 1.200 | 301 nA | 2.41 uS | 8.00 | 41 nS | 812 nS | 0.982 | 0.200 | 27.1 fF | 23.7 fF | 0.469 fF | 0.504 fF |  |
| fs | 27 | 2.595 | 1 | 2.595 | 1.134 | 300 nA | 2.4 uS | 8.00 | 37.6 nS | 794 nS | 0.896 | 0.206 | 36.6 fF | 31.1 fF | 0.812 fF | 0.919 fF |  |
| fs | 125 | 3.615 | 1 | 3.615 | 0.967 | 300 nA | 2.4 uS | 8.00 | 43.7 nS | 765 nS | 0.711 | 0.215 | 49.1 fF | 40.5 fF | 1.74 fF | 1.97 fF |  |

## Pfet cascode

Drawn now (M11, M12): W 2 um, L 4 um.

pfet, L 4 um: 0.15 uA at gm/ID 12 /V, VSD 0.5 V, source on f1 about 0.3 V below vdd (VBS 0.3 V).

| corner | T (C) | W (um) | fingers | finger W (um) | VGS (V) | ID | gm | gm/ID (/V) | gds | gmbs | vth (V) | vdsat (V) | cgg | cgs | cgd | cdd | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.170 | 2 | 0.585 | 1.275 | 150 nA | 1.8 uS | 12.00 | 7.18 nS | 547 nS | 1.151 | 0.137 | 7.4 fF | 6.17 fF | 0.0086 fF | 0.00934 fF |  |
| tt | 27 | 1.920 | 4 | 0.480 | 1.125 | 149 nA | 1.79 uS | 12.00 | 7.14 nS | 552 nS | 1.027 | 0.132 | 11.1 fF | 8.84 fF | 0.0143 fF | 0.0155 fF |  |
| tt | 125 | 2.850 | 1 | 2.850 | 1.008 | 150 nA | 1.8 uS | 12.00 | 6.82 nS | 526 nS | 0.880 | 0.141 | 16.3 fF | 13 fF | 0.0392 fF | 0.0428 fF |  |
| ss | -40 | 1.290 | 3 | 0.430 | 1.313 | 151 nA | 1.81 uS | 12.00 | 7.42 nS | 549 nS | 1.189 | 0.137 | 8.19 fF | 6.86 fF | 0.00938 fF | 0.0102 fF |  |
| ss | 27 | 1.635 | 1 | 1.635 | 1.243 | 150 nA | 1.8 uS | 12.00 | 6.04 nS | 530 nS | 1.103 | 0.147 | 9.93 fF | 8.17 fF | 0.0179 fF | 0.0196 fF |  |
| ss | 125 | 2.955 | 1 | 2.955 | 1.047 | 150 nA | 1.8 uS | 12.00 | 6.79 nS | 525 nS | 0.919 | 0.141 | 16.9 fF | 13.5 fF | 0.0405 fF | 0.0442 fF |  |
| ff | -40 | 1.070 | 2 | 0.535 | 1.238 | 151 nA | 1.81 uS | 12.00 | 7.06 nS | 550 nS | 1.114 | 0.137 | 6.75 fF | 5.61 fF | 0.00806 fF | 0.00876 fF |  |
| ff | 27 | 1.700 | 4 | 0.425 | 1.092 | 151 nA | 1.81 uS | 12.00 | 7.03 nS | 554 nS | 0.990 | 0.134 | 9.93 fF | 7.89 fF | 0.0134 fF | 0.0146 fF |  |
| ff | 125 | 2.750 | 1 | 2.750 | 0.968 | 150 nA | 1.8 uS | 12.00 | 6.84 nS | 526 nS | 0.841 | 0.141 | 15.8 fF | 12.6 fF | 0.0379 fF | 0.0413 fF |  |
| sf | -40 | 1.200 | 2 | 0.600 | 1.347 | 151 nA | 1.81 uS | 12.00 | 7.16 nS | 550 nS | 1.223 | 0.137 | 7.58 fF | 6.33 fF | 0.00884 fF | 0.0096 fF |  |
| sf | 27 | 1.960 | 4 | 0.490 | 1.197 | 149 nA | 1.79 uS | 12.00 | 7.1 nS | 552 nS | 1.099 | 0.132 | 11.4 fF | 9.02 fF | 0.0146 fF | 0.0158 fF |  |
| sf | 125 | 2.910 | 1 | 2.910 | 1.088 | 150 nA | 1.8 uS | 12.00 | 6.79 nS | 525 nS | 0.960 | 0.141 | 16.7 fF | 13.3 fF | 0.0401 fF | 0.0437 fF |  |
| fs | -40 | 1.150 | 2 | 0.575 | 1.203 | 151 nA | 1.81 uS | 12.00 | 7.26 nS | 550 nS | 1.079 | 0.137 | 7.27 fF | 6.06 fF | 0.00847 fF | 0.0092 fF |  |
| fs | 27 | 1.900 | 4 | 0.475 | 1.053 | 151 nA | 1.81 uS | 12.00 | 7.26 nS | 557 nS | 0.955 | 0.132 | 11 fF | 8.74 fF | 0.0141 fF | 0.0153 fF |  |
| fs | 125 | 2.790 | 1 | 2.790 | 0.928 | 150 nA | 1.8 uS | 12.00 | 6.85 nS | 526 nS | 0.800 | 0.141 | 16 fF | 12.7 fF | 0.0383 fF | 0.0418 fF |  |
