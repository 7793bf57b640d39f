// Flip-flop access for the reset test on the RTL

`timescale 1ns / 1ps

module sequencer_flops;

    // force takes static operands only
    logic [3:0] loaded_state;
    logic [3:0] loaded_code;
    int load_errors = 0;

    function automatic int count();
        return $bits(reset_test.dut.state) + $bits(reset_test.dut.code_held);
    endfunction

    // The code input is held equal to the loaded copy while the force lets go, because a
    // forced variable keeps its value after release even with its asynchronous clear low.
    // Released afterwards, a different code then clears the counter as in the netlist.
    task load(input int bits);
        {loaded_code, loaded_state} = bits[7:0];
        force reset_test.dut.code = loaded_code;
        force reset_test.dut.state = loaded_state;
        force reset_test.dut.code_held = loaded_code;
        #1;
        release reset_test.dut.state;
        release reset_test.dut.code_held;
        if ({reset_test.dut.code_held, reset_test.dut.state} !== bits[7:0])
            load_errors++;
        #1;
        release reset_test.dut.code;
    endtask

    task load_unknown();
        force reset_test.dut.state = 4'bxxxx;
        force reset_test.dut.code_held = 4'bxxxx;
        #1;
        release reset_test.dut.state;
        release reset_test.dut.code_held;
        if (reset_test.dut.state !== 4'bxxxx || reset_test.dut.code_held !== 4'bxxxx)
            load_errors++;
        #1;
    endtask

endmodule
