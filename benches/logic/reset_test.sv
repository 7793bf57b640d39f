// Reset test of lectune_sequencer from every flip-flop state and from power-up unknowns

`timescale 1ns / 1ps

module reset_test;

    // A re-run from a changed code takes 9 edges, and an unused state or an out-of-date
    // copy costs no more than that, so every state must be released within 9 edges.
    localparam int EDGE_LIMIT = 9;
    localparam int EXTRA_EDGES = 3;
    localparam realtime SETTLE = 3.0;
    localparam int SHOWN = 20;

    logic clk;
    logic en;
    logic bias_ok;
    logic [3:0] code;

    wire clk_en, rst1, rst2, rst3, ready;

    int runs = 0;
    int checks = 0;
    int unknown_outputs = 0;
    int never_released = 0;
    int most_edges = 0;

    lectune_sequencer dut (
        .clk(clk), .en(en), .bias_ok(bias_ok), .code(code),
        .clk_en(clk_en), .rst1(rst1), .rst2(rst2), .rst3(rst3), .ready(ready)
    );

    // Flip-flop access for this view: load(bits), load_unknown(), count() and load_errors
    sequencer_flops flops ();

    task automatic check_known(input string label);
        logic [4:0] outputs;
        outputs = {clk_en, rst1, rst2, rst3, ready};
        checks++;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= SHOWN)
                    $display("unknown output at %0t ps (%s): {clk_en, rst1, rst2, rst3, ready} = %b",
                             $time, label, outputs);
            end
        end
    endtask

    function automatic bit released();
        return ready === 1'b1 && clk_en === 1'b0 && rst1 === 1'b0 && rst2 === 1'b0 && rst3 === 1'b0;
    endfunction

    task automatic cycle(input string label);
        clk = 1;
        #(SETTLE);
        check_known(label);
        #5 clk = 0;
        #(SETTLE);
        check_known(label);
        #5;
    endtask

    // Counts edges until released, then gives a few more edges, as a ring that stops late
    // would, and checks that the state holds.
    task automatic run_to_release(input string label);
        int edges;
        edges = 0;
        check_known(label);
        while (!released() && edges < EDGE_LIMIT) begin
            cycle(label);
            edges++;
        end
        runs++;
        if (!released()) begin
            never_released++;
            if (never_released <= SHOWN)
                $display("not released after %0d edges (%s)", EDGE_LIMIT, label);
        end else begin
            if (edges > most_edges)
                most_edges = edges;
            edges = 0;
            while (released() && edges < EXTRA_EDGES) begin
                cycle(label);
                edges++;
            end
            if (!released()) begin
                never_released++;
                if (never_released <= SHOWN)
                    $display("left the released state (%s)", label);
            end
        end
    endtask

    // Power-up unknowns cleared by en or bias_ok held low, then the sequence
    task automatic from_unknown(input logic en_first, input logic bias_first, input int edges_in_reset,
                                input logic [3:0] value);
        string label;
        label = $sformatf("unknown state, en %b, bias_ok %b, code %0d", en_first, bias_first, value);
        en = 1;
        bias_ok = 1;
        code = value;
        flops.load_unknown();
        en = en_first;
        bias_ok = bias_first;
        #(SETTLE);
        check_known({label, ", in reset"});
        repeat (edges_in_reset) cycle({label, ", in reset"});
        en = 1;
        #(SETTLE);
        check_known(label);
        bias_ok = 1;
        #(SETTLE);
        run_to_release(label);
    endtask

    // Every loaded state with every code
    task automatic from_every_state();
        int states;
        string label;
        states = 1 << flops.count();
        for (int state = 0; state < states; state++) begin
            for (int value = 0; value < 16; value++) begin
                label = $sformatf("state %0d, code %0d", state, value);
                en = 1;
                bias_ok = 1;
                code = value[3:0];
                flops.load(state);
                #(SETTLE);
                run_to_release(label);
            end
        end
    endtask

    initial begin
        clk = 0;
        en = 0;
        bias_ok = 0;
        code = 0;
        #1;
        for (int value = 0; value < 16; value += 5) begin
            from_unknown(0, 0, 0, value[3:0]);
            from_unknown(0, 1, 2, value[3:0]);
            from_unknown(1, 0, 2, value[3:0]);
        end
        from_every_state();
        $display("reset_runs = %0d", runs);
        $display("reset_checks = %0d", checks);
        $display("reset_flops = %0d", flops.count());
        $display("reset_load_errors = %0d", flops.load_errors);
        $display("reset_most_edges = %0d", most_edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("never_released = %0d", never_released);
        $finish;
    end

endmodule
