// Testbench that runs the trim program on the model and reads the model's own figures.
`timescale 1ns/1ps

module model_tb #(
    parameter real IREF        = 50e-6,
    parameter real TONE_EMF    = 15.905e-3,   // V, -35 dBm available from the 100 ohm port
    parameter real METER_NOISE = 30.5e-6,     // V rms, one count of the 16-bit meter on 2 V
    parameter int  METER_SEED  = 1,
    parameter int  READINGS    = 16,          // per code, the datasheet's averaging
    parameter int  NOISE_RUNS  = 0,           // trim program runs after the first, each on fresh noise
    parameter bit  LIN         = 1'b0,        // linearity mode for every run
    parameter int  LIN_TRIM    = 0
);

    localparam real F0               = 2.44e9;
    localparam real CLOCK_PERIOD     = 31.25;  // ns, 32 MHz
    localparam real FIRST_EDGE       = 50.0;
    localparam real TESTER_PERIOD    = 100.0;
    localparam real METER_FULL_SCALE = 2.0;
    localparam real SWEEP_START      = 2.0e9;
    localparam real SWEEP_STEP       = 1.0e6;
    localparam int  SWEEP_POINTS     = 901;
    localparam real STEP_0P1DB       = 1.0115794543;  // 10^(0.1/20)
    localparam real SETTLED          = 1000.0;         // ns after release, hundreds of envelope constants

    // CLOCKS
    logic clk = 1'b0;
    logic tester_clk = 1'b0;

    initial begin
        #(FIRST_EDGE - CLOCK_PERIOD);
        forever begin
            clk = 1'b1;
            #(CLOCK_PERIOD / 2.0);
            clk = 1'b0;
            #(CLOCK_PERIOD / 2.0);
        end
    end

    always #(TESTER_PERIOD / 2.0) tester_clk = ~tester_clk;

    // PART ON THE TESTER
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        tester_en;
    logic [1:0]  tester_tsel;
    logic [3:0]  tester_trim;
    logic        tone;
    logic        done;
    logic        pass;
    logic [3:0]  code;
    logic [1:0]  fault;
    logic [15:0] reading = '0;
    real         tested_emf;
    real         tested_vout;
    real         tested_atest;
    logic        tested_ready;

    assign tested_emf = tone ? TONE_EMF : 0.0;

    nemwakelna_part tested (
        .clk(clk), .en(tester_en), .trim(tester_trim), .tsel(tester_tsel), .lin(LIN), .lin_trim(3'(LIN_TRIM)),
        .iref(IREF), .emf(tested_emf),
        .freq(F0), .vout(tested_vout), .atest(tested_atest), .ready(tested_ready)
    );

    trim_tester #(.READINGS(READINGS)) tester (
        .clk(tester_clk), .rst_n(rst_n), .start(start), .reading(reading), .en(tester_en),
        .tsel(tester_tsel), .trim(tester_trim), .tone(tone), .done(done), .pass(pass), .code(code),
        .fault(fault)
    );

    // DC meter on the pad, 16 bits over 0 to 2 V, truncating, with its own noise
    function automatic logic [15:0] meter(input real volts);
        real counts;
        counts = volts / METER_FULL_SCALE * 65536.0;
        if (counts <= 0.0)
            return 16'd0;
        if (counts >= 65535.0)
            return 16'hffff;
        return 16'($rtoi(counts));
    endfunction

    // one reading a tester clock, taken half a period before the tester reads it
    integer meter_seed = METER_SEED;
    real    meter_noise = 0.0;

    always @(negedge tester_clk) begin
        meter_noise = METER_NOISE * real'($dist_normal(meter_seed, 0, 1000000)) / 1.0e6;
        reading = meter(tested_atest + meter_noise);
    end

    // PART FOR THE SWEEPS
    logic       part_en = 1'b0;
    logic [3:0] part_trim = '0;
    logic [1:0] part_tsel = 2'b00;
    real        part_emf = 0.0;
    real        part_freq = F0;
    real        part_vout;
    real        part_atest;
    logic       part_ready;

    nemwakelna_part part (
        .clk(clk), .en(part_en), .trim(part_trim), .tsel(part_tsel), .lin(LIN), .lin_trim(3'(LIN_TRIM)),
        .iref(IREF), .emf(part_emf),
        .freq(part_freq), .vout(part_vout), .atest(part_atest), .ready(part_ready)
    );

    function automatic string fault_name(input logic [1:0] value);
        case (value)
            2'd0:    return "none";
            2'd1:    return "vb_low";
            2'd2:    return "vb_high";
            default: return "flat_detector";
        endcase
    endfunction

    function automatic real decibels(input real ratio);
        return (ratio > 0.0) ? 20.0 * $log10(ratio) : -999.0;
    endfunction

    real    gain_db [16];
    real    curve [SWEEP_POINTS];
    real    peak_hz;
    real    spread;
    real    reading_low;
    real    reading_high;
    real    clock_edge;
    string  case_name;
    int     best;
    int     pick;
    int     top;
    real    a;
    real    b;

    initial begin
        // MODE
        // the model holds the mode's parameters of one lin_trim code alone
        if (LIN && LIN_TRIM != part.model.LIN_CODE)
            $error("lin_trim %0d is not the code %0d of the model's mode parameters", LIN_TRIM, part.model.LIN_CODE);
        $display("mode lin=%0d lin_trim=%0d", LIN, LIN_TRIM);

        // TRIM PROGRAM
        #(2.0 * TESTER_PERIOD);
        rst_n = 1'b1;
        @(negedge tester_clk) start = 1'b1;
        @(negedge tester_clk) start = 1'b0;
        wait (done);
        spread = real'(tester.highest - tester.lowest) / READINGS * METER_FULL_SCALE / 65536.0 * 1000.0;
        $display("tester pass=%0d code=%0d fault=%s spread_mv=%.4f", pass, code, fault_name(fault),
                 pass || fault == 2'd3 ? spread : 0.0);

        // GAIN AND PEAK OF EVERY CODE
        part_en = 1'b1;
        wait (part_ready);
        #(SETTLED);
        part_emf = 1.0;
        best = 0;
        for (int each = 0; each < 16; each++) begin
            part_trim = 4'(each);
            part_freq = F0;
            #1;
            gain_db[each] = decibels(part_vout);
            if (gain_db[each] > gain_db[best])
                best = each;

            top = 0;
            for (int point = 0; point < SWEEP_POINTS; point++) begin
                part_freq = SWEEP_START + point * SWEEP_STEP;
                #1;
                curve[point] = decibels(part_vout);
                if (curve[point] > curve[top])
                    top = point;
            end

            // parabola through the top three points
            if (top == 0 || top == SWEEP_POINTS - 1)
                $display("gain code=%0d gain_db=%.4f peak_ghz=none", each, gain_db[each]);
            else begin
                a = (curve[top + 1] + curve[top - 1]) / 2.0 - curve[top];
                b = (curve[top + 1] - curve[top - 1]) / 2.0;
                peak_hz = SWEEP_START + (top - (a < 0.0 ? b / (2.0 * a) : 0.0)) * SWEEP_STEP;
                $display("gain code=%0d gain_db=%.4f peak_ghz=%.5f", each, gain_db[each], peak_hz / 1.0e9);
            end
        end
        $display("model best=%0d", best);

        // NOISE FIGURE AND DETECTOR AT THE PICK
        pick = pass ? int'(code) : best;
        part_trim = 4'(pick);
        part_freq = F0;
        #1;
        $display("nf code=%0d nf_db=%.4f", pick, part.model.nf_db);
        part_tsel = 2'b01;
        part_emf = TONE_EMF;
        #1;
        reading_low = part_atest;
        part_emf = TONE_EMF * STEP_0P1DB;
        #1;
        reading_high = part_atest;
        $display("detector code=%0d mv_per_0p1db=%.5f", pick, (reading_high - reading_low) * 1000.0);

        // WAKE, EN JUST BEFORE AND JUST AFTER A RISING EDGE
        part_en = 1'b0;
        part_tsel = 2'b00;
        part_emf = TONE_EMF;
        #200;
        for (int late = 0; late < 2; late++) begin
            clock_edge = FIRST_EDGE + $ceil(($realtime + 100.0 - FIRST_EDGE) / CLOCK_PERIOD) * CLOCK_PERIOD;
            #(clock_edge + (late ? 1.0 : -1.0) - $realtime);
            part_en = 1'b1;
            wait (part_ready);
            #(SETTLED);
            case_name = late ? "late" : "early";
            $display("wake case=%s release_ns=%.3f wake_ns=%.3f", case_name,
                     part.model.release_ns - part.model.enable_ns, part.model.wake_ns);
            part_en = 1'b0;
            #200;
        end

        // TRIM PROGRAM AGAIN, EACH RUN ON FRESH METER NOISE
        for (int run = 0; run < NOISE_RUNS; run++) begin
            @(negedge tester_clk) start = 1'b1;
            @(negedge tester_clk) start = 1'b0;
            wait (done);
            $display("noise run=%0d pass=%0d code=%0d", run, pass, code);
        end

        $display("end");
        $finish;
    end

endmodule
