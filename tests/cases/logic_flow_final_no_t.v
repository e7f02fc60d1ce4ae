// excerpt in the form of the stock flow's 6_final.v (OpenROAD write_verilog): a test input
module dietra_encoder (clk,
    rst_n,
    code,
    t);
 input clk;
 input rst_n;
 output [3:0] code;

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
 sky130_fd_sc_hd__dfrtp_1 \t_q[0]$_DFF_PN0_  (.D(u[0]),
    .Q(\t_q[0] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[1]$_DFF_PN0_  (.D(u[1]),
    .Q(\t_q[1] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[2]$_DFF_PN0_  (.D(u[2]),
    .Q(\t_q[2] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[3]$_DFF_PN0_  (.D(u[3]),
    .Q(\t_q[3] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[4]$_DFF_PN0_  (.D(u[4]),
    .Q(\t_q[4] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[5]$_DFF_PN0_  (.D(u[5]),
    .Q(\t_q[5] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[6]$_DFF_PN0_  (.D(u[6]),
    .Q(\t_q[6] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[7]$_DFF_PN0_  (.D(u[7]),
    .Q(\t_q[7] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[8]$_DFF_PN0_  (.D(u[8]),
    .Q(\t_q[8] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[9]$_DFF_PN0_  (.D(u[9]),
    .Q(\t_q[9] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[10]$_DFF_PN0_  (.D(u[10]),
    .Q(\t_q[10] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[11]$_DFF_PN0_  (.D(u[11]),
    .Q(\t_q[11] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[12]$_DFF_PN0_  (.D(u[12]),
    .Q(\t_q[12] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[13]$_DFF_PN0_  (.D(u[13]),
    .Q(\t_q[13] ),
    .RESET_B(net21),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \t_q[14]$_DFF_PN0_  (.D(u[14]),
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
