// excerpt in the form of the stock flow's 6_final.v (OpenROAD write_verilog): a test input
module dietra_encoder (clk,
    rst_n,
    code,
    t);
 input clk;
 input rst_n;
 output [3:0] code;
 input [14:0] t;

 wire net1;
 wire \rst_sync[0] ;
 wire \rst_sync[1] ;
 wire net21;
 sky130_fd_sc_hd__buf_2 input1 (.A(rst_n),
    .X(net1));
 sky130_fd_sc_hd__dfrtp_1 \rst_sync[0]$_DFF_PN0_  (.D(net),
    .Q(\rst_sync[0] ),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__conb_1 \rst_sync[0]$_DFF_PN0__1  (.HI(net));
 sky130_fd_sc_hd__dlygate4sd3_1 hold23 (.A(\rst_sync[1] ),
    .X(net21));
 sky130_fd_sc_hd__dlygate4sd3_1 hold24 (.A(\rst_sync[0] ),
    .X(net22));
 sky130_fd_sc_hd__dfrtp_1 \rst_sync[1]$_DFF_PN0_  (.D(net22),
    .Q(\rst_sync[1] ),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[0]$_DFF_PN0_  (.D(t[0]),
    .Q(\t_q[0] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[1]$_DFF_PN0_  (.D(t[1]),
    .Q(\t_q[1] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[2]$_DFF_PN0_  (.D(t[2]),
    .Q(\t_q[2] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__buf_2 input9 (.A(t[3]),
    .X(nt3_0));
 sky130_fd_sc_hd__dlygate4sd3_1 hold30 (.A(nt3_0),
    .X(nt3_1));
 sky130_fd_sc_hd__dfrtp_1 \t_q[3]$_DFF_PN0_  (.D(nt3_1),
    .Q(\t_q[3] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[4]$_DFF_PN0_  (.D(t[4]),
    .Q(\t_q[4] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input11 (.A(t[5]),
    .X(nt5_0));
 sky130_fd_sc_hd__dfrtp_1 \t_q[5]$_DFF_PN0_  (.D(nt5_0),
    .Q(\t_q[5] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[6]$_DFF_PN0_  (.D(t[6]),
    .Q(\t_q[6] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[7]$_DFF_PN0_  (.D(t[7]),
    .Q(\t_q[7] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[8]$_DFF_PN0_  (.D(t[8]),
    .Q(\t_q[8] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[9]$_DFF_PN0_  (.D(t[9]),
    .Q(\t_q[9] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[10]$_DFF_PN0_  (.D(t[10]),
    .Q(\t_q[10] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[11]$_DFF_PN0_  (.D(t[11]),
    .Q(\t_q[11] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[12]$_DFF_PN0_  (.D(t[12]),
    .Q(\t_q[12] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[13]$_DFF_PN0_  (.D(t[13]),
    .Q(\t_q[13] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[14]$_DFF_PN0_  (.D(t[14]),
    .Q(\t_q[14] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__buf_2 output0 (.A(\t_q[0] ),
    .X(code[0]));
 sky130_fd_sc_hd__buf_2 output1 (.A(\t_q[1] ),
    .X(code[1]));
 sky130_fd_sc_hd__buf_2 output2 (.A(\t_q[2] ),
    .X(code[2]));
 sky130_fd_sc_hd__buf_2 output3 (.A(\t_q[3] ),
    .X(code[3]));
endmodule
