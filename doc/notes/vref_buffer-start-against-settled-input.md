# vref_buffer: overshoot when the buffer starts against a settled input

## 1. Cause

The second buffer starts at each EN09 rise with its input already settled on the tap, and the first buffer does the same after a short EN dip with the core still up. In the en09 testbench at ff_hot the output stayed low for 2.5 us while the bias came up, then rose to 0.989 V (92 mV above its final value) within 0.3 us. The buffer's nodes were written out around the EN09 rise. vbp takes about 2 us to come down from VDDA, and the NMOS cascode gate vbnc, copied from vbp through a small leg, came up last. Meanwhile the folding current charged the mirror gate mira to 1.8 V, because the NMOS cascode M9 did not yet conduct. When vbnc arrived, M12 sank far more than the folding current, the output gate fell to 1.05 V and the output device drove VREF09 past its final value before the loop had control.

A first change, vbnc copied from vbpc so that the cascodes conduct before the folding sources, made it worse: VREF09 went to 1.97 V. With the cascodes on early, M10 joined the output gate, still released and sitting near VDDA, to casb, which C1 and C5 hold near ground, and the charge shared between them pulled the gate down.

## 2. Fix

The output gate is held at VDDA until the tail bias is up. M35, which pulls the gate high, is now driven by rel, the inverse of hold. hold is pulled high while the buffer is off (M44) and, once enabled, is pulled low by M42, a tail unit on vbn, against half a unit from vbp (M43), so it falls only when vbn carries the tail bias. By then the cascodes, which copy vbpc (M23), have settled casb under the held gate, and the loop starts from a defined state with its Miller capacitors in control. mira is held low while the buffer is off (M41). The detector adds 0.34 uA per enabled buffer.

On the en09 testbench the peak of VREF09 above its final value after the EN09 rises and the 50 ns dip is 0.16 mV at tt, 0.20 mV at ss_cold and 0.96 mV at ff_hot. On the wake-up testbench, which now dips EN for 50 ns with READY high, the peak of VREF is 0.17 mV at tt and ss_cold and 0.23 mV at ff_hot. wakeup09 is 5.0 us at tt and 8.6 us at ss_cold.

## 3. Run that showed it

`signoff sim signoff/sitreftrim.toml en09 --corner ff_hot`, with the deck copied from its run folder and the second buffer's nodes written out for 36 us, before and after each change. Then en09 and wakeup at tt, ss_cold and ff_hot.
