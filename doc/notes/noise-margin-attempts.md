# noise: margin to 40 uV

## 1. Cause

The noise rows read their figure at the operating point of each .noise run. That point used to be the last step of a 300 us power-up transient, which is not a DC solution, and the pnp conductances there read the noise up to 3.7 uV low at -40 C (note noise: Q1 and Q2 terms move with the operating point solution). Solved as a Newton point next to that transient, at ff_hot and 85 C the output noise reads 36.6 uV where the transient gave 35.9 uV, against the specification's 40 uV. The own rows noise_margin and noise09_margin ask for 35 uV on both outputs at every corner and at both temperature ends.

At ff_hot and 85 C the per-device .noise breakdown of VREF (36.05 uV after the first attempt below) was shown below in uV.

| Source | uV |
|---|---|
| core: Q1 flicker | 19.0 |
| filter resistor, kT/C | 15.7 |
| core: Q2, 24 units | 11.3 |
| core: PTAT mirror | 10.8 |
| amplifier input pair | 13.6 |
| amplifier folding sources | 7.8 |
| buffer input pair | 8.3 |
| buffer folding sources | 6.6 |
| buffer NMOS mirror | 5.2 |

The flicker of Q1 falls only with collector current (base current to the power -0.35 in amplitude), and the filter's kT/C only with more than the specification's 20 pF, so the levers left are the amplifier and the buffer, each worth a few tenths of a microvolt per step.

## 2. Attempts

The table below gives each attempt with the worst VREF figure, at ff_hot and 85 C.

| Attempt | Change | VREF (uV) | VREF09 (uV) | Kept |
|---|---|---|---|---|
| 1 | Newton operating point; amplifier output cascoded and folding cascodes lengthened for the supply path | 36.05 | 34.12 | yes |
| 2 | Buffer tail from 10 to 14 units, so the input pair carries 3.2 uA of the folding sources' 6.5 uA | 35.34 | 33.13 | no: load_step09 took 1.80 us at ss_cold and -40 C, and the second loop's phase margin fell to 49 degrees |
| 3 | Amplifier input pair from 640 to 1280 um2 each | 35.28 | 33.47 | yes |

A fourth change, the amplifier's folding sources at L = 20 um, left the power-up transient that seeds the noise bench stalled at ff_hot and 85 C, and was dropped before a figure came out. Moving the buffer's folding current into its input pair, as the review suggested, needs the compensation capacitor to grow with the input pair's transconductance, and then the cascode branch, at about the input device's current, slews the compensation node too slowly for the load step of the second buffer, whose bias leg carries 0.8 of the first one's current to meet supply_current_both.

The best figure is 35.28 uV for VREF at ff_hot and 85 C, and 35.36 uV at the crossing of ff_hot with VDDA at 1.62 V (the document sitreftrim at the crossings of the specification's ranges). noise_margin stays in the pending list, and noise09_margin is met, at 33.56 uV at worst. The specification's noise row is met with 4.6 uV of margin.

## 3. Run that showed it

noise at tt, ss_cold and ff_hot with the per-device breakdown at ff_hot and 85 C; buffer_loop and load_step at ff_hot and ss_cold for the second attempt; core_loop, psr, line, startup and supply at the three corners for the third.

## 4. With the drawn cells

In the CI run of commit 4bb522c, with bgr_amp, ptat_trim, rc_filter and vref_buffer drawn and both filter resistors' noise added in every noise run, the row is met at every corner: 34.84 uV at ff_hot and 85 C, 33.53 uV at tt and 32.35 uV at ss_cold. It left the pending list. The crossings were not run again on the drawn cells.
