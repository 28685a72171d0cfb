# bgr_amp: noise attempts

## 1. Cause

The first whole macro gave 64.7 uVrms at tt and 85 C against 40 uVrms, including 14.9 uVrms of filter resistor noise that the noise bench adds because the kit's res_xhigh_po is silent in .noise. Most of the rest was flicker noise below the 8 kHz filter corner. The amplifier's folding sources (25 uVrms each), NMOS mirror (20 each) and input pair (18 each) led, followed by the flicker of Q1 (23) and Q2 (15) and the core mirror (13).

## 2. Attempts

The table below gives the three recorded attempts, with the noise at tt, -40 and 85 C.

| Attempt | Change | Noise (uVrms) |
|---|---|---|
| 1 | Input pair W = 80 um, L = 4 um; tail and folding currents doubled to 10 uA; folding sources as 16 units at L = 8 um; lower NMOS mirror replaced by res_high_po degeneration | 46.5, 46.9 |
| 2 | Input pair W = 160 um; mirror M9, M10 at L = 8 um, W = 16 um; Q1 as two units with Q2 as 48 | 40.1, 41.0 |
| 3 | Folding sources at L = 12 um with LVT cascodes, MPC resized for the cascode headroom at 85 C | 39.5, 40.0 |

After the third attempt the amplifier tail was mirrored from the folding-source unit (see the note bgr_amp: latch through the self-biased tail) and the trim legs moved to L = 9 um, which left 40.4 uVrms at tt and -40 C and 43.4 uVrms at ff_hot. Q1 and Q2 flicker, the core PMOS mirror and the input pair's thermal noise now lead. A larger mirror degeneration and more mirror area are the next steps, each checked against the headroom at ss_cold.

## 3. Run that showed it

noise at tt, ss_cold and ff_hot, -40 and 85 C, with the per-device breakdown of .noise.
