# bgr_core: extracted netlist that changed from one extraction to the next

## 1. Cause

The CI runs of commits 8a3c0ad and 3f2f706, whose circuits and noise testbench are the same, gave different noise figures: 35.906 against 36.947 uV at ff_hot and 85 C, and 31.193 against 30.703 uV at ss_cold and -40 C. Their noise decks were the same line for line; the core netlists were not. Magic writes the 551 parasitic capacitors of the flat extraction in an order that changes from one run to the next, with the same nodes and values. The order of the capacitors changes the order of the solver's sums, and the power-up transient that solves the noise testbench's operating point is sensitive to such rounding (note noise: Q1 and Q2 terms move with the operating point solution). ngspice itself repeats: the deck of the 3f2f706 run, run twice more on one netlist, gave 36.947 uV both times.

## 2. Fix

tools/merge_parallel.py, which writes the netlist that the benches simulate, writes the capacitors sorted by their two nodes and value, numbered again, in the slots that capacitors held. Two extractions of one layout now give the same simulated netlist, and so one commit gives one set of figures. The noise bench's sensitivity to the operating point solution is unchanged; the row keeps its margin of about 3 uV to the 40 uV limit.

## 3. Run that showed it

The two CI runs named above, with their noise decks and cells compared, and the ff_hot 85 C noise deck of the second run run twice more. After the fix, two extractions of the layout gave two different flat netlists and one merged netlist, and the flat netlists of both CI runs gave one merged netlist.
