.subckt tiny clk d q qn hi vdd vss
Xflop clk d vdd vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
Xgate q vss vss vss vdd vdd node_x sky130_fd_sc_hd__nand2_1
Xinv_0_ qn vdd node_x vss vss vdd sky130_fd_sc_hd__inv_1
Vlink0 hi vdd 0
.ends tiny
