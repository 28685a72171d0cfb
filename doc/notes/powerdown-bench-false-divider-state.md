# powerdown: false state of the supply divider at the crossings

## 1. Cause

The powerdown testbench ran a transient from a Newton operating point with EN low. At two crossings of the specification's ranges the point was false. At ss transistors with low resistors and capacitors (1.62 V, -40 C) it settled with the node vdiv of the supply divider in bgr_startup at -2754 V and dbot at -1.22 V, and the testbench read -6.79 mA of supply current. At ss_cold with VDDA at 1.98 V an iteration of the same point overflowed the body expression of the divider's lower resistor XRB ("1.89e+165 out of range for ^"), which voids the run although gmin stepping then found the right point and 0.78 nA. In power-down MDP ties the bottom of the divider to VDDA, so every divider node lies at VDDA; the false point exists only because the body coefficient of res_xhigh_po makes a segment's resistance negative thousands of volts off its rail.

## 2. Fix

The circuit is unchanged. The testbench raises VDDA, VCCD and the logic inputs from 0 V over 2 us with EN held low and starts the transient from every node at 0 V (uic), as the macro powers up disabled; the detector testbench already starts this way. The current is averaged from 15 to 20 us as before. A longer run of the same deck at ff_hot with VDDA at 1.62 V read 83.4 nA from 15 to 20 us, 80.2 nA from 35 to 40 us and 78.8 nA from 95 to 100 us, so the figure reads a few per cent above the settled value.

## 3. Runs

`signoff sim` of powerdown, without mismatch samples, on the circuit of commit f2a5dd3, after the fix:

| Case | Power-down current (nA) |
|---|---|
| tt | 1.69 |
| ss_cold | 0.62 |
| ff_hot | 158.8 |
| ss transistors, low resistors and capacitors, 1.62 V, -40 C | 0.62 |
| ff transistors, high resistors and capacitors, 1.98 V, 85 C | 158.8 |
| ss_cold at 1.98 V | 0.85 |
| ff_hot at 1.62 V | 80.8 |

The limit is 500 nA, judged at ff_hot.
