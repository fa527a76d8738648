// Production trim program: keeps the load tank code with the largest detector reading.
`timescale 1ns/1ps

module trim_tester #(
    parameter int          WAKE_CYCLES   = 16,       // enable to the vb reading
    parameter int          SETTLE_CYCLES = 8,        // code write to its first reading
    parameter int          READINGS      = 16,       // detector readings averaged per code, 1 to 256
    parameter logic [15:0] VB_LOW        = 16'd16384, // 0.5 V on the 2 V meter
    parameter logic [15:0] VB_HIGH       = 16'd32768, // 1.0 V
    parameter logic [15:0] SPREAD_MIN    = 16'd33,    // 1 mV
    parameter logic [15:0] STEP_MIN      = 16'd1      // mean counts by which a higher code must win
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] reading,  // DC meter on atest, 0 to 2 V
    output logic        en,
    output logic [1:0]  tsel,
    output logic [3:0]  trim,
    output logic        tone,     // 2.44 GHz at -35 dBm into the RF port
    output logic        done,
    output logic        pass,
    output logic [3:0]  code,
    output logic [1:0]  fault
);

    localparam logic [1:0] TSEL_DET = 2'b01;
    localparam logic [1:0] TSEL_VB  = 2'b10;

    localparam logic [1:0] FAULT_NONE    = 2'd0;
    localparam logic [1:0] FAULT_VB_LOW  = 2'd1;
    localparam logic [1:0] FAULT_VB_HIGH = 2'd2;
    localparam logic [1:0] FAULT_FLAT    = 2'd3;

    typedef enum logic [2:0] {IDLE, WAKE, READ_VB, SETTLE, READ_DET, DECIDE} state_t;

    // sums of READINGS readings, so the comparisons need no division
    localparam logic [24:0] SPREAD_SUM = 25'(READINGS) * 25'(SPREAD_MIN);
    localparam logic [24:0] STEP_SUM   = 25'(READINGS) * 25'(STEP_MIN);

    state_t      state;
    logic [7:0]  count;
    logic [24:0] sum;
    logic [24:0] total;
    logic [24:0] highest;
    logic [24:0] lowest;

    assign total = sum + 25'(reading);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            count   <= '0;
            sum     <= '0;
            highest <= '0;
            lowest  <= '1;
            en      <= 1'b0;
            tsel    <= 2'b00;
            trim    <= '0;
            tone    <= 1'b0;
            done    <= 1'b0;
            pass    <= 1'b0;
            code    <= '0;
            fault   <= FAULT_NONE;
        end else begin
            case (state)
                // ENABLE AND WAIT
                IDLE: begin
                    if (start) begin
                        en    <= 1'b1;
                        tsel  <= TSEL_VB;
                        trim  <= '0;
                        done  <= 1'b0;
                        pass  <= 1'b0;
                        code  <= '0;
                        fault <= FAULT_NONE;
                        count <= '0;
                        state <= WAKE;
                    end
                end

                WAKE: begin
                    if (count == 8'(WAKE_CYCLES - 1))
                        state <= READ_VB;
                    else
                        count <= count + 8'd1;
                end

                // BIAS WINDOW
                READ_VB: begin
                    if (reading < VB_LOW || reading > VB_HIGH) begin
                        fault <= (reading < VB_LOW) ? FAULT_VB_LOW : FAULT_VB_HIGH;
                        state <= DECIDE;
                    end else begin
                        tsel    <= TSEL_DET;
                        tone    <= 1'b1;
                        highest <= '0;
                        lowest  <= '1;
                        count   <= '0;
                        state   <= SETTLE;
                    end
                end

                // CODE SWEEP
                SETTLE: begin
                    sum <= '0;
                    if (count == 8'(SETTLE_CYCLES - 1)) begin
                        count <= '0;
                        state <= READ_DET;
                    end else
                        count <= count + 8'd1;
                end

                // A higher code is kept only if its mean beats the kept one by more than STEP_MIN,
                // so of two codes within one count the lower stays.
                READ_DET: begin
                    if (count != 8'(READINGS - 1)) begin
                        sum   <= total;
                        count <= count + 8'd1;
                    end else begin
                        if (trim == 4'd0 || total > highest + STEP_SUM) begin
                            highest <= total;
                            code    <= trim;
                        end
                        if (total < lowest)
                            lowest <= total;
                        count <= '0;
                        if (trim == 4'd15)
                            state <= DECIDE;
                        else begin
                            trim  <= trim + 4'd1;
                            state <= SETTLE;
                        end
                    end
                end

                // VERDICT
                DECIDE: begin
                    en    <= 1'b0;
                    tsel  <= 2'b00;
                    tone  <= 1'b0;
                    done  <= 1'b1;
                    state <= IDLE;
                    if (fault == FAULT_NONE && highest - lowest >= SPREAD_SUM) begin
                        pass <= 1'b1;
                        trim <= code;
                    end else begin
                        trim <= '0;
                        code <= '0;
                        if (fault == FAULT_NONE)
                            fault <= FAULT_FLAT;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
