// Brings the lectune filter out of reset once en and bias_ok are both high, and again after
// every change of the tuning code. A Gray-coded counter counts clk edges from START and
// releases rst1, rst2 and rst3 after 4, 6 and 8 edges, raising ready with rst3 and then
// stopping the ring oscillator. A code that differs from the registered copy clears the
// counter at once, which asserts every reset, drops ready and restarts the ring. The next
// edge reloads the copy and the count starts again, so a re-run takes 9 edges in all.

module lectune_sequencer (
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

    // Bits are {late, early, phase[1:0]}. The early bit rises on edge 4, the late bit
    // on edge 8, and the phase bits run a Gray cycle in between. Each step changes
    // exactly one bit, which keeps the output decodes free of glitches.
    localparam logic [3:0] START    = 4'b0000;
    localparam logic [3:0] COUNT1   = 4'b0001;
    localparam logic [3:0] COUNT2   = 4'b0011;
    localparam logic [3:0] COUNT3   = 4'b0010;
    localparam logic [3:0] COUNT4   = 4'b0110;
    localparam logic [3:0] COUNT5   = 4'b0111;
    localparam logic [3:0] COUNT6   = 4'b0101;
    localparam logic [3:0] COUNT7   = 4'b0100;
    localparam logic [3:0] RELEASED = 4'b1100;

    // Keep Yosys from re-encoding the state register, because the decodes rely on the Gray steps.
    (* fsm_encoding = "none" *)
    logic [3:0] state;
    logic [3:0] state_next;
    logic [3:0] code_held;

    logic reset_n;
    logic code_changed;
    logic clear_n;
    logic late;
    logic early;
    logic [1:0] phase;
    logic released;

    assign reset_n = en & bias_ok;
    assign {late, early, phase} = state;

    // Code compare
    // code is asynchronous and the compare can glitch while it moves. Its output only
    // clears the counter and asserts resets, which can cost a re-run but never releases
    // a stage early.
    assign code_changed = code != code_held;
    assign clear_n = reset_n & ~code_changed;

    // Next state
    // Every unused code returns to START, so no register state can stop the clock early.
    always_comb begin
        case (state)
            START:    state_next = COUNT1;
            COUNT1:   state_next = COUNT2;
            COUNT2:   state_next = COUNT3;
            COUNT3:   state_next = COUNT4;
            COUNT4:   state_next = COUNT5;
            COUNT5:   state_next = COUNT6;
            COUNT6:   state_next = COUNT7;
            COUNT7:   state_next = RELEASED;
            RELEASED: state_next = RELEASED;
            default:  state_next = START;
        endcase
    end

    // Reset release is asynchronous to clk. The first step changes only phase[0],
    // so an edge that coincides with the release is either counted or not, and
    // the register cannot land in a wrong state. The same holds when the clear
    // from the code compare lets go, just after the edge that reloaded the copy.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            state <= START;
        else
            state <= state_next;
    end

    // Code copy
    // The copy loads only in START. The compare therefore stays high until the clear
    // has taken every state bit to zero, however short the code change was. A code bit
    // that moves at the loading edge can leave its copy either way, and a wrong copy
    // keeps the compare high until the next edge loads it again.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            code_held <= 4'b0000;
        else if (state == START)
            code_held <= code;
    end

    // Output decodes
    // Each decode is unate in every state bit and sees at most one bit change per step.
    // They also keep rst3 >= rst2 >= rst1 in the unused codes. code_changed can only
    // assert the resets and drop ready, without waiting for the clear to reach the state.
    assign released = late & early & (phase == 2'b00);
    assign rst1     = ~early | code_changed;
    assign rst2     = ~early | (phase[1] & ~late) | code_changed;
    assign rst3     = ~(early & late) | code_changed;
    assign ready    = released & ~code_changed;
    assign clk_en   = ~released | code_changed;

endmodule
