# Model trim record

Run: make model-trim on commit 9ef475f.

Every code was solved by the model on a 1 C grid from -40 to 85 C at each corner, from the
parameters that the model bench fitted there. Figures are from the model, not the transistors.

## tt

The search picks code 0111 with a drift of 16.74 ppm/C, and the production trim picks code 0111 with a drift of 16.74 ppm/C. The largest step between codes is 17.06 ppm/C and the coefficients span -132.1 to +107.9 ppm/C about the centre code.

The table lists each code.

| Code | VREF at 27 C (V) | Coefficient (ppm/C) | From centre (ppm/C) | Drift (ppm/C) |
|---|---|---|---|---|
| 0000 | 0.95996 | -120.76 | -132.14 | 119.57 |
| 0001 | 0.96486 | -103.70 | -115.08 | 102.54 |
| 0010 | 0.96975 | -86.79 | -98.17 | 85.67 |
| 0011 | 0.97463 | -70.05 | -81.43 | 68.95 |
| 0100 | 0.97951 | -53.45 | -64.83 | 53.16 |
| 0101 | 0.98438 | -37.01 | -48.39 | 39.07 |
| 0110 | 0.98925 | -20.73 | -32.10 | 26.87 |
| 0111 | 0.99411 | -4.60 | -15.98 | 16.74 |
| 1000 | 0.99897 | +11.38 | +0.00 | 21.19 |
| 1001 | 1.00383 | +27.22 | +15.84 | 31.53 |
| 1010 | 1.00868 | +42.92 | +31.54 | 44.29 |
| 1011 | 1.01352 | +58.47 | +47.09 | 59.37 |
| 1100 | 1.01836 | +73.88 | +62.50 | 74.76 |
| 1101 | 1.02320 | +89.15 | +77.77 | 90.01 |
| 1110 | 1.02803 | +104.28 | +92.90 | 105.12 |
| 1111 | 1.03286 | +119.28 | +107.90 | 120.10 |

## ss_cold

The search picks code 0111 with a drift of 18.46 ppm/C, and the production trim picks code 0111 with a drift of 18.46 ppm/C. The largest step between codes is 17.02 ppm/C and the coefficients span -131.8 to +107.7 ppm/C about the centre code.

The table lists each code.

| Code | VREF at 27 C (V) | Coefficient (ppm/C) | From centre (ppm/C) | Drift (ppm/C) |
|---|---|---|---|---|
| 0000 | 0.95982 | -124.31 | -131.84 | 122.97 |
| 0001 | 0.96470 | -107.28 | -114.82 | 105.98 |
| 0010 | 0.96959 | -90.42 | -97.95 | 89.14 |
| 0011 | 0.97446 | -73.71 | -81.25 | 72.46 |
| 0100 | 0.97933 | -57.15 | -64.69 | 56.35 |
| 0101 | 0.98420 | -40.75 | -48.29 | 41.83 |
| 0110 | 0.98906 | -24.50 | -32.04 | 29.14 |
| 0111 | 0.99392 | -8.40 | -15.94 | 18.46 |
| 1000 | 0.99877 | +7.54 | +0.00 | 18.67 |
| 1001 | 1.00362 | +23.34 | +15.80 | 28.44 |
| 1010 | 1.00846 | +39.00 | +31.47 | 40.73 |
| 1011 | 1.01330 | +54.52 | +46.99 | 55.58 |
| 1100 | 1.01813 | +69.90 | +62.36 | 70.93 |
| 1101 | 1.02296 | +85.14 | +77.60 | 86.15 |
| 1110 | 1.02779 | +100.24 | +92.70 | 101.23 |
| 1111 | 1.03261 | +115.20 | +107.67 | 116.18 |

## ff_hot

The search picks code 0111 with a drift of 16.61 ppm/C, and the production trim picks code 0111 with a drift of 16.61 ppm/C. The largest step between codes is 17.11 ppm/C and the coefficients span -132.5 to +108.2 ppm/C about the centre code.

The table lists each code.

| Code | VREF at 27 C (V) | Coefficient (ppm/C) | From centre (ppm/C) | Drift (ppm/C) |
|---|---|---|---|---|
| 0000 | 0.96046 | -114.68 | -132.50 | 113.69 |
| 0001 | 0.96537 | -97.57 | -115.39 | 96.61 |
| 0010 | 0.97026 | -80.62 | -98.44 | 79.69 |
| 0011 | 0.97516 | -63.82 | -81.64 | 63.11 |
| 0100 | 0.98005 | -47.18 | -65.00 | 47.98 |
| 0101 | 0.98493 | -30.70 | -48.52 | 34.65 |
| 0110 | 0.98981 | -14.37 | -32.19 | 23.28 |
| 0111 | 0.99468 | +1.80 | -16.02 | 16.61 |
| 1000 | 0.99955 | +17.82 | +0.00 | 25.62 |
| 1001 | 1.00442 | +33.70 | +15.88 | 36.83 |
| 1010 | 1.00928 | +49.44 | +31.62 | 50.34 |
| 1011 | 1.01414 | +65.03 | +47.21 | 65.72 |
| 1100 | 1.01899 | +80.48 | +62.66 | 81.15 |
| 1101 | 1.02384 | +95.79 | +77.97 | 96.43 |
| 1110 | 1.02868 | +110.96 | +93.14 | 111.58 |
| 1111 | 1.03352 | +125.99 | +108.17 | 126.60 |
