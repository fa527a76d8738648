// Wake sequencer of the LNA, holding fast-charge for a fixed count of clocks.
`timescale 1ns/1ps

module wake_seq (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] tsel,
    input  logic       lin,
    input  logic [2:0] lin_trim,
    output logic       bias_on,
    output logic       boost,
    output logic       fc,
    output logic       mute,
    output logic       sel_det,
    output logic       sel_vb,
    output logic       ready,
    output logic       lin_on,
    output logic [2:0] lin_code
);

    // Gray sequence, so one flop changes per clock and no decoded output can glitch
    localparam logic [1:0] COUNT_START   = 2'b00;
    localparam logic [1:0] COUNT_FIRST   = 2'b01;
    localparam logic [1:0] COUNT_SETTLE  = 2'b11;
    localparam logic [1:0] COUNT_RELEASE = 2'b10;

    logic       gated_clk;
    logic       reset_n;
    logic [1:0] sync;
    logic [1:0] count;

    // CLOCK GATE
    // clk OR not en holds the gated clock high in power-down, so clk moves one input of
    // one cell and no internal clock node. En rising gives at most a falling edge, so the
    // first counted edge is the first clk edge after en, as with a latch gate. The kit
    // cell is placed by name, because a mapped nand2b would put clk on its inverter.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__or2b_1 clock_gate (.A(clk), .B_N(en), .X(gated_clk));
`else
    assign gated_clk = clk | ~en;
`endif

    // RESET
    // always_comb runs once at time zero, after the flops wait on their reset, so
    // they are cleared even when en is low from the start and never falls
    always_comb reset_n = en;

    // SYNCHRONISER
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    // RELEASE COUNTER
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n)
            count <= COUNT_START;
        else if (sync[1]) begin
            case (count)
                COUNT_START:   count <= COUNT_FIRST;
                COUNT_FIRST:   count <= COUNT_SETTLE;
                COUNT_SETTLE:  count <= COUNT_RELEASE;
                default:       count <= COUNT_RELEASE;
            endcase
        end
    end

    // MODE LATCH
    // Transparent while en is low and closed while it is high, so a change of lin or
    // lin_trim reaches the stage at the next wake and never while it is unmuted. The
    // outputs are not gated by en, because bias_on low already holds the stage off.
    always_latch begin
        if (!en) begin
            lin_on   <= lin;
            lin_code <= lin_trim;
        end
    end

    // OUTPUTS
    assign bias_on = en;
    // the boost is removed two cycles before the release, so that the gate nodes and the
    // auxiliary MIMs follow vb's step at its removal before the mute falls
    assign boost   = en & ~count[1] & ~count[0];
    assign fc      = en & ~(count[1] & ~count[0]);
    assign mute    = fc;
    assign ready   = en & count[1] & ~count[0];
    assign sel_det = en & (tsel == 2'b01);
    assign sel_vb  = en & (tsel == 2'b10);

endmodule
