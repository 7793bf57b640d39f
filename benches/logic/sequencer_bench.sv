// Self-checking bench of lectune_sequencer against sequencer_model

`timescale 1ns / 1ps

module sequencer_bench;

    // Every output is compared 3 ns after each event. The kit's cell models give each
    // flip-flop 1 ns of delay and the gates none, so both views have settled by then.
    // Asynchronous inputs never move in the 3 ns before a rising edge for the same reason,
    // except where a case below places them on purpose. A code change is also checked
    // after 0.5 ns, before any flip-flop has moved, because the resets and ready must
    // follow it through gates alone.
    localparam realtime SETTLE = 3.0;
    localparam realtime QUICK = 0.5;
    localparam int RANDOM_EVENTS = 20000;
    localparam int SHOWN_FAILURES = 20;

    logic clk;
    logic en;
    logic bias_ok;
    logic [3:0] code;

    wire clk_en, rst1, rst2, rst3, ready;
    wire model_clk_en, model_rst1, model_rst2, model_rst3, model_ready;

    int seed = 1;
    int checks = 0;
    int failures = 0;
    bit ring_mode = 0;

    // Coverage, from the model
    int releases = 0;
    int restarts_released = 0;
    int restarts_counting = 0;
    int resets_counting = 0;

    lectune_sequencer dut (
        .clk(clk), .en(en), .bias_ok(bias_ok), .code(code),
        .clk_en(clk_en), .rst1(rst1), .rst2(rst2), .rst3(rst3), .ready(ready)
    );

    sequencer_model model (
        .clk(clk), .en(en), .bias_ok(bias_ok), .code(code),
        .clk_en(model_clk_en), .rst1(model_rst1), .rst2(model_rst2), .rst3(model_rst3),
        .ready(model_ready)
    );

    // The model's count as the last check saw it, just before the next event
    int seen_edges = 0;
    logic seen_running = 0;

    always @(posedge model_ready)
        releases++;

    always @(posedge model.code_changed)
        if (seen_running) begin
            if (seen_edges == model.READY_EDGES)
                restarts_released++;
            else if (seen_edges > 0)
                restarts_counting++;
        end

    always @(negedge model.running)
        if (seen_edges > 0 && seen_edges < model.READY_EDGES)
            resets_counting++;

    // Comparison
    task automatic compare(input string name, input logic actual, input logic expected,
                           input string label);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= SHOWN_FAILURES)
                $display("mismatch at %0t ps (%s): %s is %b, model %b (en %b, bias_ok %b, code %0d)",
                         $time, label, name, actual, expected, en, bias_ok, code);
        end
    endtask

    task automatic check(input string label);
        compare("clk_en", clk_en, model_clk_en, label);
        compare("rst1", rst1, model_rst1, label);
        compare("rst2", rst2, model_rst2, label);
        compare("rst3", rst3, model_rst3, label);
        compare("ready", ready, model_ready, label);
        seen_edges = model.edges;
        seen_running = model.running;
    endtask

    task automatic settle(input string label);
        #(SETTLE);
        check(label);
    endtask

    // Stimulus
    function automatic int pick(input int low, input int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    task automatic rising(input string label);
        clk = 1;
        settle(label);
    endtask

    task automatic falling(input string label);
        clk = 0;
        settle(label);
    endtask

    task automatic cycle(input string label);
        rising(label);
        #(pick(0, 12));
        falling(label);
        #(pick(0, 12));
    endtask

    task automatic cycles(input int count, input string label);
        repeat (count) cycle(label);
    endtask

    task automatic change_code(input logic [3:0] value, input string label);
        code = value;
        #(QUICK);
        if (model.code_changed)
            check({label, ", before the flip-flops move"});
    endtask

    task automatic set_code(input logic [3:0] value, input string label);
        change_code(value, label);
        settle(label);
    endtask

    task automatic enable(input string label);
        en = 1;
        settle(label);
        bias_ok = 1;
        settle(label);
    endtask

    // Directed cases
    task automatic directed();
        code = 4'd0;
        en = 0;
        bias_ok = 0;
        clk = 0;
        settle("power-up");

        // Clock edges during reset, then a clean start at code 0
        cycles(3, "edges in reset");
        enable("enable");
        cycles(12, "start at code 0");

        // Start at a nonzero code, which first reloads the copy
        en = 0;
        settle("en low");
        set_code(4'd9, "code moves in reset");
        enable("enable at code 9");
        cycles(12, "start at code 9");

        // en drops mid-count
        set_code(4'd3, "code change when released");
        cycles(5, "count");
        en = 0;
        settle("en low mid-count");
        cycles(2, "edges with en low");
        en = 1;
        settle("en back");
        cycles(11, "count after en");

        // bias_ok glitches low mid-count and when released
        set_code(4'd4, "code change");
        cycles(6, "count");
        bias_ok = 0;
        #2 bias_ok = 1;
        settle("bias_ok glitch mid-count");
        cycles(10, "count after glitch");
        bias_ok = 0;
        #2 bias_ok = 1;
        settle("bias_ok glitch when released");
        cycles(10, "count after glitch");

        // Code changes during the count
        set_code(4'd5, "code change");
        cycles(3, "count");
        set_code(4'd6, "code change 3 edges into a re-run");
        cycles(6, "count");
        set_code(4'd7, "code change 6 edges into a re-run");
        cycles(11, "count");

        // Code change 100 ps after the releasing edge, before the flip-flops move
        set_code(4'd8, "code change");
        cycles(8, "count to the edge before release");
        clk = 1;
        #0.1;
        set_code(4'd10, "code change at the releasing edge");
        falling("after the releasing edge");
        cycles(10, "count");

        // Code change just before the releasing edge
        set_code(4'd11, "code change");
        cycles(8, "count to the edge before release");
        set_code(4'd12, "code change before the releasing edge");
        cycles(10, "count");

        // Code changes with the clock stopped: the outputs move without any edge
        set_code(4'd13, "code change with the clock stopped");
        #500;
        check("clock stopped for 500 ns");
        cycles(9, "ring restarted");

        // Several changes in a row, between edges and across the reload edge
        set_code(4'd1, "first of a row");
        set_code(4'd2, "second of a row");
        change_code(4'd3, "three changes 1 ns apart");
        #0.5;
        change_code(4'd14, "three changes 1 ns apart");
        #0.5;
        set_code(4'd15, "three changes 1 ns apart");
        cycle("reload edge");
        set_code(4'd0, "change after the reload edge");
        cycle("second reload edge");
        cycles(3, "count");
        set_code(4'd15, "change back to the earlier code");
        cycles(10, "count");

        // A code pulse that returns to the held code before any edge still restarts
        change_code(4'd6, "code pulse");
        #1.5;
        set_code(4'd15, "code pulse");
        cycles(9, "count after pulse");

        // Code change together with en low, and en back with the copy out of date
        en = 0;
        set_code(4'd2, "en low with a code change");
        en = 1;
        settle("en back");
        cycles(10, "count");
    endtask

    // Random events, about one in fourteen of them a disturbance, so that most runs
    // between disturbances reach the released state. In ring mode the clock runs only
    // while clk_en and bias_ok are high, as the bias block's ring does, so codes also
    // change with the clock stopped.
    task automatic random_events();
        int choice;
        for (int index = 0; index < RANDOM_EVENTS; index++) begin
            choice = pick(0, 999);
            if (choice < 700) begin
                if (!ring_mode || (clk_en === 1'b1 && bias_ok))
                    cycle("random edge");
                else begin
                    #(pick(5, 60));
                    check("random wait, clock stopped");
                end
            end else if (choice < 730) begin
                set_code(4'(pick(0, 15)), "random code");
            end else if (choice < 740) begin
                change_code(4'(pick(0, 15)), "random burst of codes");
                #(pick(1, 2));
                change_code(4'(pick(0, 15)), "random burst of codes");
                #(pick(1, 2));
                set_code(4'(pick(0, 15)), "random burst of codes");
            end else if (choice < 747) begin
                en = !en;
                settle("random en");
            end else if (choice < 754) begin
                bias_ok = !bias_ok;
                settle("random bias_ok");
            end else if (choice < 762) begin
                bias_ok = 0;
                #(pick(2, 5)) bias_ok = 1;
                settle("random bias_ok glitch");
            end else if (choice < 770) begin
                en = 0;
                #(pick(2, 5)) en = 1;
                settle("random en glitch");
            end else if (choice < 800) begin
                ring_mode = !ring_mode;
            end else if (choice < 900 && !(en && bias_ok)) begin
                en = 1;
                bias_ok = 1;
                settle("random enable");
            end else begin
                #(pick(5, 200));
                check("random wait");
            end
        end
    endtask

    initial begin
        if ($value$plusargs("seed=%d", seed))
            $display("seed %0d", seed);
        #1;
        directed();
        random_events();
        $display("bench_releases = %0d", releases);
        $display("bench_restarts_released = %0d", restarts_released);
        $display("bench_restarts_counting = %0d", restarts_counting);
        $display("bench_resets_counting = %0d", resets_counting);
        $display("bench_checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
