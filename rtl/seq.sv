// Clezta reset sequencer

module seq (
    input  logic clk,
    input  logic rst_n,
    input  logic whi,
    input  logic wlo,
    input  logic disc,
    input  logic pol,
    output logic rst,
    output logic hold,
    output logic hit,
    output logic busy
);

    // phase lengths in 10 ns clocks, loaded as length - 1
    localparam logic [6:0] DEFER_COUNT  = 7'd39;   // 400 ns: slowest corner's peaking time, discriminator and synchroniser delays
    localparam logic [6:0] RESET_COUNT  = 7'd35;   // 360 ns: a 3.5 full-scale reset at ss_cold leaves OUT 5 mV off its baseline, which the reset path's own charge takes below 0.2 mV within SETTLE
    localparam logic [6:0] SETTLE_COUNT = 7'd9;    // 100 ns: OUT settles after the release while the shaper is still held
    localparam logic [6:0] BLANK_COUNT  = 7'd42;   // 430 ns: with the two above, the dead time that keeps the count loss in its limits; the shaper's residual when it ends is 0.7 % at tt and ff_hot, 1.2 % at ss_cold

    // phases
    // rst, hold and busy are phase bits themselves, so each leaves a flip-flop with no decoding
    // and cannot glitch; the last bit tells BLANK from DEFER. Blanking is hold or that bit.
    //                                 rst hold busy blank
    localparam logic [3:0] IDLE   = 4'b0_0_0_0;
    localparam logic [3:0] DEFER  = 4'b0_0_1_0;
    localparam logic [3:0] RESET  = 4'b1_1_1_0;
    localparam logic [3:0] SETTLE = 4'b0_1_1_0;
    localparam logic [3:0] BLANK  = 4'b0_0_1_1;

    (* fsm_encoding = "none" *) logic [3:0] phase;
    logic [$bits(DEFER_COUNT)-1:0] count;
    logic [1:0] release_sync;
    logic [1:0] request_sync;
    logic [1:0] disc_sync;
    logic       disc_last;
    logic       running;
    logic       request;
    logic       done;
    logic       blanking;
    logic       crossing;

    // reset release
    // rst_n falls straight into every flip-flop, but its release reaches them only through these
    // two flip-flops, on a clock edge that the flow times. A release that races the clock then
    // moves the sequence by one clock and can never leave the count or the phase half loaded,
    // whatever the phase lengths. The first takes rst_n, high whenever it is out of reset, in
    // place of a constant, which would need a tie cell.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], rst_n};
    end

    assign running = release_sync[1];

    // synchronisers
    // whi and wlo are both level requests, so one synchroniser serves their OR.
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            request_sync <= 2'b00;
            disc_sync    <= 2'b00;
            disc_last    <= 1'b0;
        end else begin
            request_sync <= {request_sync[0], whi | wlo};
            disc_sync    <= {disc_sync[0], disc};
            disc_last    <= disc_sync[1];
        end
    end

    assign request  = request_sync[1];
    assign done     = (count == '0);
    assign blanking = phase[2] | phase[0];

    // phase sequence and shared down-counter
    // rst_n low parks the sequencer at the start of a reset. A request in SETTLE or BLANK resets
    // at once, since the shaper holds nothing countable then; one in RESET is ignored.
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            phase <= RESET;
            count <= RESET_COUNT;
        end else begin
            case (phase)
                IDLE: begin
                    if (request) begin
                        phase <= DEFER;
                        count <= DEFER_COUNT;
                    end
                end
                DEFER: begin
                    if (done) begin
                        phase <= RESET;
                        count <= RESET_COUNT;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                RESET: begin
                    if (done) begin
                        phase <= SETTLE;
                        count <= SETTLE_COUNT;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                SETTLE: begin
                    if (request) begin
                        phase <= RESET;
                        count <= RESET_COUNT;
                    end else if (done) begin
                        phase <= BLANK;
                        count <= BLANK_COUNT;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                BLANK: begin
                    if (request) begin
                        phase <= RESET;
                        count <= RESET_COUNT;
                    end else if (done) begin
                        phase <= IDLE;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                // unused codes
                default: begin
                    phase <= RESET;
                    count <= RESET_COUNT;
                end
            endcase
        end
    end

    // count one discriminator crossing of the selected sense outside blanking
    // pol is a static setting; an edge needs the level to return first, so a level already
    // active when blanking ends is not counted.
    assign crossing = pol ? (disc_sync[1] & ~disc_last) : (~disc_sync[1] & disc_last);

    always_ff @(posedge clk or negedge running) begin
        if (!running)
            hit <= 1'b0;
        else
            hit <= crossing & ~blanking;
    end

    // outputs
    assign rst  = phase[3];
    assign hold = phase[2];
    assign busy = phase[1];

endmodule
