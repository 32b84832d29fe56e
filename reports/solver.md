# Switch-resistor solver against ngspice

Written by `python3 -m egcapwatch solver signoff-typical slow-hot fast-cold` from the build of e9e5943. Do not edit it by hand.

Each stage is the solver's step response (Uyemura, sections 2.1 and 2.2) on R from the resolved card values and a load of the gates that the stage drives, its own equation-11 Cout and, on the cell's output, the kit's middle load. ngspice runs the same edge from the operating point with the kit's fastest slew and measures the stage in place, from its trigger's 50% crossing to its own. These errors are reported and never gated.

## Summary

| configuration | stage edges | modelled | median t50 error | median t10-90 error |
|---|---|---|---|---|
| signoff-typical | 46 | 44 | 111.4% | 288.4% |
| slow-hot | 46 | 44 | 93.9% | 228.6% |
| fast-cold | 46 | 44 | 180.4% | 353.5% |

## Stages

| configuration | cell | arc | input edge | stage | output edge | trigger | trigger 10-90 ngspice (ps) | path | load (fF) | R (kΩ) | t50 solver (ps) | t50 ngspice (ps) | error | t10-90 solver (ps) | t10-90 ngspice (ps) | error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| signoff-typical | lpflow_inputiso1p_1 | A->X | rise | a_68_297# | fall | A | 13.33 | X2 | 3.28 | 0.903 | 3.93 | 17.86 | -78.0% | 8.88 | 21.60 | -58.9% |
| signoff-typical | lpflow_inputiso1p_1 | A->X | rise | X | rise | a_68_297# | -21.60 | X5 | 9.78 | 16.029 | 420.94 | 88.56 | +375.3% | 736.34 | 150.84 | +388.2% |
| signoff-typical | lpflow_inputiso1p_1 | A->X | fall | a_68_297# | rise | A | -13.33 | X0 X4 | 3.28 | 79.154 | 656.58 | 109.89 | +497.5% | 1164.29 | 215.35 | +440.7% |
| signoff-typical | lpflow_inputiso1p_1 | A->X | fall | X | fall | a_68_297# | 215.35 | X1 | 9.78 | 0.707 | 9.44 | 82.68 | -88.6% | 21.06 | 94.72 | -77.8% |
| signoff-typical | lpflow_inputiso1p_1 | SLEEP->X | rise | a_68_297# | fall | SLEEP | 13.33 | X3 | 3.28 | 0.903 | 3.93 | 19.90 | -80.3% | 8.88 | 25.20 | -64.7% |
| signoff-typical | lpflow_inputiso1p_1 | SLEEP->X | rise | X | rise | a_68_297# | -25.20 | X5 | 9.78 | 16.029 | 420.94 | 89.41 | +370.8% | 736.34 | 151.11 | +387.3% |
| signoff-typical | lpflow_inputiso1p_1 | SLEEP->X | fall | a_68_297# | rise | SLEEP | -13.33 | X0 X4 | 3.28 | 79.154 | 656.58 | 121.35 | +441.0% | 1164.29 | 215.38 | +440.6% |
| signoff-typical | lpflow_inputiso1p_1 | SLEEP->X | fall | X | fall | a_68_297# | 215.38 | X1 | 9.78 | 0.707 | 9.44 | 82.70 | -88.6% | 21.06 | 94.71 | -77.8% |
| signoff-typical | lpflow_clkinvkapwr_8 | A->Y | rise | Y | fall | A | 13.33 | X1 X17 X18 X2 X4 X5 X7 X9 | 32.32 | 0.113 | 4.84 | 30.77 | -84.3% | 10.95 | 38.17 | -71.3% |
| signoff-typical | lpflow_clkinvkapwr_8 | A->Y | fall | Y | rise | A | -13.33 | X0 X10 X11 X12 X13 X14 X15 X16 X19 X3 X6 X8 | 32.32 | 1.336 | 115.93 | 28.76 | +303.1% | 202.80 | 42.35 | +378.9% |
| signoff-typical | lpflow_isobufsrc_4 | A->X | rise | a_419_21# | fall | A | 13.33 | X15 | 11.21 | 0.707 | 10.82 | 29.84 | -63.7% | 24.14 | 41.80 | -42.3% |
| signoff-typical | lpflow_isobufsrc_4 | A->X | rise | X | rise | a_419_21# | -41.80 | X0 X10 X14 X2 X3 X4 X6 X7 | 15.73 | 8.014 | 338.50 | 82.10 | +312.3% | 592.13 | 126.74 | +367.2% |
| signoff-typical | lpflow_isobufsrc_4 | A->X | fall | a_419_21# | rise | A | -13.33 | X13 | 11.21 | 16.029 | 482.43 | 70.80 | +581.4% | 843.92 | 145.88 | +478.5% |
| signoff-typical | lpflow_isobufsrc_4 | A->X | fall | X | fall | a_419_21# | 145.88 | X12 X16 X17 X9 | 15.73 | 0.177 | 3.80 | 45.38 | -91.6% | 8.47 | 46.16 | -81.7% |
| signoff-typical | lpflow_isobufsrc_4 | SLEEP->X | rise | X | fall | SLEEP | 13.33 | X1 X11 X5 X8 | 15.73 | 0.177 | 3.80 | 22.28 | -83.0% | 8.47 | 27.86 | -69.6% |
| signoff-typical | lpflow_isobufsrc_4 | SLEEP->X | fall | X | rise | SLEEP | -13.33 | X0 X10 X14 X2 X3 X4 X6 X7 | 15.73 | 8.014 | 338.50 | 88.22 | +283.7% | 592.13 | 126.54 | +367.9% |
| signoff-typical | lpflow_clkbufkapwr_2 | A->X | rise | a_27_47# | fall | A | 13.33 | X1 | 4.97 | 0.903 | 5.96 | 24.39 | -75.6% | 13.48 | 32.81 | -58.9% |
| signoff-typical | lpflow_clkbufkapwr_2 | A->X | rise | X | rise | a_27_47# | -32.81 | X2 X3 | 12.99 | 8.014 | 279.54 | 68.22 | +309.8% | 488.99 | 102.97 | +374.9% |
| signoff-typical | lpflow_clkbufkapwr_2 | A->X | fall | a_27_47# | rise | A | -13.33 | X0 | 4.97 | 16.029 | 214.09 | 37.97 | +463.8% | 374.50 | 55.62 | +573.3% |
| signoff-typical | lpflow_clkbufkapwr_2 | A->X | fall | X | fall | a_27_47# | 55.62 | X4 X5 | 12.99 | 0.451 | 7.78 | 56.73 | -86.3% | 17.60 | 68.98 | -74.5% |
| signoff-typical | lpflow_inputisolatch_1 | D->Q | rise | a_476_47# | fall | D | 13.33 | X13 X5 | 5.95 | 1.729 | 13.12 | 52.67 | -75.1% | 30.28 | 82.85 | -63.5% |
| signoff-typical | lpflow_inputisolatch_1 | D->Q | rise | Q | rise | a_476_47# | -82.85 | X1 | 9.70 | 16.029 | 417.67 | 113.22 | +268.9% | 730.62 | 158.83 | +360.0% |
| signoff-typical | lpflow_inputisolatch_1 | D->Q | rise | a_629_21# | rise | a_476_47# | -82.85 | X14 | 1.96 | 16.029 | 84.53 | 39.96 | +111.5% | 147.87 | 37.69 | +292.4% |
| signoff-typical | lpflow_inputisolatch_1 | D->Q | fall | a_476_47# | rise | D | -13.33 | X15 X7 | 5.95 | 65.832 | 991.44 | 184.94 | +436.1% | 1758.08 | 322.47 | +445.2% |
| signoff-typical | lpflow_inputisolatch_1 | D->Q | fall | Q | fall | a_476_47# | 322.47 | X6 | 9.70 | 0.707 | 9.37 | 104.45 | -91.0% | 20.90 | 119.23 | -82.5% |
| signoff-typical | lpflow_inputisolatch_1 | D->Q | fall | a_629_21# | fall | a_476_47# | 322.47 | X10 | 1.96 | 0.707 | 1.90 | 27.57 | -93.1% | 4.23 | 51.33 | -91.8% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_27_47# | fall | SLEEP_B | 13.33 | X12 | 3.25 | 0.903 | 3.89 | 16.72 | -76.7% | 8.79 | 19.85 | -55.7% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_193_47# | rise | a_27_47# | -19.85 | X9 | 1.69 | 31.300 | 134.07 | 31.37 | +327.3% | 237.54 | 36.09 | +558.2% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_476_47# | fall | a_193_47# | 36.09 | X13 X5 | 5.95 | 1.729 | 13.12 | 49.72 | -73.6% | 30.28 | 84.91 | -64.3% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | Q | rise | a_476_47# | -84.91 | X1 | 9.70 | 16.029 | 417.67 | 113.18 | +269.0% | 730.62 | 158.87 | +359.9% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_629_21# | rise | a_476_47# | -84.91 | X14 | 1.96 | 16.029 | 84.53 | 40.03 | +111.2% | 147.87 | 38.46 | +284.5% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_27_47# | fall | SLEEP_B | 13.33 | X12 | 3.25 | 0.903 | 3.89 | 18.03 | -78.4% | 8.79 | 21.53 | -59.2% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_193_47# | rise | a_27_47# | -21.53 | X9 | 1.69 | 31.300 | 134.07 | 26.00 | +415.7% | 237.54 | 29.20 | +713.6% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_476_47# | rise | a_27_47# | -21.53 | X15 X7 | 5.95 | 65.832 | 991.44 | 160.40 | +518.1% | 1758.08 | 317.08 | +454.5% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | Q | fall | a_476_47# | 317.08 | X6 | 9.70 | 0.707 | 9.37 | 104.51 | -91.0% | 20.90 | 119.13 | -82.5% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_629_21# | fall | a_476_47# | 317.08 | X10 | 1.96 | 0.707 | 1.90 | 27.57 | -93.1% | 4.23 | 51.27 | -91.8% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_505_297# | fall | A | 13.33 | X14 | 5.29 | 0.903 | 6.33 | 31.48 | -79.9% | 14.33 | 37.26 | -61.6% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_714_58# | fall | A | 13.33 | X1 X10 X15 X9 | 3.01 | not modelled: ratioed: X2 still conducting to the old rail, outside the switch-resistor model | | 6.62 | | | 6.24 | |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_620_911# | rise | a_505_297# | -37.26 | X12 | 5.33 | 20.727 | 291.44 | 44.19 | +559.4% | 511.88 | 80.90 | +532.8% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_1028_32# | fall | a_620_911# | 80.90 | X11 | 2.96 | 0.707 | 2.86 | 24.89 | -88.5% | 6.38 | 24.61 | -74.1% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | X | rise | a_1028_32# | -24.61 | X0 | 8.65 | 20.727 | 472.47 | 96.31 | +390.6% | 829.84 | 167.21 | +396.3% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_505_297# | rise | A | -13.33 | X5 | 5.29 | 16.029 | 227.55 | 32.20 | +606.7% | 398.06 | 75.96 | +424.1% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_620_911# | fall | a_505_297# | 75.96 | X3 X4 X7 X8 | 5.33 | not modelled: ratioed: X12 still conducting to the old rail, outside the switch-resistor model | | 17.73 | | | 26.17 | |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_1028_32# | rise | a_620_911# | -26.17 | X6 | 2.96 | 20.727 | 161.98 | 36.65 | +341.9% | 284.49 | 45.87 | +520.2% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_714_58# | rise | a_620_911# | -26.17 | X2 | 3.01 | 20.727 | 164.49 | 46.64 | +252.7% | 288.91 | 40.19 | +618.8% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | X | fall | a_1028_32# | 45.87 | X13 | 8.65 | 0.707 | 8.35 | 46.41 | -82.0% | 18.62 | 57.88 | -67.8% |
| slow-hot | lpflow_inputiso1p_1 | A->X | rise | a_68_297# | fall | A | 13.33 | X2 | 3.27 | 1.789 | 8.04 | 27.36 | -70.6% | 17.87 | 35.91 | -50.2% |
| slow-hot | lpflow_inputiso1p_1 | A->X | rise | X | rise | a_68_297# | -35.91 | X5 | 14.00 | 20.017 | 777.42 | 170.35 | +356.4% | 1350.58 | 295.22 | +357.5% |
| slow-hot | lpflow_inputiso1p_1 | A->X | fall | a_68_297# | rise | A | -13.33 | X0 X4 | 3.27 | 116.504 | 1088.03 | 181.64 | +499.0% | 1879.30 | 312.20 | +501.9% |
| slow-hot | lpflow_inputiso1p_1 | A->X | fall | X | fall | a_68_297# | 312.20 | X1 | 14.00 | 1.315 | 25.99 | 169.40 | -84.7% | 57.03 | 187.05 | -69.5% |
| slow-hot | lpflow_inputiso1p_1 | SLEEP->X | rise | a_68_297# | fall | SLEEP | 13.33 | X3 | 3.27 | 1.789 | 8.04 | 30.77 | -73.9% | 17.87 | 41.38 | -56.8% |
| slow-hot | lpflow_inputiso1p_1 | SLEEP->X | rise | X | rise | a_68_297# | -41.38 | X5 | 14.00 | 20.017 | 777.42 | 171.99 | +352.0% | 1350.58 | 295.78 | +356.6% |
| slow-hot | lpflow_inputiso1p_1 | SLEEP->X | fall | a_68_297# | rise | SLEEP | -13.33 | X0 X4 | 3.27 | 116.504 | 1088.03 | 199.34 | +445.8% | 1879.30 | 312.24 | +501.9% |
| slow-hot | lpflow_inputiso1p_1 | SLEEP->X | fall | X | fall | a_68_297# | 312.24 | X1 | 14.00 | 1.315 | 25.99 | 169.44 | -84.7% | 57.03 | 187.02 | -69.5% |
| slow-hot | lpflow_clkinvkapwr_8 | A->Y | rise | Y | fall | A | 13.33 | X1 X17 X18 X2 X4 X5 X7 X9 | 43.41 | 0.224 | 13.33 | 61.46 | -78.3% | 29.66 | 87.06 | -65.9% |
| slow-hot | lpflow_clkinvkapwr_8 | A->Y | fall | Y | rise | A | -13.33 | X0 X10 X11 X12 X13 X14 X15 X16 X19 X3 X6 X8 | 43.41 | 1.668 | 200.89 | 48.08 | +317.9% | 349.01 | 77.22 | +352.0% |
| slow-hot | lpflow_isobufsrc_4 | A->X | rise | a_419_21# | fall | A | 13.33 | X15 | 11.14 | 1.315 | 20.67 | 43.49 | -52.5% | 45.37 | 63.84 | -28.9% |
| slow-hot | lpflow_isobufsrc_4 | A->X | rise | X | rise | a_419_21# | -63.84 | X0 X10 X14 X2 X3 X4 X6 X7 | 20.90 | 10.009 | 580.26 | 153.25 | +278.6% | 1008.06 | 235.94 | +327.2% |
| slow-hot | lpflow_isobufsrc_4 | A->X | fall | a_419_21# | rise | A | -13.33 | X13 | 11.14 | 20.017 | 618.47 | 94.12 | +557.1% | 1074.44 | 202.41 | +430.8% |
| slow-hot | lpflow_isobufsrc_4 | A->X | fall | X | fall | a_419_21# | 202.41 | X12 X16 X17 X9 | 20.90 | 0.329 | 9.70 | 83.18 | -88.3% | 21.28 | 78.21 | -72.8% |
| slow-hot | lpflow_isobufsrc_4 | SLEEP->X | rise | X | fall | SLEEP | 13.33 | X1 X11 X5 X8 | 20.90 | 0.329 | 9.70 | 39.40 | -75.4% | 21.28 | 55.23 | -61.5% |
| slow-hot | lpflow_isobufsrc_4 | SLEEP->X | fall | X | rise | SLEEP | -13.33 | X0 X10 X14 X2 X3 X4 X6 X7 | 20.90 | 10.009 | 580.26 | 158.61 | +265.8% | 1008.06 | 235.71 | +327.7% |
| slow-hot | lpflow_clkbufkapwr_2 | A->X | rise | a_27_47# | fall | A | 13.33 | X1 | 4.96 | 1.789 | 12.18 | 38.55 | -68.4% | 27.09 | 54.15 | -50.0% |
| slow-hot | lpflow_clkbufkapwr_2 | A->X | rise | X | rise | a_27_47# | -54.15 | X2 X3 | 18.67 | 10.009 | 518.55 | 130.39 | +297.7% | 900.86 | 201.61 | +346.8% |
| slow-hot | lpflow_clkbufkapwr_2 | A->X | fall | a_27_47# | rise | A | -13.33 | X0 | 4.96 | 20.017 | 275.30 | 50.67 | +443.4% | 478.27 | 73.45 | +551.1% |
| slow-hot | lpflow_clkbufkapwr_2 | A->X | fall | X | fall | a_27_47# | 73.45 | X4 X5 | 18.67 | 0.895 | 22.94 | 117.95 | -80.5% | 51.03 | 158.97 | -67.9% |
| slow-hot | lpflow_inputisolatch_1 | D->Q | rise | a_476_47# | fall | D | 13.33 | X13 X5 | 5.93 | 4.797 | 38.28 | 101.85 | -62.4% | 85.99 | 167.26 | -48.6% |
| slow-hot | lpflow_inputisolatch_1 | D->Q | rise | Q | rise | a_476_47# | -167.26 | X1 | 13.88 | 20.017 | 771.01 | 227.98 | +238.2% | 1339.44 | 311.83 | +329.5% |
| slow-hot | lpflow_inputisolatch_1 | D->Q | rise | a_629_21# | rise | a_476_47# | -167.26 | X14 | 2.03 | 20.017 | 112.87 | 70.19 | +60.8% | 196.08 | 59.12 | +231.7% |
| slow-hot | lpflow_inputisolatch_1 | D->Q | fall | a_476_47# | rise | D | -13.33 | X15 X7 | 5.93 | 92.969 | 1574.18 | 280.92 | +460.4% | 2719.01 | 477.66 | +469.2% |
| slow-hot | lpflow_inputisolatch_1 | D->Q | fall | Q | fall | a_476_47# | 477.66 | X6 | 13.88 | 1.315 | 25.77 | 213.09 | -87.9% | 56.56 | 217.41 | -74.0% |
| slow-hot | lpflow_inputisolatch_1 | D->Q | fall | a_629_21# | fall | a_476_47# | 477.66 | X10 | 2.03 | 1.315 | 3.77 | 62.30 | -93.9% | 8.28 | 74.41 | -88.9% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_27_47# | fall | SLEEP_B | 13.33 | X12 | 3.29 | 1.789 | 8.09 | 25.54 | -68.3% | 17.99 | 32.69 | -45.0% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_193_47# | rise | a_27_47# | -32.69 | X9 | 1.75 | 42.947 | 205.57 | 48.86 | +320.7% | 358.07 | 51.52 | +595.0% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_476_47# | fall | a_193_47# | 51.52 | X13 X5 | 5.93 | 4.797 | 38.28 | 99.78 | -61.6% | 85.99 | 168.88 | -49.1% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | Q | rise | a_476_47# | -168.88 | X1 | 13.88 | 20.017 | 771.01 | 227.89 | +238.3% | 1339.44 | 311.90 | +329.4% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_629_21# | rise | a_476_47# | -168.88 | X14 | 2.03 | 20.017 | 112.87 | 70.14 | +60.9% | 196.08 | 60.21 | +225.6% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_27_47# | fall | SLEEP_B | 13.33 | X12 | 3.29 | 1.789 | 8.09 | 27.34 | -70.4% | 17.99 | 35.08 | -48.7% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_193_47# | rise | a_27_47# | -35.08 | X9 | 1.75 | 42.947 | 205.57 | 41.62 | +393.9% | 358.07 | 42.65 | +739.5% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_476_47# | rise | a_27_47# | -35.08 | X15 X7 | 5.93 | 92.969 | 1574.18 | 251.83 | +525.1% | 2719.01 | 472.21 | +475.8% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | Q | fall | a_476_47# | 472.21 | X6 | 13.88 | 1.315 | 25.77 | 213.18 | -87.9% | 56.56 | 217.30 | -74.0% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_629_21# | fall | a_476_47# | 472.21 | X10 | 2.03 | 1.315 | 3.77 | 62.27 | -93.9% | 8.28 | 74.12 | -88.8% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_505_297# | fall | A | 13.33 | X14 | 5.24 | 1.789 | 12.87 | 49.66 | -74.1% | 28.62 | 61.79 | -53.7% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_714_58# | fall | A | 13.33 | X1 X10 X15 X9 | 3.04 | not modelled: ratioed: X2 still conducting to the old rail, outside the switch-resistor model | | 8.95 | | | 7.71 | |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_620_911# | rise | a_505_297# | -61.79 | X12 | 5.34 | 26.367 | 389.38 | 59.92 | +549.8% | 677.03 | 115.36 | +486.9% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_1028_32# | fall | a_620_911# | 115.36 | X11 | 2.96 | 1.315 | 5.49 | 40.89 | -86.6% | 12.06 | 35.58 | -66.1% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | X | rise | a_1028_32# | -35.58 | X0 | 12.30 | 26.367 | 895.75 | 185.82 | +382.1% | 1557.48 | 330.27 | +371.6% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_505_297# | rise | A | -13.33 | X5 | 5.24 | 20.017 | 290.83 | 42.46 | +585.0% | 505.25 | 101.40 | +398.3% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_620_911# | fall | a_505_297# | 101.40 | X3 X4 X7 X8 | 5.34 | not modelled: ratioed: X12 still conducting to the old rail, outside the switch-resistor model | | 30.26 | | | 40.81 | |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_1028_32# | rise | a_620_911# | -40.81 | X6 | 2.96 | 26.367 | 215.61 | 55.33 | +289.6% | 374.88 | 63.42 | +491.1% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_714_58# | rise | a_620_911# | -40.81 | X2 | 3.04 | 26.367 | 221.71 | 72.72 | +204.9% | 385.50 | 57.44 | +571.1% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | X | fall | a_1028_32# | 63.42 | X13 | 12.30 | 1.315 | 22.83 | 89.79 | -74.6% | 50.09 | 121.93 | -58.9% |
| fast-cold | lpflow_inputiso1p_1 | A->X | rise | a_68_297# | fall | A | 13.33 | X2 | 3.29 | 0.492 | 2.09 | 13.12 | -84.0% | 4.80 | 15.25 | -68.5% |
| fast-cold | lpflow_inputiso1p_1 | A->X | rise | X | rise | a_68_297# | -15.25 | X5 | 11.12 | 15.295 | 463.32 | 85.16 | +444.1% | 808.04 | 151.83 | +432.2% |
| fast-cold | lpflow_inputiso1p_1 | A->X | fall | a_68_297# | rise | A | -13.33 | X0 X4 | 3.29 | 65.367 | 508.73 | 78.87 | +545.0% | 917.72 | 159.70 | +474.6% |
| fast-cold | lpflow_inputiso1p_1 | A->X | fall | X | fall | a_68_297# | 159.70 | X1 | 11.12 | 0.387 | 5.72 | 57.33 | -90.0% | 12.93 | 73.59 | -82.4% |
| fast-cold | lpflow_inputiso1p_1 | SLEEP->X | rise | a_68_297# | fall | SLEEP | 13.33 | X3 | 3.29 | 0.492 | 2.09 | 14.49 | -85.5% | 4.80 | 17.97 | -73.3% |
| fast-cold | lpflow_inputiso1p_1 | SLEEP->X | rise | X | rise | a_68_297# | -17.97 | X5 | 11.12 | 15.295 | 463.32 | 85.64 | +441.0% | 808.04 | 151.96 | +431.8% |
| fast-cold | lpflow_inputiso1p_1 | SLEEP->X | fall | a_68_297# | rise | SLEEP | -13.33 | X0 X4 | 3.29 | 65.367 | 508.73 | 87.52 | +481.3% | 917.72 | 159.73 | +474.5% |
| fast-cold | lpflow_inputiso1p_1 | SLEEP->X | fall | X | fall | a_68_297# | 159.73 | X1 | 11.12 | 0.387 | 5.72 | 57.35 | -90.0% | 12.93 | 73.58 | -82.4% |
| fast-cold | lpflow_clkinvkapwr_8 | A->Y | rise | Y | fall | A | 13.33 | X1 X17 X18 X2 X4 X5 X7 X9 | 36.40 | 0.062 | 2.90 | 23.53 | -87.7% | 6.64 | 29.42 | -77.4% |
| fast-cold | lpflow_clkinvkapwr_8 | A->Y | fall | Y | rise | A | -13.33 | X0 X10 X11 X12 X13 X14 X15 X16 X19 X3 X6 X8 | 36.40 | 1.275 | 126.34 | 27.78 | +354.8% | 220.35 | 42.12 | +423.2% |
| fast-cold | lpflow_isobufsrc_4 | A->X | rise | a_419_21# | fall | A | 13.33 | X15 | 11.29 | 0.387 | 5.81 | 21.98 | -73.6% | 13.12 | 29.52 | -55.5% |
| fast-cold | lpflow_isobufsrc_4 | A->X | rise | X | rise | a_419_21# | -29.52 | X0 X10 X14 X2 X3 X4 X6 X7 | 17.60 | 7.648 | 366.54 | 69.38 | +428.3% | 639.25 | 116.21 | +450.1% |
| fast-cold | lpflow_isobufsrc_4 | A->X | fall | a_419_21# | rise | A | -13.33 | X13 | 11.29 | 15.295 | 470.21 | 66.50 | +607.1% | 820.06 | 128.84 | +536.5% |
| fast-cold | lpflow_isobufsrc_4 | A->X | fall | X | fall | a_419_21# | 128.84 | X12 X16 X17 X9 | 17.60 | 0.097 | 2.26 | 30.83 | -92.7% | 5.11 | 40.55 | -87.4% |
| fast-cold | lpflow_isobufsrc_4 | SLEEP->X | rise | X | fall | SLEEP | 13.33 | X1 X11 X5 X8 | 17.60 | 0.097 | 2.26 | 17.34 | -86.9% | 5.11 | 21.52 | -76.2% |
| fast-cold | lpflow_isobufsrc_4 | SLEEP->X | fall | X | rise | SLEEP | -13.33 | X0 X10 X14 X2 X3 X4 X6 X7 | 17.60 | 7.648 | 366.54 | 76.46 | +379.4% | 639.25 | 116.19 | +450.2% |
| fast-cold | lpflow_clkbufkapwr_2 | A->X | rise | a_27_47# | fall | A | 13.33 | X1 | 5.00 | 0.492 | 3.18 | 17.55 | -81.9% | 7.29 | 22.83 | -68.1% |
| fast-cold | lpflow_clkbufkapwr_2 | A->X | rise | X | rise | a_27_47# | -22.83 | X2 X3 | 14.57 | 7.648 | 303.36 | 61.70 | +391.7% | 529.07 | 100.91 | +424.3% |
| fast-cold | lpflow_clkbufkapwr_2 | A->X | fall | a_27_47# | rise | A | -13.33 | X0 | 5.00 | 15.295 | 208.06 | 34.31 | +506.4% | 362.86 | 50.23 | +622.4% |
| fast-cold | lpflow_clkbufkapwr_2 | A->X | fall | X | fall | a_27_47# | 50.23 | X4 X5 | 14.57 | 0.246 | 4.64 | 42.75 | -89.2% | 10.62 | 54.18 | -80.4% |
| fast-cold | lpflow_inputisolatch_1 | D->Q | rise | a_476_47# | fall | D | 13.33 | X13 X5 | 5.98 | 1.055 | 7.53 | 34.60 | -78.2% | 17.99 | 51.76 | -65.3% |
| fast-cold | lpflow_inputisolatch_1 | D->Q | rise | Q | rise | a_476_47# | -51.76 | X1 | 11.04 | 15.295 | 459.66 | 97.46 | +371.6% | 801.65 | 154.32 | +419.5% |
| fast-cold | lpflow_inputisolatch_1 | D->Q | rise | a_629_21# | rise | a_476_47# | -51.76 | X14 | 1.91 | 15.295 | 79.42 | 28.19 | +181.8% | 138.51 | 30.19 | +358.7% |
| fast-cold | lpflow_inputisolatch_1 | D->Q | fall | a_476_47# | rise | D | -13.33 | X15 X7 | 5.98 | 55.025 | 777.93 | 139.98 | +455.7% | 1403.32 | 244.19 | +474.7% |
| fast-cold | lpflow_inputisolatch_1 | D->Q | fall | Q | fall | a_476_47# | 244.19 | X6 | 11.04 | 0.387 | 5.68 | 69.29 | -91.8% | 12.83 | 94.63 | -86.4% |
| fast-cold | lpflow_inputisolatch_1 | D->Q | fall | a_629_21# | fall | a_476_47# | 244.19 | X10 | 1.91 | 0.387 | 0.98 | 7.93 | -87.6% | 2.22 | 38.97 | -94.3% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_27_47# | fall | SLEEP_B | 13.33 | X12 | 3.21 | 0.492 | 2.04 | 12.18 | -83.2% | 4.68 | 14.19 | -67.0% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_193_47# | rise | a_27_47# | -14.19 | X9 | 1.64 | 25.394 | 101.95 | 22.29 | +357.4% | 182.17 | 28.02 | +550.2% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_476_47# | fall | a_193_47# | 28.02 | X13 X5 | 5.98 | 1.055 | 7.53 | 31.03 | -75.7% | 17.99 | 54.34 | -66.9% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | Q | rise | a_476_47# | -54.34 | X1 | 11.04 | 15.295 | 459.66 | 97.44 | +371.7% | 801.65 | 154.35 | +419.4% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D rise | a_629_21# | rise | a_476_47# | -54.34 | X14 | 1.91 | 15.295 | 79.42 | 28.46 | +179.0% | 138.51 | 30.90 | +348.2% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_27_47# | fall | SLEEP_B | 13.33 | X12 | 3.21 | 0.492 | 2.04 | 13.24 | -84.6% | 4.68 | 15.44 | -69.7% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_193_47# | rise | a_27_47# | -15.44 | X9 | 1.64 | 25.394 | 101.95 | 18.24 | +459.1% | 182.17 | 22.06 | +725.9% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_476_47# | rise | a_27_47# | -15.44 | X15 X7 | 5.98 | 55.025 | 777.93 | 117.90 | +559.8% | 1403.32 | 239.02 | +487.1% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | Q | fall | a_476_47# | 239.02 | X6 | 11.04 | 0.387 | 5.68 | 69.31 | -91.8% | 12.83 | 94.53 | -86.4% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B->Q | rise, D fall | a_629_21# | fall | a_476_47# | 239.02 | X10 | 1.91 | 0.387 | 0.98 | 7.92 | -87.6% | 2.22 | 39.04 | -94.3% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_505_297# | fall | A | 13.33 | X14 | 5.34 | 0.492 | 3.40 | 22.39 | -84.8% | 7.79 | 25.81 | -69.8% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_714_58# | fall | A | 13.33 | X1 X10 X15 X9 | 2.98 | not modelled: ratioed: X2 still conducting to the old rail, outside the switch-resistor model | | 4.60 | | | 5.80 | |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_620_911# | rise | a_505_297# | -25.81 | X12 | 5.33 | 18.631 | 262.29 | 37.64 | +596.9% | 460.50 | 65.72 | +600.7% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | a_1028_32# | fall | a_620_911# | 65.72 | X11 | 2.97 | 0.387 | 1.53 | 15.88 | -90.4% | 3.46 | 19.60 | -82.4% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | rise | X | rise | a_1028_32# | -19.60 | X0 | 9.90 | 18.631 | 487.27 | 88.16 | +452.7% | 855.51 | 159.66 | +435.8% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_505_297# | rise | A | -13.33 | X5 | 5.34 | 15.295 | 222.53 | 29.90 | +644.1% | 388.10 | 67.77 | +472.7% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_620_911# | fall | a_505_297# | 67.77 | X3 X4 X7 X8 | 5.33 | not modelled: ratioed: X12 still conducting to the old rail, outside the switch-resistor model | | 10.38 | | | 20.59 | |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_1028_32# | rise | a_620_911# | -20.59 | X6 | 2.97 | 18.631 | 146.26 | 28.54 | +412.5% | 256.79 | 37.85 | +578.4% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | a_714_58# | rise | a_620_911# | -20.59 | X2 | 2.98 | 18.631 | 146.85 | 34.03 | +331.5% | 257.83 | 32.66 | +689.3% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A->X | fall | X | fall | a_1028_32# | 37.85 | X13 | 9.90 | 0.387 | 5.10 | 35.74 | -85.7% | 11.51 | 46.64 | -75.3% |

