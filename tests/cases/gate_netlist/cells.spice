* Cell pin orders for the netlister tests. The inverter order is shuffled on purpose.

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
M1 Q D VGND VNB nfet w=1 l=1
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
M1 Y A VGND VNB nfet w=1 l=1
.ends

.subckt sky130_fd_sc_hd__inv_1 Y VPWR
+ A VNB VGND VPB
M1 Y A VGND VNB nfet w=1 l=1
.ends
