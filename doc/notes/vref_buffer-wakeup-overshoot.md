# vref_buffer: VREF overshoot to VDDA at wake-up

## 1. Cause

The tail mirror M3 was first biased from the ibias diode, so the input pair drew current within about 100 ns of enable. The folding sources follow vbp, which is slow because 2.5 uA must pull about 5 pF of folding-source gate down from VDDA. Until vbp arrived, M1 pulled foldb low and, through the PMOS cascode M8, dragged the output-device gate down with it. VREF rose to 1.79 V at tt. The LVT pair also went into triode, and its gate charge kicked inp down by 47 mV through the 1 MOhm filter.

## 2. Fix

The tail is biased from its own half-unit diode (M28), fed from vbp by M27, so the tail starts only after the folding sources. The peak at tt is now 1.008 V (1.021 V at ss_cold), and the kick on inp is 8 mV. VREF is within 1 mV of inp about 2.1 us after enable.

A variant that also delayed the PMOS cascode gate (M26 mirrored from vbnc) was dropped. vbpc was left floating during start-up and was pushed to 2.4 V, above VDDA, by the cascode gate capacitance, and VREF still peaked at 1.39 V.

## 3. Run that showed it

Wake-up transient at tt, 1.8 V, 27 C, with en and the 2.5 uA bias stepped together from the power-down state and inp driven through 1 MOhm and 20 pF.
