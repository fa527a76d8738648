// Reset test of the wake sequencer: no output may be unknown once en has been low.
`timescale 1ns/1ps

module wake_seq_reset_tb;

    localparam real PERIOD = 31.25;   // ns, 32 MHz
    localparam real STOP   = 1200.0;
    localparam int  CASES  = 5;

    logic clk = 1'b0;
    always #(PERIOD / 2.0) clk = ~clk;

    // STIMULUS
    // 0: en low from time zero and never falling before its first wake
    // 1: every input unknown until en falls, clk unknown for a while after that
    // 2: en high from time zero with the flops and the mode latch unknown, then low
    // 3: en falls mid-count with the clock stopped high
    // 4: en falls mid-count with the clock stopped low
    logic [CASES-1:0] case_clk;
    logic [CASES-1:0] case_en;
    logic [1:0]       case_tsel [CASES];
    logic [3:0]       case_mode [CASES];   // lin and lin_trim
    real              reset_time [CASES];

    initial begin
        case_en = 'x;
        for (int index = 0; index < CASES; index++) begin
            case_tsel[index] = 2'bxx;
            case_mode[index] = 4'bxxxx;
            reset_time[index] = STOP;
        end

        case_en[0] = 1'b0;
        case_tsel[0] = 2'b00;
        case_mode[0] = 4'b1011;
        reset_time[0] = 0.0;

        case_en[2] = 1'b1;
        case_tsel[2] = 2'b10;
        case_mode[2] = 4'b1100;
        case_en[3] = 1'b0;
        case_tsel[3] = 2'b01;
        case_mode[3] = 4'b0001;
        reset_time[3] = 0.0;
        case_en[4] = 1'b0;
        case_tsel[4] = 2'b11;
        case_mode[4] = 4'b1111;
        reset_time[4] = 0.0;
    end

    // clocks of each case: running, unknown or held
    logic hold_clock_1 = 1'b1;
    logic stop_clock_3 = 1'b0;
    logic stop_clock_4 = 1'b0;

    always_comb begin
        case_clk[0] = clk;
        case_clk[1] = hold_clock_1 ? 1'bx : clk;
        case_clk[2] = clk;
        case_clk[3] = stop_clock_3 ? 1'b1 : clk;
        case_clk[4] = stop_clock_4 ? 1'b0 : clk;
    end

    initial begin
        #20.0  case_en[1] = 1'b0;  case_mode[1] = 4'b1010;  reset_time[1] = 20.0;
        #20.0  hold_clock_1 = 1'b0;
        #20.0  case_tsel[1] = 2'b01;
        #40.0  case_en[2] = 1'b0;  reset_time[2] = 100.0;
        #10.3  case_en[0] = 1'b1;  case_en[3] = 1'b1;  case_en[4] = 1'b1;
        #25.0  case_en[1] = 1'b1;  case_en[2] = 1'b1;
        #60.0  stop_clock_3 = 1'b1;
        #7.0   stop_clock_4 = 1'b1;
        #10.0  case_en[3] = 1'b0;  case_en[4] = 1'b0;
        #100.0 stop_clock_3 = 1'b0;  stop_clock_4 = 1'b0;
        #30.0  case_en[3] = 1'b1;  case_en[4] = 1'b1;
        #300.0 case_en = '0;
        #50.0  case_en = '1;
    end

    // SEQUENCERS
    localparam int OUTPUTS = 11;

    logic [OUTPUTS-1:0] outputs [CASES];

    for (genvar index = 0; index < CASES; index++) begin : cases
        wake_seq sequencer (
            .clk(case_clk[index]), .en(case_en[index]), .tsel(case_tsel[index]),
            .lin(case_mode[index][3]), .lin_trim(case_mode[index][2:0]),
            .bias_on(outputs[index][10]), .boost(outputs[index][9]), .fc(outputs[index][8]),
            .mute(outputs[index][7]), .sel_det(outputs[index][6]), .sel_vb(outputs[index][5]),
            .ready(outputs[index][4]), .lin_on(outputs[index][3]), .lin_code(outputs[index][2:0])
        );
    end

    // UNKNOWN OUTPUTS
    // every output bit is looked at on each change and every 0.25 ns, from the time step after its
    // case's reset
    logic [OUTPUTS-1:0] unknown [CASES];

    task automatic look(input int index);
        logic [OUTPUTS-1:0] value;
        value = outputs[index];
        if ($realtime > reset_time[index])
            for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
                if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1 && unknown[index][bit_index] !== 1'b1) begin
                    unknown[index][bit_index] = 1'b1;
                    $display("case %0d: output %0d is %b at %0.3f ns", index, bit_index, value[bit_index], $realtime);
                end
    endtask

    for (genvar index = 0; index < CASES; index++) begin : watch
        always @(outputs[index]) look(index);
    end

    initial begin
        int count;
        for (int index = 0; index < CASES; index++)
            unknown[index] = '0;
        while ($realtime < STOP) begin
            #0.25;
            for (int index = 0; index < CASES; index++)
                look(index);
        end

        count = 0;
        for (int index = 0; index < CASES; index++)
            for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
                count += unknown[index][bit_index];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
