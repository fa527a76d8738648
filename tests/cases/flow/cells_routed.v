module wake_seq (bias_on,
    boost,
    clk,
    en,
    fc,
    lin,
    lin_on,
    mute,
    ready,
    sel_det,
    sel_vb,
    VSS,
    VDD,
    lin_code,
    lin_trim,
    tsel);
 output bias_on;
 output boost;
 input clk;
 input en;
 output fc;
 input lin;
 output lin_on;
 output mute;
 output ready;
 output sel_det;
 output sel_vb;
 inout VSS;
 inout VDD;
 output [2:0] lin_code;
 input [2:0] lin_trim;
 input [1:0] tsel;

 wire gated_clk;
 wire net;

 sky130_fd_sc_hd__fill_1 FILLER_0_1 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 (.VGND(VSS),
    .VPWR(VDD));
 sky130_fd_sc_hd__or2b_1 clock_gate (.A(clk),
    .B_N(en),
    .X(gated_clk),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfrtp_1 \sync[0]$_DFF_PN0_  (.D(net),
    .Q(ready),
    .RESET_B(bias_on),
    .CLK(gated_clk),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__conb_1 \sync[0]$_DFF_PN0__1  (.HI(net),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__nor2_1 _10_ (.A(tsel[1]),
    .B(mute),
    .Y(sel_det),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dlxtn_1 \lin_code[1]$_DLATCH_N_  (.D(lin_trim[1]),
    .GATE_N(bias_on),
    .Q(lin_code[1]),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 assign bias_on = en;
 assign mute = fc;
endmodule
