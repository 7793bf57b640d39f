// Reference model of the start-up sequence, written as an edge count rather than a state machine

`timescale 1ns / 1ps

module sequencer_model (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic [3:0] code,
    output logic       clk_en,
    output logic       rst1,
    output logic       rst2,
    output logic       rst3,
    output logic       ready
);

    localparam int RST1_EDGES = 4;
    localparam int RST2_EDGES = 6;
    localparam int READY_EDGES = 8;

    logic running;
    logic code_changed;
    logic [3:0] code_held;
    int edges;

    assign running = en & bias_ok;
    assign code_changed = code != code_held;

    // Reset, and restart on a code change
    always @(negedge running or posedge code_changed) begin
        edges = 0;
        if (!running)
            code_held = 4'd0;
    end

    // The edge that finds a changed code only takes the new code, so a re-run is one
    // edge longer than the count from enable.
    always @(posedge clk) begin
        if (running) begin
            if (code_changed)
                code_held = code;
            else if (edges < READY_EDGES)
                edges = edges + 1;
        end
    end

    assign rst1 = code_changed || edges < RST1_EDGES;
    assign rst2 = code_changed || edges < RST2_EDGES;
    assign rst3 = code_changed || edges < READY_EDGES;
    assign ready = !code_changed && edges == READY_EDGES;
    assign clk_en = !ready;

endmodule
