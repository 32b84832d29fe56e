# Switch-resistor solver against ngspice

Written by `python3 -m egcapwatch solver signoff-typical slow-hot fast-cold` from the build of eb00cce. Do not edit it by hand.

Each stage is the solver's step response (Uyemura, sections 2.1 and 2.2) on R from the resolved card values, with each device's VT the vth that ngspice evaluates for its size at VBS = 0, |VGS| = VDD and |VDS| = VDD/2, and a load of the gates that the stage drives, its own equation-11 Cout and, on the cell's output, the kit's middle load. ngspice runs the same edge from the operating point with the kit's fastest slew and measures the stage in place, from its trigger's 50% crossing to its own, and times the trigger's own edge from its 10% to its 90% crossing, or 90% to 10% where it falls. These errors are reported and never gated.

## Summary

| configuration | stage edges | modelled | median t50 error | median t10-90 error |
|---|---|---|---|---|
| signoff-typical | 46 | 44 | 85.5% | 115.7% |
| slow-hot | 46 | 44 | 79.3% | 83.0% |
| fast-cold | 46 | 44 | 87.0% | 134.5% |

## Stages

| configuration | cell | arc | input edge | stage | output edge | trigger | trigger 10-90 ngspice (ps) | path | load (fF) | R (kΩ) | t50 solver (ps) | t50 ngspice (ps) | error | t10-90 solver (ps) | t10-90 ngspice (ps) | error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| signoff-typical | lpflow_inputiso1p_1 | A->X | rise | a_68_297# | fall | A | 13.33 | X2 | 3.28 | 1.236 | 7.18 | 17.86 | -59.8% | 14.27 | 21.60 | -34.0% |
| signoff-typical | lpflow_inputiso1p_1 | A->X | rise | X | rise | a_68_297# | 21.60 | X5 | 9.78 | 11.364 | 211.58 | 88.56 | +138.9% | 408.83 | 150.84 | +171.0% |
| signoff-typical | lpflow_inputiso1p_1 | A->X | fall | a_68_297# | rise | A | 13.33 | X0 X4 | 3.28 | 57.401 | 345.35 | 109.89 | +214.3% | 676.60 | 215.35 | +214.2% |
| signoff-typical | lpflow_inputiso1p_1 | A->X | fall | X | fall | a_68_297# | 215.35 | X1 | 9.78 | 0.924 | 15.84 | 82.68 | -80.8% | 31.59 | 94.72 | -66.6% |
| signoff-typical | lpflow_inputiso1p_1 | SLEEP->X | rise | a_68_297# | fall | SLEEP | 13.33 | X3 | 3.28 | 1.236 | 7.18 | 19.90 | -63.9% | 14.27 | 25.20 | -43.4% |
| signoff-typical | lpflow_inputiso1p_1 | SLEEP->X | rise | X | rise | a_68_297# | 25.20 | X5 | 9.78 | 11.364 | 211.58 | 89.41 | +136.6% | 408.83 | 151.11 | +170.5% |
| signoff-typical | lpflow_inputiso1p_1 | SLEEP->X | fall | a_68_297# | rise | SLEEP | 13.33 | X0 X4 | 3.28 | 57.401 | 345.35 | 121.35 | +184.6% | 676.60 | 215.38 | +214.1% |
| signoff-typical | lpflow_inputiso1p_1 | SLEEP->X | fall | X | fall | a_68_297# | 215.38 | X1 | 9.78 | 0.924 | 15.84 | 82.70 | -80.9% | 31.59 | 94.71 | -66.6% |
| signoff-typical | lpflow_clkinvkapwr_8 | A->Y | rise | Y | fall | A | 13.33 | X1 X17 X18 X2 X4 X5 X7 X9 | 32.32 | 0.154 | 8.85 | 30.77 | -71.2% | 17.58 | 38.17 | -53.9% |
| signoff-typical | lpflow_clkinvkapwr_8 | A->Y | fall | Y | rise | A | 13.33 | X0 X10 X11 X12 X13 X14 X15 X16 X19 X3 X6 X8 | 32.32 | 0.947 | 58.27 | 28.76 | +102.6% | 112.60 | 42.35 | +165.9% |
| signoff-typical | lpflow_isobufsrc_4 | A->X | rise | a_419_21# | fall | A | 13.33 | X15 | 11.21 | 0.924 | 18.15 | 29.84 | -39.2% | 36.21 | 41.80 | -13.4% |
| signoff-typical | lpflow_isobufsrc_4 | A->X | rise | X | rise | a_419_21# | 41.80 | X0 X10 X14 X2 X3 X4 X6 X7 | 15.73 | 5.682 | 170.14 | 82.10 | +107.2% | 328.76 | 126.74 | +159.4% |
| signoff-typical | lpflow_isobufsrc_4 | A->X | fall | a_419_21# | rise | A | 13.33 | X13 | 11.21 | 11.364 | 242.49 | 70.80 | +242.5% | 468.56 | 145.88 | +221.2% |
| signoff-typical | lpflow_isobufsrc_4 | A->X | fall | X | fall | a_419_21# | 145.88 | X12 X16 X17 X9 | 15.73 | 0.231 | 6.37 | 45.38 | -86.0% | 12.70 | 46.16 | -72.5% |
| signoff-typical | lpflow_isobufsrc_4 | SLEEP->X | rise | X | fall | SLEEP | 13.33 | X1 X11 X5 X8 | 15.73 | 0.231 | 6.37 | 22.28 | -71.4% | 12.70 | 27.86 | -54.4% |
| signoff-typical | lpflow_isobufsrc_4 | SLEEP->X | fall | X | rise | SLEEP | 13.33 | X0 X10 X14 X2 X3 X4 X6 X7 | 15.73 | 5.682 | 170.14 | 88.22 | +92.9% | 328.76 | 126.54 | +159.8% |
| signoff-typical | lpflow_clkbufkapwr_2 | A->X | rise | a_27_47# | fall | A | 13.33 | X1 | 4.97 | 1.236 | 10.90 | 24.39 | -55.3% | 21.64 | 32.81 | -34.0% |
| signoff-typical | lpflow_clkbufkapwr_2 | A->X | rise | X | rise | a_27_47# | 32.81 | X2 X3 | 12.99 | 5.682 | 140.51 | 68.22 | +106.0% | 271.50 | 102.97 | +163.7% |
| signoff-typical | lpflow_clkbufkapwr_2 | A->X | fall | a_27_47# | rise | A | 13.33 | X0 | 4.97 | 11.364 | 107.61 | 37.97 | +183.4% | 207.93 | 55.62 | +273.8% |
| signoff-typical | lpflow_clkbufkapwr_2 | A->X | fall | X | fall | a_27_47# | 55.62 | X4 X5 | 12.99 | 0.618 | 14.23 | 56.73 | -74.9% | 28.26 | 68.98 | -59.0% |
| signoff-typical | lpflow_inputisolatch_1 | D->Q | rise | a_476_47# | fall | D | 13.33 | X13 X5 | 5.95 | 2.384 | 24.35 | 52.67 | -53.8% | 49.00 | 82.85 | -40.9% |
| signoff-typical | lpflow_inputisolatch_1 | D->Q | rise | Q | rise | a_476_47# | 82.85 | X1 | 9.70 | 11.364 | 209.94 | 113.22 | +85.4% | 405.66 | 158.83 | +155.4% |
| signoff-typical | lpflow_inputisolatch_1 | D->Q | rise | a_629_21# | rise | a_476_47# | 82.85 | X14 | 1.96 | 11.364 | 42.49 | 39.96 | +6.3% | 82.10 | 37.69 | +117.9% |
| signoff-typical | lpflow_inputisolatch_1 | D->Q | fall | a_476_47# | rise | D | 13.33 | X15 X7 | 5.95 | 47.284 | 516.51 | 184.94 | +179.3% | 1011.92 | 322.47 | +213.8% |
| signoff-typical | lpflow_inputisolatch_1 | D->Q | fall | Q | fall | a_476_47# | 322.47 | X6 | 9.70 | 0.924 | 15.71 | 104.45 | -85.0% | 31.35 | 119.23 | -73.7% |
| signoff-typical | lpflow_inputisolatch_1 | D->Q | fall | a_629_21# | fall | a_476_47# | 322.47 | X10 | 1.96 | 0.924 | 3.18 | 27.57 | -88.5% | 6.34 | 51.33 | -87.6% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_27_47# | fall | SLEEP_B | 13.33 | X12 | 3.25 | 1.236 | 7.11 | 16.72 | -57.5% | 14.12 | 19.85 | -28.9% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_193_47# | rise | a_27_47# | 19.85 | X9 | 1.69 | 22.287 | 68.00 | 31.37 | +116.7% | 133.98 | 36.09 | +271.2% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_476_47# | fall | a_193_47# | 36.09 | X13 X5 | 5.95 | 2.384 | 24.35 | 49.72 | -51.0% | 49.00 | 84.91 | -42.3% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | Q | rise | a_476_47# | 84.91 | X1 | 9.70 | 11.364 | 209.94 | 113.18 | +85.5% | 405.66 | 158.87 | +155.3% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_629_21# | rise | a_476_47# | 84.91 | X14 | 1.96 | 11.364 | 42.49 | 40.03 | +6.2% | 82.10 | 38.46 | +113.5% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_27_47# | fall | SLEEP_B | 13.33 | X12 | 3.25 | 1.236 | 7.11 | 18.03 | -60.5% | 14.12 | 21.53 | -34.4% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_193_47# | rise | a_27_47# | 21.53 | X9 | 1.69 | 22.287 | 68.00 | 26.00 | +161.5% | 133.98 | 29.20 | +358.9% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_476_47# | rise | a_27_47# | 21.53 | X15 X7 | 5.95 | 47.284 | 516.51 | 160.40 | +222.0% | 1011.92 | 317.08 | +219.1% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | Q | fall | a_476_47# | 317.08 | X6 | 9.70 | 0.924 | 15.71 | 104.51 | -85.0% | 31.35 | 119.13 | -73.7% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_629_21# | fall | a_476_47# | 317.08 | X10 | 1.96 | 0.924 | 3.18 | 27.57 | -88.5% | 6.34 | 51.27 | -87.6% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_505_297# | fall | A | 13.33 | X14 | 5.29 | 1.236 | 11.58 | 31.48 | -63.2% | 23.00 | 37.26 | -38.3% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_714_58# | fall | A | 13.33 | X1 X10 X15 X9 | 3.01 | not modelled: ratioed: X2 still conducting to the old rail, outside the switch-resistor model | | 6.62 | | | 6.24 | |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_620_911# | rise | a_505_297# | 37.26 | X12 | 5.33 | 14.647 | 145.55 | 44.19 | +229.3% | 283.51 | 80.90 | +250.5% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_1028_32# | fall | a_620_911# | 80.90 | X11 | 2.96 | 0.924 | 4.80 | 24.89 | -80.7% | 9.58 | 24.61 | -61.1% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | X | rise | a_1028_32# | 24.61 | X0 | 8.65 | 14.647 | 235.97 | 96.31 | +145.0% | 459.62 | 167.21 | +174.9% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_505_297# | rise | A | 13.33 | X5 | 5.29 | 11.364 | 114.38 | 32.20 | +255.2% | 221.01 | 75.96 | +191.0% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_620_911# | fall | a_505_297# | 75.96 | X3 X4 X7 X8 | 5.33 | not modelled: ratioed: X12 still conducting to the old rail, outside the switch-resistor model | | 17.73 | | | 26.17 | |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_1028_32# | rise | a_620_911# | 26.17 | X6 | 2.96 | 14.647 | 80.90 | 36.65 | +120.7% | 157.57 | 45.87 | +243.5% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_714_58# | rise | a_620_911# | 26.17 | X2 | 3.01 | 14.647 | 82.15 | 46.64 | +76.1% | 160.02 | 40.19 | +298.1% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | X | fall | a_1028_32# | 45.87 | X13 | 8.65 | 0.924 | 14.00 | 46.41 | -69.8% | 27.93 | 57.88 | -51.7% |
| slow-hot | lpflow_inputiso1p_1 | A->X | rise | a_68_297# | fall | A | 13.33 | X2 | 3.27 | 2.599 | 16.65 | 27.36 | -39.1% | 31.84 | 35.91 | -11.3% |
| slow-hot | lpflow_inputiso1p_1 | A->X | rise | X | rise | a_68_297# | 35.91 | X5 | 14.00 | 14.145 | 388.18 | 170.35 | +127.9% | 742.15 | 295.22 | +151.4% |
| slow-hot | lpflow_inputiso1p_1 | A->X | fall | a_68_297# | rise | A | 13.33 | X0 X4 | 3.27 | 81.584 | 533.53 | 181.64 | +193.7% | 1012.99 | 312.20 | +224.5% |
| slow-hot | lpflow_inputiso1p_1 | A->X | fall | X | fall | a_68_297# | 312.20 | X1 | 14.00 | 1.731 | 44.42 | 169.40 | -73.8% | 87.05 | 187.05 | -53.5% |
| slow-hot | lpflow_inputiso1p_1 | SLEEP->X | rise | a_68_297# | fall | SLEEP | 13.33 | X3 | 3.27 | 2.599 | 16.65 | 30.77 | -45.9% | 31.84 | 41.38 | -23.1% |
| slow-hot | lpflow_inputiso1p_1 | SLEEP->X | rise | X | rise | a_68_297# | 41.38 | X5 | 14.00 | 14.145 | 388.18 | 171.99 | +125.7% | 742.15 | 295.78 | +150.9% |
| slow-hot | lpflow_inputiso1p_1 | SLEEP->X | fall | a_68_297# | rise | SLEEP | 13.33 | X0 X4 | 3.27 | 81.584 | 533.53 | 199.34 | +167.6% | 1012.99 | 312.24 | +224.4% |
| slow-hot | lpflow_inputiso1p_1 | SLEEP->X | fall | X | fall | a_68_297# | 312.24 | X1 | 14.00 | 1.731 | 44.42 | 169.44 | -73.8% | 87.05 | 187.02 | -53.5% |
| slow-hot | lpflow_clkinvkapwr_8 | A->Y | rise | Y | fall | A | 13.33 | X1 X17 X18 X2 X4 X5 X7 X9 | 43.41 | 0.325 | 27.63 | 61.46 | -55.0% | 52.83 | 87.06 | -39.3% |
| slow-hot | lpflow_clkinvkapwr_8 | A->Y | fall | Y | rise | A | 13.33 | X0 X10 X11 X12 X13 X14 X15 X16 X19 X3 X6 X8 | 43.41 | 1.179 | 100.31 | 48.08 | +108.6% | 191.78 | 77.22 | +148.4% |
| slow-hot | lpflow_isobufsrc_4 | A->X | rise | a_419_21# | fall | A | 13.33 | X15 | 11.14 | 1.731 | 35.34 | 43.49 | -18.7% | 69.25 | 63.84 | +8.5% |
| slow-hot | lpflow_isobufsrc_4 | A->X | rise | X | rise | a_419_21# | 63.84 | X0 X10 X14 X2 X3 X4 X6 X7 | 20.90 | 7.072 | 289.73 | 153.25 | +89.1% | 553.93 | 235.94 | +134.8% |
| slow-hot | lpflow_isobufsrc_4 | A->X | fall | a_419_21# | rise | A | 13.33 | X13 | 11.14 | 14.145 | 308.81 | 94.12 | +228.1% | 590.41 | 202.41 | +191.7% |
| slow-hot | lpflow_isobufsrc_4 | A->X | fall | X | fall | a_419_21# | 202.41 | X12 X16 X17 X9 | 20.90 | 0.433 | 16.58 | 83.18 | -80.1% | 32.49 | 78.21 | -58.5% |
| slow-hot | lpflow_isobufsrc_4 | SLEEP->X | rise | X | fall | SLEEP | 13.33 | X1 X11 X5 X8 | 20.90 | 0.433 | 16.58 | 39.40 | -57.9% | 32.49 | 55.23 | -41.2% |
| slow-hot | lpflow_isobufsrc_4 | SLEEP->X | fall | X | rise | SLEEP | 13.33 | X0 X10 X14 X2 X3 X4 X6 X7 | 20.90 | 7.072 | 289.73 | 158.61 | +82.7% | 553.93 | 235.71 | +135.0% |
| slow-hot | lpflow_clkbufkapwr_2 | A->X | rise | a_27_47# | fall | A | 13.33 | X1 | 4.96 | 2.599 | 25.24 | 38.55 | -34.5% | 48.27 | 54.15 | -10.9% |
| slow-hot | lpflow_clkbufkapwr_2 | A->X | rise | X | rise | a_27_47# | 54.15 | X2 X3 | 18.67 | 7.072 | 258.92 | 130.39 | +98.6% | 495.03 | 201.61 | +145.5% |
| slow-hot | lpflow_clkbufkapwr_2 | A->X | fall | a_27_47# | rise | A | 13.33 | X0 | 4.96 | 14.145 | 137.46 | 50.67 | +171.3% | 262.81 | 73.45 | +257.8% |
| slow-hot | lpflow_clkbufkapwr_2 | A->X | fall | X | fall | a_27_47# | 73.45 | X4 X5 | 18.67 | 1.299 | 47.54 | 117.95 | -59.7% | 90.91 | 158.97 | -42.8% |
| slow-hot | lpflow_inputisolatch_1 | D->Q | rise | a_476_47# | fall | D | 13.33 | X13 X5 | 5.93 | 7.099 | 82.95 | 101.85 | -18.6% | 158.30 | 167.26 | -5.4% |
| slow-hot | lpflow_inputisolatch_1 | D->Q | rise | Q | rise | a_476_47# | 167.26 | X1 | 13.88 | 14.145 | 384.98 | 227.98 | +68.9% | 736.03 | 311.83 | +136.0% |
| slow-hot | lpflow_inputisolatch_1 | D->Q | rise | a_629_21# | rise | a_476_47# | 167.26 | X14 | 2.03 | 14.145 | 56.36 | 70.19 | -19.7% | 107.75 | 59.12 | +82.2% |
| slow-hot | lpflow_inputisolatch_1 | D->Q | fall | a_476_47# | rise | D | 13.33 | X15 X7 | 5.93 | 64.812 | 768.47 | 280.92 | +173.6% | 1459.06 | 477.66 | +205.5% |
| slow-hot | lpflow_inputisolatch_1 | D->Q | fall | Q | fall | a_476_47# | 477.66 | X6 | 13.88 | 1.731 | 44.05 | 213.09 | -79.3% | 86.34 | 217.41 | -60.3% |
| slow-hot | lpflow_inputisolatch_1 | D->Q | fall | a_629_21# | fall | a_476_47# | 477.66 | X10 | 2.03 | 1.731 | 6.45 | 62.30 | -89.6% | 12.64 | 74.41 | -83.0% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_27_47# | fall | SLEEP_B | 13.33 | X12 | 3.29 | 2.599 | 16.76 | 25.54 | -34.4% | 32.05 | 32.69 | -2.0% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_193_47# | rise | a_27_47# | 32.69 | X9 | 1.75 | 29.663 | 98.07 | 48.86 | +100.7% | 189.93 | 51.52 | +268.6% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_476_47# | fall | a_193_47# | 51.52 | X13 X5 | 5.93 | 7.099 | 82.95 | 99.78 | -16.9% | 158.30 | 168.88 | -6.3% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | Q | rise | a_476_47# | 168.88 | X1 | 13.88 | 14.145 | 384.98 | 227.89 | +68.9% | 736.03 | 311.90 | +136.0% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_629_21# | rise | a_476_47# | 168.88 | X14 | 2.03 | 14.145 | 56.36 | 70.14 | -19.7% | 107.75 | 60.21 | +78.9% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_27_47# | fall | SLEEP_B | 13.33 | X12 | 3.29 | 2.599 | 16.76 | 27.34 | -38.7% | 32.05 | 35.08 | -8.6% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_193_47# | rise | a_27_47# | 35.08 | X9 | 1.75 | 29.663 | 98.07 | 41.62 | +135.6% | 189.93 | 42.65 | +345.3% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_476_47# | rise | a_27_47# | 35.08 | X15 X7 | 5.93 | 64.812 | 768.47 | 251.83 | +205.2% | 1459.06 | 472.21 | +209.0% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | Q | fall | a_476_47# | 472.21 | X6 | 13.88 | 1.731 | 44.05 | 213.18 | -79.3% | 86.34 | 217.30 | -60.3% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_629_21# | fall | a_476_47# | 472.21 | X10 | 2.03 | 1.731 | 6.45 | 62.27 | -89.6% | 12.64 | 74.12 | -82.9% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_505_297# | fall | A | 13.33 | X14 | 5.24 | 2.599 | 26.66 | 49.66 | -46.3% | 50.99 | 61.79 | -17.5% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_714_58# | fall | A | 13.33 | X1 X10 X15 X9 | 3.04 | not modelled: ratioed: X2 still conducting to the old rail, outside the switch-resistor model | | 8.95 | | | 7.71 | |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_620_911# | rise | a_505_297# | 61.79 | X12 | 5.34 | 18.392 | 189.45 | 59.92 | +216.2% | 364.43 | 115.36 | +215.9% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_1028_32# | fall | a_620_911# | 115.36 | X11 | 2.96 | 1.731 | 9.39 | 40.89 | -77.0% | 18.40 | 35.58 | -48.3% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | X | rise | a_1028_32# | 35.58 | X0 | 12.30 | 18.392 | 435.82 | 185.82 | +134.5% | 838.36 | 330.27 | +153.8% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_505_297# | rise | A | 13.33 | X5 | 5.24 | 14.145 | 145.22 | 42.46 | +242.0% | 277.64 | 101.40 | +173.8% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_620_911# | fall | a_505_297# | 101.40 | X3 X4 X7 X8 | 5.34 | not modelled: ratioed: X12 still conducting to the old rail, outside the switch-resistor model | | 30.26 | | | 40.81 | |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_1028_32# | rise | a_620_911# | 40.81 | X6 | 2.96 | 18.392 | 104.90 | 55.33 | +89.6% | 201.79 | 63.42 | +218.2% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_714_58# | rise | a_620_911# | 40.81 | X2 | 3.04 | 18.392 | 107.87 | 72.72 | +48.3% | 207.51 | 57.44 | +261.2% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | X | fall | a_1028_32# | 63.42 | X13 | 12.30 | 1.731 | 39.01 | 89.79 | -56.5% | 76.46 | 121.93 | -37.3% |
| fast-cold | lpflow_inputiso1p_1 | A->X | rise | a_68_297# | fall | A | 13.33 | X2 | 3.29 | 0.665 | 3.72 | 13.12 | -71.6% | 7.51 | 15.25 | -50.7% |
| fast-cold | lpflow_inputiso1p_1 | A->X | rise | X | rise | a_68_297# | 15.25 | X5 | 11.12 | 10.395 | 214.04 | 85.16 | +151.4% | 417.94 | 151.83 | +175.3% |
| fast-cold | lpflow_inputiso1p_1 | A->X | fall | a_68_297# | rise | A | 13.33 | X0 X4 | 3.29 | 47.683 | 270.99 | 78.87 | +243.6% | 543.83 | 159.70 | +240.5% |
| fast-cold | lpflow_inputiso1p_1 | A->X | fall | X | fall | a_68_297# | 159.70 | X1 | 11.12 | 0.505 | 9.56 | 57.33 | -83.3% | 19.30 | 73.59 | -73.8% |
| fast-cold | lpflow_inputiso1p_1 | SLEEP->X | rise | a_68_297# | fall | SLEEP | 13.33 | X3 | 3.29 | 0.665 | 3.72 | 14.49 | -74.3% | 7.51 | 17.97 | -58.2% |
| fast-cold | lpflow_inputiso1p_1 | SLEEP->X | rise | X | rise | a_68_297# | 17.97 | X5 | 11.12 | 10.395 | 214.04 | 85.64 | +149.9% | 417.94 | 151.96 | +175.0% |
| fast-cold | lpflow_inputiso1p_1 | SLEEP->X | fall | a_68_297# | rise | SLEEP | 13.33 | X0 X4 | 3.29 | 47.683 | 270.99 | 87.52 | +209.6% | 543.83 | 159.73 | +240.5% |
| fast-cold | lpflow_inputiso1p_1 | SLEEP->X | fall | X | fall | a_68_297# | 159.73 | X1 | 11.12 | 0.505 | 9.56 | 57.35 | -83.3% | 19.30 | 73.58 | -73.8% |
| fast-cold | lpflow_clkinvkapwr_8 | A->Y | rise | Y | fall | A | 13.33 | X1 X17 X18 X2 X4 X5 X7 X9 | 36.40 | 0.083 | 5.14 | 23.53 | -78.2% | 10.38 | 29.42 | -64.7% |
| fast-cold | lpflow_clkinvkapwr_8 | A->Y | fall | Y | rise | A | 13.33 | X0 X10 X11 X12 X13 X14 X15 X16 X19 X3 X6 X8 | 36.40 | 0.866 | 58.37 | 27.78 | +110.1% | 113.97 | 42.12 | +170.6% |
| fast-cold | lpflow_isobufsrc_4 | A->X | rise | a_419_21# | fall | A | 13.33 | X15 | 11.29 | 0.505 | 9.70 | 21.98 | -55.9% | 19.58 | 29.52 | -33.7% |
| fast-cold | lpflow_isobufsrc_4 | A->X | rise | X | rise | a_419_21# | 29.52 | X0 X10 X14 X2 X3 X4 X6 X7 | 17.60 | 5.198 | 169.33 | 69.38 | +144.0% | 330.64 | 116.21 | +184.5% |
| fast-cold | lpflow_isobufsrc_4 | A->X | fall | a_419_21# | rise | A | 13.33 | X13 | 11.29 | 10.395 | 217.23 | 66.50 | +226.7% | 424.16 | 128.84 | +229.2% |
| fast-cold | lpflow_isobufsrc_4 | A->X | fall | X | fall | a_419_21# | 128.84 | X12 X16 X17 X9 | 17.60 | 0.126 | 3.78 | 30.83 | -87.7% | 7.63 | 40.55 | -81.2% |
| fast-cold | lpflow_isobufsrc_4 | SLEEP->X | rise | X | fall | SLEEP | 13.33 | X1 X11 X5 X8 | 17.60 | 0.126 | 3.78 | 17.34 | -78.2% | 7.63 | 21.52 | -64.5% |
| fast-cold | lpflow_isobufsrc_4 | SLEEP->X | fall | X | rise | SLEEP | 13.33 | X0 X10 X14 X2 X3 X4 X6 X7 | 17.60 | 5.198 | 169.33 | 76.46 | +121.5% | 330.64 | 116.19 | +184.6% |
| fast-cold | lpflow_clkbufkapwr_2 | A->X | rise | a_27_47# | fall | A | 13.33 | X1 | 5.00 | 0.665 | 5.64 | 17.55 | -67.8% | 11.40 | 22.83 | -50.1% |
| fast-cold | lpflow_clkbufkapwr_2 | A->X | rise | X | rise | a_27_47# | 22.83 | X2 X3 | 14.57 | 5.198 | 140.14 | 61.70 | +127.2% | 273.65 | 100.91 | +171.2% |
| fast-cold | lpflow_clkbufkapwr_2 | A->X | fall | a_27_47# | rise | A | 13.33 | X0 | 5.00 | 10.395 | 96.12 | 34.31 | +180.1% | 187.68 | 50.23 | +273.6% |
| fast-cold | lpflow_clkbufkapwr_2 | A->X | fall | X | fall | a_27_47# | 50.23 | X4 X5 | 14.57 | 0.332 | 8.23 | 42.75 | -80.8% | 16.62 | 54.18 | -69.3% |
| fast-cold | lpflow_inputisolatch_1 | D->Q | rise | a_476_47# | fall | D | 13.33 | X13 X5 | 5.98 | 1.429 | 13.21 | 34.60 | -61.8% | 27.79 | 51.76 | -46.3% |
| fast-cold | lpflow_inputisolatch_1 | D->Q | rise | Q | rise | a_476_47# | 51.76 | X1 | 11.04 | 10.395 | 212.35 | 97.46 | +117.9% | 414.64 | 154.32 | +168.7% |
| fast-cold | lpflow_inputisolatch_1 | D->Q | rise | a_629_21# | rise | a_476_47# | 51.76 | X14 | 1.91 | 10.395 | 36.69 | 28.19 | +30.2% | 71.64 | 30.19 | +137.3% |
| fast-cold | lpflow_inputisolatch_1 | D->Q | fall | a_476_47# | rise | D | 13.33 | X15 X7 | 5.98 | 39.451 | 407.27 | 139.98 | +190.9% | 817.33 | 244.19 | +234.7% |
| fast-cold | lpflow_inputisolatch_1 | D->Q | fall | Q | fall | a_476_47# | 244.19 | X6 | 11.04 | 0.505 | 9.48 | 69.29 | -86.3% | 19.14 | 94.63 | -79.8% |
| fast-cold | lpflow_inputisolatch_1 | D->Q | fall | a_629_21# | fall | a_476_47# | 244.19 | X10 | 1.91 | 0.505 | 1.64 | 7.93 | -79.3% | 3.31 | 38.97 | -91.5% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_27_47# | fall | SLEEP_B | 13.33 | X12 | 3.21 | 0.665 | 3.63 | 12.18 | -70.2% | 7.33 | 14.19 | -48.4% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_193_47# | rise | a_27_47# | 14.19 | X9 | 1.64 | 18.040 | 51.49 | 22.29 | +131.0% | 102.93 | 28.02 | +267.4% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_476_47# | fall | a_193_47# | 28.02 | X13 X5 | 5.98 | 1.429 | 13.21 | 31.03 | -57.4% | 27.79 | 54.34 | -48.9% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | Q | rise | a_476_47# | 54.34 | X1 | 11.04 | 10.395 | 212.35 | 97.44 | +117.9% | 414.64 | 154.35 | +168.6% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_629_21# | rise | a_476_47# | 54.34 | X14 | 1.91 | 10.395 | 36.69 | 28.46 | +28.9% | 71.64 | 30.90 | +131.8% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_27_47# | fall | SLEEP_B | 13.33 | X12 | 3.21 | 0.665 | 3.63 | 13.24 | -72.6% | 7.33 | 15.44 | -52.6% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_193_47# | rise | a_27_47# | 15.44 | X9 | 1.64 | 18.040 | 51.49 | 18.24 | +182.4% | 102.93 | 22.06 | +366.6% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_476_47# | rise | a_27_47# | 15.44 | X15 X7 | 5.98 | 39.451 | 407.27 | 117.90 | +245.5% | 817.33 | 239.02 | +242.0% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | Q | fall | a_476_47# | 239.02 | X6 | 11.04 | 0.505 | 9.48 | 69.31 | -86.3% | 19.14 | 94.53 | -79.7% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_629_21# | fall | a_476_47# | 239.02 | X10 | 1.91 | 0.505 | 1.64 | 7.92 | -79.3% | 3.31 | 39.04 | -91.5% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_505_297# | fall | A | 13.33 | X14 | 5.34 | 0.665 | 6.04 | 22.39 | -73.0% | 12.19 | 25.81 | -52.8% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_714_58# | fall | A | 13.33 | X1 X10 X15 X9 | 2.98 | not modelled: ratioed: X2 still conducting to the old rail, outside the switch-resistor model | | 4.60 | | | 5.80 | |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_620_911# | rise | a_505_297# | 25.81 | X12 | 5.33 | 12.778 | 123.42 | 37.64 | +227.9% | 242.99 | 65.72 | +269.7% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_1028_32# | fall | a_620_911# | 65.72 | X11 | 2.97 | 0.505 | 2.55 | 15.88 | -83.9% | 5.16 | 19.60 | -73.7% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | X | rise | a_1028_32# | 19.60 | X0 | 9.90 | 12.778 | 229.28 | 88.16 | +160.1% | 451.41 | 159.66 | +182.7% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_505_297# | rise | A | 13.33 | X5 | 5.34 | 10.395 | 102.81 | 29.90 | +243.8% | 200.74 | 67.77 | +196.2% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_620_911# | fall | a_505_297# | 67.77 | X3 X4 X7 X8 | 5.33 | not modelled: ratioed: X12 still conducting to the old rail, outside the switch-resistor model | | 10.38 | | | 20.59 | |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_1028_32# | rise | a_620_911# | 20.59 | X6 | 2.97 | 12.778 | 68.82 | 28.54 | +141.1% | 135.50 | 37.85 | +258.0% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_714_58# | rise | a_620_911# | 20.59 | X2 | 2.98 | 12.778 | 69.10 | 34.03 | +103.1% | 136.05 | 32.66 | +316.5% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | X | fall | a_1028_32# | 37.85 | X13 | 9.90 | 0.505 | 8.51 | 35.74 | -76.2% | 17.18 | 46.64 | -63.2% |

