# bgr_amp: supply path into vbg through the amplifier's output conductance

## 1. Cause

VREF moved 0.80 mV between VDDA 1.62 and 1.98 V at ss_cold (2.2 mV/V), and the supply rejection was 52 to 54 dB from DC to 100 kHz. Each block was given its own supply source in a copy of the analog part outside the project, and the output's response to each source was read by ac analysis at 1 Hz and 10 kHz. The devices that sit on vbp (core, trim legs, start-up and bias_gen) move together, and together they carried 1.85 mV/V into vbg at ss_cold, of which the amplifier's input (vb less va) accounted for 0.33 mV/V. The gain from that input to vbg is about 5.4, so the amplifier carried nearly all of the line move. The buffer added 0.17 mV/V and the filter nothing.

vbp must follow VDDA exactly so that the mirrors keep their current. The amplifier's output sits on M10, whose drain conductance is referred to VSSA (47 nS at ss_cold, where it carries 0.46 uA at 0.36 V), so every volt on VDDA needed g/gm of input error to push that current through it. Cascoding M10 alone left 0.145 mV/V. The rest came from the folding cascodes. M6 keeps its drain-source voltage while vbp follows VDDA, but M5's drain (o1) stays put, so f1 moves 2.2 % less than f2 (gds over gm of the L = 1 um LVT cascode), and the input devices' drain conductance (0.77 uS each) turns that difference into a current that the input must cancel.

## 2. Fix

M11 and M12, LVT NMOS cascodes with their gates on o1, hold the drains of M9 and M10 about 0.12 V (ss_cold) to 0.16 V (ff_hot) above their sources, and M5 and M6 go to L = 4 um, W = 40 um. The amplifier's input error falls to 0.04 mV/V and vbg's to 0.25 mV/V at ss_cold. The line move is now 0.14 mV at tt, 0.14 mV at ss_cold and 0.17 mV at ff_hot, and the supply rejection at DC is 65.4 to 69.6 dB over the corners at -40 and 85 C. The core loop keeps a phase margin of 67.1 degrees or more, the noise at ff_hot and 85 C reads 35.4 uVrms against 35.9 before, and the headroom edge at ss_cold moves from 1.401 to 1.364 V, because the smaller line slope no longer adds to the knee.

At 10 kHz the supply rejection rose from 53.7 to 56.9 dB at worst (with the 0.3 pF C5 of vref_buffer) and stays below the 60 dB aim. There the split read 0.94 to 0.98 mV/V from the buffer's supply, 0.27 to 0.29 mV/V from the core and 0.14 to 0.19 mV/V from the filter at ss_cold and ff_hot. Of the buffer's share, 0.65 to 0.70 mV/V appears on vflt itself. The input device M1 of vref_buffer has its drain on foldb, which follows VDDA through the PMOS cascode bias, and its gate-drain capacitance injects into the filter node, which above the filter corner has only its 20 pF to ground. The filter's share comes the same way through the gates of its bypass devices, which sit at VDDA while the bypass is open. Both paths lie in vref_buffer and rc_filter. A cut needs foldb held still against VSSA, for example by a cascode bias of M7 and M8 referred to VSSA, which also serves the VDDA dip of ready_holds. Neither was changed here.

## 3. Run that showed it

line and psr at tt, ss_cold and ff_hot before and after the change, the operating point of bgr_amp at ss_cold, 1.62 V and -40 C with the device table of M2, M6, M9 and M10, and the split-supply copy at ss_cold and ff_hot with the ac response at 1 Hz and 10 kHz.
