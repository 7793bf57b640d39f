/* Hand-written gate netlist in the form Yosys writes, with two kinds of flip-flop */

module lectune_sequencer(clk, en, code, ready);
  input clk;
  wire clk;
  input en;
  wire en;
  input [1:0] code;
  wire [1:0] code;
  output ready;
  wire ready;
  wire [1:0] held;
  wire \state_reg[0] ;
  sky130_fd_sc_hd__dfrtp_1 \state_reg[0]$flop  (
    .CLK(clk),
    .D(code[0]),
    .Q(held[0]),
    .RESET_B(en)
  );
  sky130_fd_sc_hd__nand2_1 _3_ (.A(held[0]), .B(held[1]), .Y(ready));
  sky130_fd_sc_hd__edfxtp_1 _4_ (
    .CLK(clk),
    .D(code[1]),
    .DE(en),
    .Q(held[1])
  );
endmodule
