# core_loop: a voltage probe alone misreads the loop

## 1. Cause

The core loop was first opened with a series voltage source between the amplifier output and the mirror gates. The amplifier output is a high-impedance node and the gates load it with some 30 pF, so above a few kilohertz the ratio of the two impedances dominated the reading. The measured gain flattened at 43 dB up to 1 GHz and never crossed 0 dB.

## 2. Fix

Both loop benches use the two-run method of Tian: a series voltage probe and a shunt current probe at the same point, one driven in each run, combined into the loop gain. A test splices the measure into a two-pole loop of known gain and checks the gain, crossing and margin, and that a swapped sign or a missing probe stops the run.

## 3. Run that showed it

core_loop at tt, -40 and 85 C, with the loop gain printed from 1 Hz to 1 GHz.
