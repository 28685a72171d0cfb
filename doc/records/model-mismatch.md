# Model mismatch record

Run: make model-mismatch on commit 9ef475f.

30 mismatch samples of the model bench gave the spread of each fitted term below. 500 samples were then drawn from those spreads with seed 1, each searched on a 1 C grid from -40 to 85 C. Figures are from the model, not the transistors.

The loop offset's level and slope, the buffer offset, the mirror ratio and the unit fits of the pnp and resistor units are drawn together from their covariance over the fitted samples, because each sample's terms are fitted against its own units. Each trim leg is drawn apart. The fitted terms at 27 C are listed below.

| Term | Mean | Standard deviation |
|---|---|---|
| PTAT loop offset, Vos and the pnp and resistor mismatch (uV) | -61.8252 | 1247 |
| slope of the PTAT loop offset (uV/C) | -2.10503 | 6.505 |
| buffer offset (uV) | -252.302 | 872.9 |
| output mirror ratio m_out | 0.748537 | 0.009032 |
| LSB ratio m_lsb | 0.0087982 | 0.0001407 |

The drawn samples give the figures below. The last column counts the samples that miss the limit.

| Figure | Mean | Standard deviation | Least | Most | Limit | Misses |
|---|---|---|---|---|---|---|
| drift after trim (ppm/C) | 16.98 | 1.69 | 12.73 | 22.53 | at most 50 | 0 |
| drift after the production trim (ppm/C) | 17.16 | 1.92 | 12.73 | 25.18 | at most 50 | 0 |
| largest trim step (ppm/C) | 17.43 | 0.44 | 16.34 | 18.94 | at most 20 | 0 |
| lowest coefficient from centre (ppm/C) | -132.10 | 2.49 | -139.98 | -124.81 | at most -100 | 0 |
| highest coefficient from centre (ppm/C) | 107.90 | 2.05 | 101.87 | 114.63 | at least 100 | 0 |
| drift at the centre code (ppm/C) | 24.39 | 7.76 | 13.22 | 47.96 | reported | 0 |
| VREF at 27 C, centre code (V) | 0.9988 | 0.0042 | 0.9858 | 1.0117 | reported | 0 |

The production trim chose another code than the search in 59 of 500 samples.

As a check of the draw, the transistors of the 30 fitted samples give a drift at the centre code of 24.28 ppm/C on average, with a standard deviation of 7.55 and a most of 45.99 ppm/C, on their 12.5 C grid.
