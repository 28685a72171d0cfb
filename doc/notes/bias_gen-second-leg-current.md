# bias_gen: second buffer leg over the supply row with both outputs

## 1. Cause

The second buffer's bias leg was first a copy of the first buffer's leg, 10 units and 2.5 uA. The supply bench at tt then read 127.11 uA with EN09 low and 152.37 uA with both outputs enabled, against 150 uA. The buffer draws about ten times its bias current besides the bias current itself (25.3 uA on 2.5 uA), and the leg's own 2.5 uA flows into the dump with EN09 low, so it is counted in both figures.

## 2. Fix

The leg has 8 units, 2.0 uA, so the second buffer runs at 0.8 of the first one's currents. Both outputs take 146.94 uA at tt and the macro with EN09 low 126.60 uA. At tt the second loop's phase margin fell from 67.4 to 66.7 degrees at no load and 85 C, and VREF09 settled after its load step in 0.36 us against 0.26 us. The stretch target of 140 uA is not met. It needs a bias chain shared by both buffers or less standing current in their output stages, both inside vref_buffer.

## 3. Run that showed it

`signoff sim signoff/sitreftrim.toml supply --corner tt --samples 0`, then buffer_loop and load_step at tt, with 10 and with 8 units.
