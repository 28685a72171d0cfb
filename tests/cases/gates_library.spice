* gates_library: three cells with the kit's names and pin orders, bodies
* reduced to one resistor each, for the netlist writer's tests

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
R0 A Y 1k
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
R0 D Q 1k
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
R0 VPWR HI 1k
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
R0 A Y 1k
.ends
