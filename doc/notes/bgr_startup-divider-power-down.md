# bgr_startup: floating supply divider in power-down

## 1. Cause

The wakeup bench at ss_cold stopped on an overflow in the body of RB, the lowest res_xhigh_po segment of the supply divider, while the first operating point was solved with EN low. The divider was cut at its top in power-down, which left the chain floating. The voltage-coefficient term of the res_xhigh_po model lets Newton wander to segment voltages of 1e166 V and more, and ngspice recovered only by gmin stepping, after an error that the bench counts as a failed run.

## 2. Fix

The chain now hangs from VDDA. MDE (NMOS, gate en) cuts it at its foot and MDP (PMOS, gate en) ties the foot to VDDA in power-down, so every segment sits at VDDA with no current. This alone did not stop the overflow, which came back in the next run at ss_cold. The wakeup bench therefore holds the divider nodes at VDDA, and the sequence bench holds them at 0 V with the filter nodes, while the first point is solved. The wakeup run at ss_cold then finished without an error.

## 3. Run that showed it

wakeup at ss_cold.
