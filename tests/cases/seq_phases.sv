// Clezta sequencer phase lengths

// rtl/seq.sv's phase lines, for the model's reader
module seq_phases;

    // phase lengths in 10 ns clocks, loaded as length - 1
    localparam logic [6:0] DEFER_COUNT  = 7'd39;   // 400 ns: the slowest peaking time and the discriminator
    localparam logic [6:0] RESET_COUNT  = 7'd40;   // 410 ns: the 4 FS reset's settling at ss_cold
    localparam logic [6:0] SETTLE_COUNT = 7'd4;    // 50 ns: the amplifier's settling after release
    localparam logic [6:0] BLANK_COUNT  = 7'd42;   // 430 ns: the shaper's leakage level back within 1 %

endmodule
