// Self-checking testbench of the wake sequencer inside the real-number model.
`timescale 1ns/1ps

module wake_seq_tb;

    localparam real PERIOD   = 31.25;           // ns, 32 MHz
    localparam real SETTLE   = 0.01;            // ns after an input edge, zero-delay logic
    localparam real EARLIEST = 4.0 * PERIOD;    // release window, en to ready
    localparam real LATEST   = 5.0 * PERIOD;
    localparam int  PHASES   = 32;              // en's phase steps over one clock period
    localparam real EMF      = 5e-3;            // V
    localparam real F0       = 2.44e9;
    localparam real IREF     = 50e-6;
    localparam real ONE_DB   = 1.1220184543;    // 10^(1/20)
    localparam int  REPORTED = 20;              // failures printed in full

    // CLOCK
    // the first rising edge falls at PERIOD / 2
    logic clk = 1'b0;
    always #(PERIOD / 2.0) clk = ~clk;

    // MODEL
    logic       en = 1'b0;
    logic [3:0] trim = 4'd7;
    logic [1:0] tsel = 2'b00;
    logic       lin = 1'b0;
    logic [2:0] lin_trim = 3'd0;
    real        iref = 0.0;
    real        emf = EMF;
    real        freq = F0;
    real        vout;
    real        atest;
    logic       ready;

    nemwakelna_model dut (
        .clk(clk), .en(en), .trim(trim), .tsel(tsel), .lin(lin), .lin_trim(lin_trim), .iref(iref),
        .emf(emf), .freq(freq), .vout(vout), .atest(atest), .ready(ready)
    );

    // SEQUENCER OUTPUTS
    wire bias_on = dut.sequencer.bias_on;
    wire boost   = dut.sequencer.boost;
    wire fc      = dut.sequencer.fc;
    wire mute    = dut.sequencer.mute;
    wire sel_det = dut.sequencer.sel_det;
    wire sel_vb  = dut.sequencer.sel_vb;
    wire [6:0] outputs = {bias_on, boost, fc, mute, sel_det, sel_vb, ready};
    wire       lin_on   = dut.sequencer.lin_on;
    wire [2:0] lin_code = dut.sequencer.lin_code;
    wire [3:0] mode = {lin_on, lin_code};

    // EDGE RECORD
    int  changes = 0;
    real boost_fall = -1.0;
    real fc_fall = -1.0;
    real mute_fall = -1.0;
    real ready_rise = -1.0;
    real vout_first_edge = -1.0;

    int  mode_changes = 0;

    always @(outputs) changes++;
    always @(mode) mode_changes++;
    always @(negedge boost) boost_fall = $realtime;
    always @(negedge fc) fc_fall = $realtime;
    always @(negedge mute) mute_fall = $realtime;

    // the model's output at the first clock edge after the release
    always @(posedge ready) begin
        ready_rise = $realtime;
        @(posedge clk);
        #(SETTLE);
        vout_first_edge = vout;
    end

    // CHECKS
    int failures = 0;

    task automatic check(input bit pass, input string what);
        if (!pass) begin
            failures++;
            if (failures <= REPORTED)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input real value, input real wanted);
        return (value - wanted < 0.001) && (wanted - value < 0.001);
    endfunction

    task automatic check_decode(input string when);
        check(sel_det === (en && tsel == 2'b01), $sformatf("sel_det with en %b, tsel %b, %s", en, tsel, when));
        check(sel_vb === (en && tsel == 2'b10), $sformatf("sel_vb with en %b, tsel %b, %s", en, tsel, when));
    endtask

    // every tsel code, then back to the one given
    task automatic sweep_decode(input logic [1:0] kept, input string when);
        for (int code = 0; code < 4; code++) begin
            tsel = code[1:0];
            #(SETTLE);
            check_decode(when);
        end
        tsel = kept;
        #(SETTLE);
    endtask

    // MODE INPUTS
    // with en low the held mode follows lin and lin_trim
    task automatic check_mode_follows(input string when);
        check(lin_on === lin && lin_code === lin_trim,
              $sformatf("lin_on, lin_code are %b, %b with lin, lin_trim at %b, %b, %s",
                        lin_on, lin_code, lin, lin_trim, when));
    endtask

    task automatic sweep_mode(input logic kept_lin, input logic [2:0] kept_trim, input string when);
        for (int value = 0; value < 16; value++) begin
            {lin, lin_trim} = value[3:0];
            #(SETTLE);
            check_mode_follows(when);
        end
        lin = kept_lin;
        lin_trim = kept_trim;
        #(SETTLE);
        check_mode_follows(when);
    endtask

    // with en high nothing may move the held mode
    task automatic disturb_mode(input logic [3:0] held, input string when);
        int mode_before;
        mode_before = mode_changes;
        for (int value = 0; value < 16; value++) begin
            {lin, lin_trim} = value[3:0] ^ held;
            #(SETTLE);
        end
        check(mode_changes == mode_before, $sformatf("lin_on or lin_code moved with lin_trim %s", when));
        check(mode === held, $sformatf("lin_on, lin_code are %b, not the %b held at en, %s", mode, held, when));
    endtask

    // en low: nothing moves while the clock runs
    task automatic power_down(input logic [1:0] select);
        int changes_before;
        int mode_before;
        changes_before = changes;
        mode_before = mode_changes;
        repeat (4) @(posedge clk);
        #(SETTLE);
        check(changes == changes_before, "an output changed with en low and the clock running");
        check(mode_changes == mode_before, "lin_on or lin_code changed with en low and lin, lin_trim held");
        check(outputs === 7'b0, $sformatf("outputs %b with en low", outputs));
        check(vout == 0.0, "vout is not 0 in power-down");
        check_mode_follows("power-down");
        sweep_decode(select, "power-down");
        sweep_mode(lin, lin_trim, "power-down");
        check(changes == changes_before, "an output changed with en low as tsel, lin or lin_trim moved");
    endtask

    // En rises phase ns after a rising clock edge and falls fall_phase ns after a later one. The
    // mode inputs move to held one SETTLE before en and to its complement one SETTLE after.
    task automatic wake(input real phase, input real fall_phase, input logic [1:0] select, input logic [3:0] held);
        real enable_time;
        real release_ns;
        real expected_ns;
        real settled;
        real ratio;
        int  changes_before;

        tsel = select;
        power_down(select);

        // ENABLE
        {lin, lin_trim} = ~held;
        #(SETTLE);
        if (phase < SETTLE)
            {lin, lin_trim} = held;
        @(posedge clk);
        if (phase >= SETTLE) begin
            #(phase - SETTLE);
            {lin, lin_trim} = held;
            #(SETTLE);
        end else
            #(phase);
        en = 1'b1;
        iref = IREF;
        enable_time = $realtime;
        ready_rise = -1.0;
        vout_first_edge = -1.0;
        #(SETTLE);
        {lin, lin_trim} = ~held;
        #(SETTLE);
        check(mode === held, $sformatf("lin_on, lin_code are %b after en rises, %b was present at en", mode, held));
        check(bias_on === 1'b1 && boost === 1'b1 && fc === 1'b1 && mute === 1'b1 && ready === 1'b0,
              $sformatf("bias_on, boost, fc, mute, ready are %b%b%b%b%b after en rises",
                        bias_on, boost, fc, mute, ready));
        check_decode("after en rises");
        check(vout == 0.0, "vout is not 0 while muted");

        // RELEASE
        disturb_mode(held, "during the count");
        #(LATEST + PERIOD);
        release_ns = ready_rise - enable_time;
        // an en that arrives with the edge waits for the next one
        expected_ns = (phase > 0.0) ? LATEST - phase : LATEST;
        $display("en %6.3f ns after a clock edge: release %7.3f ns", phase, release_ns);
        check(ready_rise > enable_time, "ready never rises");
        check(release_ns >= EARLIEST && release_ns <= LATEST,
              $sformatf("release %0.3f ns is outside %0.2f to %0.2f ns", release_ns, EARLIEST, LATEST));
        check(near(release_ns, expected_ns),
              $sformatf("release %0.3f ns, expected %0.3f ns", release_ns, expected_ns));
        check(near(fc_fall, ready_rise) && near(mute_fall, ready_rise),
              "fc and mute do not fall with the release");
        check(near(ready_rise - boost_fall, 2 * PERIOD), "boost does not fall two clocks before the release");
        check(bias_on === 1'b1, "bias_on fell while en is high");

        // SETTLED OUTPUT
        changes_before = changes;
        repeat (12) @(posedge clk);
        #(SETTLE);
        settled = vout;
        check(changes == changes_before, "an output changed after the release with en high");
        check(settled > 0.0, "the model gives no output after the release");
        ratio = (settled > 0.0) ? vout_first_edge / settled : 0.0;
        $display("    vout at the first clock edge after ready: %0.4f of %0.4g V settled", ratio, settled);
        check(ratio >= 1.0 / ONE_DB && ratio <= ONE_DB,
              $sformatf("vout at the first clock edge after ready is %0.4g of its settled %0.4g V",
                        ratio, settled));
        sweep_decode(select, "enabled");
        changes_before = changes;
        disturb_mode(held, "after the release");
        check(changes == changes_before, "an output changed as lin or lin_trim moved with en high");

        // DISABLE
        @(posedge clk);
        #(fall_phase);
        en = 1'b0;
        iref = 0.0;
        #(SETTLE);
        check(outputs === 7'b0, $sformatf("outputs %b after en falls", outputs));
        check_mode_follows("after en falls");
        check(vout == 0.0, "vout is not 0 after en falls");
        power_down(select);
    endtask

    initial begin
        #(SETTLE);
        check(outputs === 7'b0, "outputs are not low with en low from the start");
        power_down(2'b00);

        // 1 ns before and after a rising edge
        wake(PERIOD - 1.0, 3.0, 2'b00, 4'b1101);
        wake(1.0, 20.0, 2'b01, 4'b0010);

        // en's phase over a clock period, and every mode value
        for (int step = 0; step < PHASES; step++)
            wake(step * PERIOD / PHASES, (step * 7 % PHASES) * PERIOD / PHASES, step[1:0], 4'(step * 5 + 3));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