## Capacitance prediction

The solver's Cin of each input pin, equation 4 with the gate-drain overlap doubled, and the same with each channel term scaled by (VDD - VT)/VDD, beside the measured switching capacitance (mean of its rise and fall).

| configuration | cell | pin | Cin (fF) | scaled Cin (fF) | measured (fF) | error |
|---|---|---|---|---|---|---|
| signoff-typical | lpflow_inputiso1p_1 | A | 1.371 | 0.945 | 1.090 | -13.3% |
| signoff-typical | lpflow_inputiso1p_1 | SLEEP | 1.371 | 0.945 | 1.077 | -12.2% |
| signoff-typical | lpflow_clkinvkapwr_8 | A | 23.443 | 13.078 | 17.982 | -27.3% |
| signoff-typical | lpflow_isobufsrc_4 | A | 2.627 | 1.653 | 2.056 | -19.6% |
| signoff-typical | lpflow_isobufsrc_4 | SLEEP | 10.506 | 6.612 | 8.101 | -18.4% |
| signoff-typical | lpflow_clkbufkapwr_2 | A | 2.208 | 1.310 | 1.709 | -23.3% |
| signoff-typical | lpflow_inputisolatch_1 | D | 1.688 | 1.088 | 1.274 | -14.6% |
| signoff-typical | lpflow_inputisolatch_1 | SLEEP_B | 1.558 | 1.033 | 1.235 | -16.4% |
| signoff-typical | lpflow_lsbuf_lh_isowell_tap_1 | A | 6.938 | 5.323 | 5.623 | -5.3% |
| signoff-typical | lpflow_clkinvkapwr_1 | A | 3.190 | 1.762 | 2.452 | -28.1% |
| signoff-typical | lpflow_clkinvkapwr_2 | A | 5.861 | 3.269 | 4.495 | -27.3% |
| signoff-typical | lpflow_clkinvkapwr_4 | A | 11.721 | 6.539 | 8.991 | -27.3% |
| signoff-typical | lpflow_clkinvkapwr_16 | A | 46.886 | 26.155 | 35.962 | -27.3% |
| slow-hot | lpflow_inputiso1p_1 | A | 1.357 | 0.894 | 1.044 | -14.4% |
| slow-hot | lpflow_inputiso1p_1 | SLEEP | 1.357 | 0.894 | 1.031 | -13.3% |
| slow-hot | lpflow_clkinvkapwr_8 | A | 23.280 | 12.619 | 17.585 | -28.2% |
| slow-hot | lpflow_isobufsrc_4 | A | 2.603 | 1.595 | 2.005 | -20.5% |
| slow-hot | lpflow_isobufsrc_4 | SLEEP | 10.414 | 6.380 | 7.903 | -19.3% |
| slow-hot | lpflow_clkbufkapwr_2 | A | 2.191 | 1.263 | 1.667 | -24.2% |
| slow-hot | lpflow_inputisolatch_1 | D | 1.673 | 1.040 | 1.225 | -15.1% |
| slow-hot | lpflow_inputisolatch_1 | SLEEP_B | 1.544 | 0.984 | 1.191 | -17.4% |
| slow-hot | lpflow_lsbuf_lh_isowell_tap_1 | A | 6.853 | 5.131 | 5.436 | -5.6% |
| slow-hot | lpflow_clkinvkapwr_1 | A | 3.169 | 1.693 | 2.394 | -29.3% |
| slow-hot | lpflow_clkinvkapwr_2 | A | 5.820 | 3.155 | 4.396 | -28.2% |
| slow-hot | lpflow_clkinvkapwr_4 | A | 11.640 | 6.310 | 8.792 | -28.2% |
| slow-hot | lpflow_clkinvkapwr_16 | A | 46.560 | 25.239 | 35.170 | -28.2% |
| fast-cold | lpflow_inputiso1p_1 | A | 1.385 | 0.985 | 1.128 | -12.7% |
| fast-cold | lpflow_inputiso1p_1 | SLEEP | 1.385 | 0.985 | 1.115 | -11.7% |
| fast-cold | lpflow_clkinvkapwr_8 | A | 23.613 | 13.256 | 18.262 | -27.4% |
| fast-cold | lpflow_isobufsrc_4 | A | 2.651 | 1.687 | 2.096 | -19.5% |
| fast-cold | lpflow_isobufsrc_4 | SLEEP | 10.603 | 6.748 | 8.260 | -18.3% |
| fast-cold | lpflow_clkbufkapwr_2 | A | 2.226 | 1.332 | 1.739 | -23.4% |
| fast-cold | lpflow_inputisolatch_1 | D | 1.704 | 1.120 | 1.315 | -14.8% |
| fast-cold | lpflow_inputisolatch_1 | SLEEP_B | 1.573 | 1.068 | 1.272 | -16.0% |
| fast-cold | lpflow_lsbuf_lh_isowell_tap_1 | A | 7.026 | 5.482 | 5.779 | -5.1% |
| fast-cold | lpflow_clkinvkapwr_1 | A | 3.213 | 1.790 | 2.493 | -28.2% |
| fast-cold | lpflow_clkinvkapwr_2 | A | 5.903 | 3.314 | 4.565 | -27.4% |
| fast-cold | lpflow_clkinvkapwr_4 | A | 11.807 | 6.628 | 9.130 | -27.4% |
| fast-cold | lpflow_clkinvkapwr_16 | A | 47.227 | 26.512 | 36.524 | -27.4% |
