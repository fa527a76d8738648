// Trim program against a table of detector readings by code, for known answers.
`timescale 1ns/1ps

module tester_table_tb #(
    parameter int READINGS  = 1,
    parameter int ALTERNATE = 0,    // counts added and taken away on alternate tester clocks
    parameter bit PHASE     = 0     // sign of the first clock's error
);

    localparam real         PERIOD  = 100.0;
    localparam logic [15:0] VB_READ = 16'd24576;   // 0.75 V

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [15:0] reading = '0;
    logic        en;
    logic [1:0]  tsel;
    logic [3:0]  trim;
    logic        tone;
    logic        done;
    logic        pass;
    logic [3:0]  code;
    logic [1:0]  fault;
    logic [15:0] table_counts [16];
    logic        odd = PHASE;

    always #(PERIOD / 2.0) clk = ~clk;

    trim_tester #(.READINGS(READINGS)) tester (
        .clk(clk), .rst_n(rst_n), .start(start), .reading(reading), .en(en), .tsel(tsel), .trim(trim),
        .tone(tone), .done(done), .pass(pass), .code(code), .fault(fault)
    );

    // METER
    always @(negedge clk) begin
        odd = ~odd;
        if (tsel == 2'b10)
            reading = VB_READ;
        else if (tsel == 2'b01)
            reading = odd ? table_counts[trim] + 16'(ALTERNATE) : table_counts[trim] - 16'(ALTERNATE);
        else
            reading = '0;
    end

    initial begin
        $readmemh("readings.hex", table_counts);
        #(2.0 * PERIOD);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (done);
        $display("table pass=%0d code=%0d fault=%0d", pass, code, fault);
        $finish;
    end

endmodule