## Capacitance prediction

The solver's Cin of each input pin, equation 4 with the gate-drain overlap doubled, and the same with each channel term scaled by (VDD - VT)/VDD, beside the measured whole-edge switching capacitance (mean of its rising and falling whole-edge charges), which depends on neither the slew nor the load.

| configuration | cell | pin | Cin (fF) | scaled Cin (fF) | measured (fF) | error |
|---|---|---|---|---|---|---|
| signoff-typical | lpflow_inputiso1p_1 | A | 1.371 | 0.930 | 1.090 | -14.7% |
| signoff-typical | lpflow_inputiso1p_1 | SLEEP | 1.371 | 0.930 | 1.077 | -13.6% |
| signoff-typical | lpflow_clkinvkapwr_8 | A | 23.443 | 14.643 | 17.980 | -18.6% |
| signoff-typical | lpflow_isobufsrc_4 | A | 2.627 | 1.723 | 2.056 | -16.2% |
| signoff-typical | lpflow_isobufsrc_4 | SLEEP | 10.506 | 6.892 | 8.101 | -14.9% |
| signoff-typical | lpflow_clkbufkapwr_2 | A | 2.208 | 1.409 | 1.709 | -17.6% |
| signoff-typical | lpflow_inputisolatch_1 | D | 1.688 | 1.123 | 1.274 | -11.9% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B | 1.558 | 1.049 | 1.235 | -15.1% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A | 6.938 | 4.928 | 5.623 | -12.3% |
| signoff-typical | lpflow_clkinvkapwr_1 | A | 3.190 | 2.000 | 2.452 | -18.4% |
| signoff-typical | lpflow_clkinvkapwr_2 | A | 5.861 | 3.661 | 4.495 | -18.6% |
| signoff-typical | lpflow_clkinvkapwr_4 | A | 11.721 | 7.321 | 8.991 | -18.6% |
| signoff-typical | lpflow_clkinvkapwr_16 | A | 46.886 | 29.285 | 35.961 | -18.6% |
| slow-hot | lpflow_inputiso1p_1 | A | 1.357 | 0.868 | 1.044 | -16.8% |
| slow-hot | lpflow_inputiso1p_1 | SLEEP | 1.357 | 0.868 | 1.031 | -15.8% |
| slow-hot | lpflow_clkinvkapwr_8 | A | 23.280 | 14.052 | 17.584 | -20.1% |
| slow-hot | lpflow_isobufsrc_4 | A | 2.603 | 1.663 | 2.005 | -17.1% |
| slow-hot | lpflow_isobufsrc_4 | SLEEP | 10.414 | 6.651 | 7.903 | -15.8% |
| slow-hot | lpflow_clkbufkapwr_2 | A | 2.191 | 1.348 | 1.667 | -19.1% |
| slow-hot | lpflow_inputisolatch_1 | D | 1.673 | 1.066 | 1.225 | -13.0% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B | 1.544 | 0.993 | 1.191 | -16.6% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A | 6.853 | 4.729 | 5.436 | -13.0% |
| slow-hot | lpflow_clkinvkapwr_1 | A | 3.169 | 1.918 | 2.394 | -19.9% |
| slow-hot | lpflow_clkinvkapwr_2 | A | 5.820 | 3.513 | 4.396 | -20.1% |
| slow-hot | lpflow_clkinvkapwr_4 | A | 11.640 | 7.026 | 8.792 | -20.1% |
| slow-hot | lpflow_clkinvkapwr_16 | A | 46.560 | 28.104 | 35.167 | -20.1% |
| fast-cold | lpflow_inputiso1p_1 | A | 1.385 | 0.974 | 1.128 | -13.7% |
| fast-cold | lpflow_inputiso1p_1 | SLEEP | 1.385 | 0.974 | 1.115 | -12.6% |
| fast-cold | lpflow_clkinvkapwr_8 | A | 23.613 | 15.132 | 18.260 | -17.1% |
| fast-cold | lpflow_isobufsrc_4 | A | 2.651 | 1.779 | 2.096 | -15.1% |
| fast-cold | lpflow_isobufsrc_4 | SLEEP | 10.603 | 7.116 | 8.259 | -13.8% |
| fast-cold | lpflow_clkbufkapwr_2 | A | 2.226 | 1.457 | 1.739 | -16.2% |
| fast-cold | lpflow_inputisolatch_1 | D | 1.704 | 1.164 | 1.315 | -11.5% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B | 1.573 | 1.090 | 1.272 | -14.3% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A | 7.026 | 5.098 | 5.779 | -11.8% |
| fast-cold | lpflow_clkinvkapwr_1 | A | 3.213 | 2.066 | 2.493 | -17.1% |
| fast-cold | lpflow_clkinvkapwr_2 | A | 5.903 | 3.783 | 4.565 | -17.1% |
| fast-cold | lpflow_clkinvkapwr_4 | A | 11.807 | 7.566 | 9.130 | -17.1% |
| fast-cold | lpflow_clkinvkapwr_16 | A | 47.227 | 30.265 | 36.519 | -17.1% |
