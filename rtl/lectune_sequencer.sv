// Brings the lectune filter out of reset once en and bias_ok are both high.
// A 4-bit Gray-coded counter counts clk edges and releases rst1, rst2 and rst3 after
// 4, 6 and 8 edges, raising ready together with rst3.
// The released state maps to itself and drops clk_en, which stops the ring oscillator.
// Every unused code returns to the start state, so no register state can stop the clock early.

module lectune_sequencer (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    output logic clk_en,
    output logic rst1,
    output logic rst2,
    output logic rst3,
    output logic ready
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

    logic reset_n;
    logic late;
    logic early;
    logic [1:0] phase;
    logic released;

    assign reset_n = en & bias_ok;
    assign {late, early, phase} = state;

    // Next state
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
    // the register cannot land in a wrong state.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            state <= START;
        else
            state <= state_next;
    end

    // Output decodes
    // Each decode is unate in every state bit and sees at most one bit change per step.
    // They also keep rst3 >= rst2 >= rst1 in the unused codes.
    assign released = late & early & (phase == 2'b00);
    assign rst1     = ~early;
    assign rst2     = ~early | (phase[1] & ~late);
    assign rst3     = ~(early & late);
    assign ready    = released;
    assign clk_en   = ~released;

endmodule
