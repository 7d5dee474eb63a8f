// Clezta sequencer for ngspice's d_cosim, used by spice/seq_cosim.spice
// rtl/seq.sv as a Verilator model (build/seq_cosim.so, made by `make build` with ngspice's vlnggen),
// behind one input and one output vector, since vlnggen reorders separate ports; the first bit of
// each vector in the d_cosim instance is its most significant one here:
//   in  = {rst_n, whi, wlo, disc, pol}
//   out = {~rst, ~hold, hit, ~busy}
// The 100 MHz clock is made here, with its edges at 0.1 ns and 5.1 ns of each 10 ns period (the
// mid-points of the bench's former analog clock, 0.2 ns edges from 0 and 5 ns); an ngspice digital
// source for it gave "time reversal" errors (spice/seq_cosim.spice).
// d_cosim holds every output at 0 until the logic's first step after the operating point, so RST,
// HOLD and BUSY, which are high in reset, leave here inverted and are inverted back at the
// instance: the operating point then has the reset and hold switches closed, as with the
// transistor sequencer.

`timescale 1ps/1ps

module seq_cosim (
    input  wire [4:0] in,
    output wire [3:0] out
);

    localparam integer HALF_PERIOD_PS = 5000;
    localparam integer FIRST_EDGE_PS = 100;

    reg clk = 1'b0;
    initial begin
        #FIRST_EDGE_PS clk = 1'b1;
        forever #HALF_PERIOD_PS clk = ~clk;
    end

    wire rst, hold, hit, busy;

    seq dut (
        .clk  (clk),
        .rst_n(in[4]),
        .whi  (in[3]),
        .wlo  (in[2]),
        .disc (in[1]),
        .pol  (in[0]),
        .rst  (rst),
        .hold (hold),
        .hit  (hit),
        .busy (busy)
    );

    assign out = {~rst, ~hold, hit, ~busy};

endmodule
