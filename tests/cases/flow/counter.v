module duftank_counter (clk_div,
    flag,
    ref_clk,
    rst_n,
    sout,
    VSS,
    VDD);
 input clk_div;
 input flag;
 input ref_clk;
 input rst_n;
 output sout;
 inout VSS;
 inout VDD;

 wire net1;
 wire \count[0] ;

 sky130_fd_sc_hd__fill_1 FILLER_0_1 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_2 (.VGND(VSS),
    .VPWR(VDD));
 sky130_fd_sc_hd__conb_1 \sync[0]$_DFF_PN0__1  (.HI(net1),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.D(flag),
    .Q(\count[0] ),
    .RESET_B(rst_n),
    .CLK(clk_div),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__and2_1 _063_ (.A(\count[0] ),
    .B(net1),
    .X(sout),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__inv_1 _064_ (.A(ref_clk),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
endmodule
