/* Hand-written gate netlist in the form Yosys writes */

module tiny(clk, d, q, qn, hi);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  output qn;
  output hi;
  wire [1:0] bus;
  wire \node.x ;
  (* src = "tiny.sv:12" *)
  sky130_fd_sc_hd__dfrtp_1 flop (
    .CLK(clk),
    .D(d),
    .RESET_B(1'b1),
    .Q(bus[0])
  );
  sky130_fd_sc_hd__nand2_1 gate (.A(bus[0]), .B(1'h0), .Y(\node.x ));
  sky130_fd_sc_hd__inv_1 \inv[0] (
    .Y(bus[1]),
    .A(\node.x )
  );
  assign q = bus[0];
  assign { qn, hi } = { bus[1], 1'b1 };
endmodule
