# vref_buffer: output error at the start of a VDDA dip

## 1. Cause

The sequence bench dips VDDA from the corner's supply to 1.2 V in 2 us. With the trim-free detector in place, ready_holds still read 1.69 mV at ss_cold and 2.62 mV at ff_hot, all of it in the dip. The output was written out around the dip with the analog part and the sequencer as in the bench. At ss_cold (0.21 V/us) VREF fell 1.7 mV within 0.13 us of the start of the fall, while VDDA was still at 1.59 V and READY rightly high, and then sat 0.9 mV low for as long as the supply kept falling. The output-device gate must follow VDDA down, and the capacitance from that node to ground needs a current that only the first stage supplied, through an input error. At ff_hot (0.39 V/us) the comparator took 200 ns to flip after VDDA passed the falling trip, and in that time VREF drifted 1.5 mV with vflt.

## 2. Fix

C5, a 0.2 pF MIM capacitor from VDDA to casb, draws that current through M10 instead. At ss_cold the standing error while VDDA falls is gone and the first excursion is 1.0 mV from the value before the dip. A 0.4 pF capacitor overcorrected by 0.9 mV. The supply comparator's tail was raised from 0.25 to 1 uA to shorten its delay.

## 3. Run that showed it

sequence at ss_cold and ff_hot, and the same deck cut to a 90 us run with the dip at 45 us and the supply, output, filter and detector nodes written out, with and without C5.
