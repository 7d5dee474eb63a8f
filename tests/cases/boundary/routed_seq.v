// Small routed-style netlist of the sequencer's ports for tests/test_boundary.py, written by hand
// in the form of the flow's 6_final.v: one input buffer a port, output buffers, a clock tree, an
// escaped instance name and an instance over several lines.
module seq (busy,
    clk,
    disc,
    hit,
    hold,
    pol,
    rst,
    rst_n,
    whi,
    wlo);
 output busy;
 input clk;
 input disc;
 output hit;
 output hold;
 input pol;
 output rst;
 input rst_n;
 input whi;
 input wlo;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire clknet_0_clk;

 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__dfrtp_1 \request_sync[0]$_DFF_PN0_  (.D(net1),
    .Q(net6),
    .RESET_B(net3),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__nor2_1 _101_ (.A(net4), .B(net5), .Y(net7));
 sky130_fd_sc_hd__inv_1 _102_ (.A(net2), .Y(net9));
 sky130_fd_sc_hd__dfstp_1 \phase[2]$_DFF_PN1_  (.D(net6),
    .Q(net8),
    .SET_B(net3),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input1 (.A(disc),
    .X(net1));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input2 (.A(pol),
    .X(net2));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input3 (.A(rst_n),
    .X(net3));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input4 (.A(whi),
    .X(net4));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input5 (.A(wlo),
    .X(net5));
 sky130_fd_sc_hd__buf_8 output6 (.A(net6),
    .X(busy));
 sky130_fd_sc_hd__buf_8 output7 (.A(net7),
    .X(hit));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output8 (.A(net8),
    .X(hold));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output9 (.A(net9),
    .X(rst));
endmodule
