# bgr_core layout: kit generators through gencell in batch Magic

## 1. Cause

The unit resistor and the PMOS units were first made with magic::gencell, as the kit's device menu does. Under `magic -dnull` there is no layout window, so gencell could not make its new cell the edit cell. The PMOS unit was drawn but the resistor cell was left empty, and the script went on to place an empty cell. The parameters must also be given to gencell as separate key and value words, not as one dictionary.

## 2. Fix

The script loads a cell of its own for each unit and calls the kit's draw procedure (sky130::sky130_fd_pr__pfet_01v8_draw, sky130::sky130_fd_pr__res_high_po_0p69_draw) with the kit's defaults merged with the unit's parameters. The 0p69 procedure is used only for its drawing rules, and it draws the width that it is given (W = 1 um), which Magic extracts as sky130_fd_pr__res_high_po with w = 1 and l = 5.3.

## 3. Run that showed it

A trial Magic run that extracted one resistor and one PMOS made with gencell. Its netlist held the PMOS, and the resistor cell could not be read.
