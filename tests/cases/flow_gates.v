module pomelo_seq (busy,
    clk,
    range_hi,
    range_in,
    rst_n,
    code_in,
    code_out);
 output busy;
 input clk;
 output range_hi;
 input range_in;
 input rst_n;
 input [9:0] code_in;
 output [9:0] code_out;

 wire _01_;
 wire \rst_sync[1] ;
 wire _05_;

 sky130_fd_sc_hd__dfrtp_1 \range_hi$_DFFE_PN0P_  (.CLK(clk),
    .D(range_in),
    .RESET_B(\rst_sync[1] ),
    .Q(range_hi));
 sky130_fd_sc_hd__inv_1 _02_ (.A(rst_n),
    .Y(_01_));
 sky130_fd_sc_hd__inv_1 _03_ (.A(_01_),
    .Y(_05_));
 sky130_fd_sc_hd__conb_1 _04_ (.HI(busy));
 sky130_fd_sc_hd__fill_1 FILLER_0 ();
 assign \rst_sync[1]  = _05_;
endmodule
