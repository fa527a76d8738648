// Real-number model of the LNA macro, timed by its own wake sequencer.
`timescale 1ns/1ps

module nemwakelna_model #(
    // INPUT NETWORK AND CORE
    parameter real GM0               = 12.25e-3,  // S, one side's output current over the differential EMF
    parameter real F_IN              = 2.44e9,    // Hz, series resonance of the input network
    parameter real Q_IN              = 1.0,
    parameter real CORE_NOISE_FACTOR = 1.9,       // output shorted, source at 290 K

    // LOAD COIL
    parameter real COIL_L = 3.0e-9,
    parameter real COIL_R = 5.749,                // ohm, Q of 8 at 2.44 GHz

    // TANK CAPACITANCE AND LOSS, ONE SIDE
    parameter real C_FIXED = 0.8942e-12,
    parameter real G_FIXED = 0.0,
    parameter real C_BIT0  = 32e-15,
    parameter real C_BIT1  = 64e-15,
    parameter real C_BIT2  = 128e-15,
    parameter real C_BIT3  = 256e-15,
    parameter real G_BIT0  = 0.0,
    parameter real G_BIT1  = 0.0,
    parameter real G_BIT2  = 0.0,
    parameter real G_BIT3  = 0.0,
    parameter real C_MIXER = 150e-15,
    parameter real C_NODE  = 150e-15,             // cascode drains, mute switch, detector gates, wiring
    parameter real G_NODE  = 0.422e-3,

    // DETECTOR, READ AT THE PAD
    parameter real DET_OFFSET = 0.9248,           // V
    parameter real DET_SLOPE  = 0.2523,           // V at the pad per V of one side's amplitude

    // BIAS
    parameter real IREF_NOMINAL = 50e-6,
    parameter real VB_NOMINAL   = 0.7663,
    parameter real VB_THRESHOLD = 0.5962,

    parameter real TEMP_K = 300.15,               // temperature of the tank's loss

    // LINEARITY MODE, CORE BLOCK AT LIN_CODE
    parameter int  LIN_CODE              = 4,
    parameter real GM0_LIN               = 12.25e-3,
    parameter real F_IN_LIN              = 2.44e9,
    parameter real Q_IN_LIN              = 1.0,
    parameter real CORE_NOISE_FACTOR_LIN = 1.9,
    parameter real C_NODE_LIN            = 150e-15,
    parameter real G_NODE_LIN            = 0.422e-3
) (
    input  logic       clk,     // 32 MHz bench clock
    input  logic       en,
    input  logic [3:0] trim,
    input  logic [1:0] tsel,
    input  logic       lin,     // linearity mode, taken at the next wake
    input  logic [2:0] lin_trim,
    input  real        iref,    // A into the iref pin, 50e-6 nominal
    input  real        emf,     // differential source EMF amplitude at the 100 ohm port, V
    input  real        freq,    // tone frequency, Hz
    output real        vout,    // differential output amplitude, V
    output real        atest,   // test pad voltage, V
    output logic       ready
);

    localparam real PI         = 3.14159265358979;
    localparam real T0         = 290.0;
    localparam real PORT_OHMS  = 100.0;
    localparam real SETTLE_1DB = 2.2187;          // -ln(1 - 10^(-1/20)), envelope time constants to 1 dB

    logic bias_on;
    logic boost;
    logic fc;
    logic mute;
    logic sel_det;
    logic sel_vb;
    logic lin_on;
    logic [2:0] lin_code;

    real gain;         // settled differential output over the EMF
    real nf_db;        // at the present code and frequency
    real tau_ns;       // envelope time constant of the loaded tank
    real enable_ns;
    real release_ns;
    real wake_ns;      // en to within 1 dB of the settled output
    logic released;

    // core parameters of the present mode
    wire real gm0;
    wire real f_in;
    wire real q_in;
    wire real core_noise_factor;
    wire real c_node;
    wire real g_node;

    // SEQUENCER
    wake_seq sequencer (
        .clk(clk), .en(en), .tsel(tsel), .lin(lin), .lin_trim(lin_trim), .bias_on(bias_on), .boost(boost),
        .fc(fc), .mute(mute), .sel_det(sel_det), .sel_vb(sel_vb), .ready(ready), .lin_on(lin_on),
        .lin_code(lin_code)
    );

    // BIAS
    // The stage current and vb follow iref, the stage's gm as the square root of its current
    // and vb as a diode above its threshold. The detector keeps its offset and slope of
    // IREF_NOMINAL, because with no reference the stage has no gain and the reading is flat.
    function automatic real bias_ratio(input real current);
        return (current > 0.0) ? current / IREF_NOMINAL : 0.0;
    endfunction

    function automatic real bias_voltage(input real current);
        if (current <= 0.0)
            return 0.0;
        return VB_THRESHOLD + (VB_NOMINAL - VB_THRESHOLD) * $sqrt(bias_ratio(current));
    endfunction

    // INPUT NETWORK AND CORE
    // The input current peaks at the series resonance F_IN, and the drain current follows the
    // gate voltage, which is that current over jw Cgs, hence the factor F_IN / f.
    function automatic real transconductance(input real f, input real current);
        real detuning;
        detuning = f / f_in - f_in / f;
        return gm0 * $sqrt(bias_ratio(current)) * (f_in / f) / $sqrt(1.0 + (q_in * detuning) ** 2);
    endfunction

    // TANK OF ONE SIDE
    function automatic real tank_capacitance(input logic [3:0] code);
        return C_FIXED + (code[0] ? C_BIT0 : 0.0) + (code[1] ? C_BIT1 : 0.0) + (code[2] ? C_BIT2 : 0.0)
            + (code[3] ? C_BIT3 : 0.0) + C_MIXER + c_node;
    endfunction

    function automatic real bank_loss(input logic [3:0] code);
        return G_FIXED + (code[0] ? G_BIT0 : 0.0) + (code[1] ? G_BIT1 : 0.0) + (code[2] ? G_BIT2 : 0.0)
            + (code[3] ? G_BIT3 : 0.0);
    endfunction

    // the coil is L with its series R, 1 / (R + jwL)
    function automatic real coil_conductance(input real f);
        real w;
        w = 2.0 * PI * f;
        return COIL_R / (COIL_R * COIL_R + w * w * COIL_L * COIL_L);
    endfunction

    function automatic real coil_susceptance(input real f);
        real w;
        w = 2.0 * PI * f;
        return -w * COIL_L / (COIL_R * COIL_R + w * w * COIL_L * COIL_L);
    endfunction

    function automatic real tank_conductance(input logic [3:0] code, input real f);
        return coil_conductance(f) + bank_loss(code) + g_node;
    endfunction

    function automatic real tank_impedance(input logic [3:0] code, input real f);
        real g;
        real b;
        g = tank_conductance(code, f);
        b = coil_susceptance(f) + 2.0 * PI * f * tank_capacitance(code);
        return 1.0 / $sqrt(g * g + b * b);
    endfunction

    // GAIN
    // Each side carries Gm x EMF into its own tank, in opposite phase, so the differential
    // output is twice one side's: vout = 2 |Gm| |Z| emf. Every element that joins the two
    // outputs is already folded into C_NODE and G_NODE, which come from a differential drive.
    function automatic real voltage_gain(input logic [3:0] code, input real f, input real current);
        return 2.0 * transconductance(f, current) * tank_impedance(code, f);
    endfunction

    // NOISE FIGURE
    // The tank's loss makes 4kTG of current noise on each side, uncorrelated, into the same
    // impedance as the signal current, so it adds 2 x 4kTG / (2 Gm)^2 to the EMF's noise
    // against 4 k T0 R of the port. The output node's own loss is a part of the core and is
    // already in its noise factor.
    function automatic real noise_factor(input logic [3:0] code, input real f, input real current);
        real gm;
        real loss;
        gm = transconductance(f, current);
        loss = coil_conductance(f) + bank_loss(code);
        if (gm <= 0.0)
            return 1.0e30;
        return core_noise_factor + TEMP_K * loss / (2.0 * T0 * PORT_OHMS * gm * gm);
    endfunction

    // ENVELOPE
    // the loaded tank's envelope time constant, 2C / G
    function automatic real envelope_tau_ns(input logic [3:0] code, input real f);
        return 2.0 * tank_capacitance(code) / tank_conductance(code, f) * 1.0e9;
    endfunction

    // OUTPUTS
    always @(posedge en)
        enable_ns = $realtime;

    // MODE
    // The auxiliary pair changes the core's transconductance, noise and output node. The mode's
    // parameters come from one block run at LIN_CODE and are taken for every lin_trim code.
    assign gm0               = (lin_on === 1'b1) ? GM0_LIN : GM0;
    assign f_in              = (lin_on === 1'b1) ? F_IN_LIN : F_IN;
    assign q_in              = (lin_on === 1'b1) ? Q_IN_LIN : Q_IN;
    assign core_noise_factor = (lin_on === 1'b1) ? CORE_NOISE_FACTOR_LIN : CORE_NOISE_FACTOR;
    assign c_node            = (lin_on === 1'b1) ? C_NODE_LIN : C_NODE;
    assign g_node            = (lin_on === 1'b1) ? G_NODE_LIN : G_NODE;

    always @(clk, en, trim, tsel, iref, emf, freq, bias_on, mute, sel_det, sel_vb, gm0, f_in, q_in,
             core_noise_factor, c_node, g_node) begin
        gain = voltage_gain(trim, freq, iref);
        nf_db = 10.0 * $log10(noise_factor(trim, freq, iref));
        tau_ns = envelope_tau_ns(trim, freq);

        if (!bias_on || mute) begin
            released = 1'b0;
            vout = 0.0;
        end else begin
            if (!released) begin
                released = 1'b1;
                release_ns = $realtime;
                wake_ns = release_ns - enable_ns + SETTLE_1DB * tau_ns;
            end
            vout = gain * emf * (1.0 - $exp(-($realtime - release_ns) / tau_ns));
        end

        if (sel_det)
            atest = DET_OFFSET + DET_SLOPE * vout / 2.0;
        else if (sel_vb)
            atest = bias_voltage(iref);
        else
            atest = 0.0;
    end

    initial begin
        released = 1'b0;
        enable_ns = 0.0;
        release_ns = 0.0;
        wake_ns = 0.0;
        vout = 0.0;
        atest = 0.0;
    end

endmodule
