# sequence: ready_holds attempts

## 1. Cause

ready_holds allows 1 mV of output error while READY is high. Over the slow ramp and the TRIM change the error is below 0.2 mV at every corner measured. The VDDA dip (the corner's supply to 1.2 V in 2 us) sets the figure, because READY can only fall once VDDA has crossed the falling trip, and the output moves before that. At ff_hot the supply falls at 0.39 V/us, the fastest of the three corners.

## 2. Attempts

The table below gives each attempt with the dip figure of the sequence bench.

| Attempt | Change | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| 1 | Supply comparator on the trim-free copy of the output branch, trips centred between the headroom edge and 1.61 V | 1.69 | 2.62 |
| 2 | 0.2 pF supply feed-forward (C5) into the buffer's output-side cascode source, comparator tail from 0.25 to 1 uA | 0.95 | 1.34 |
