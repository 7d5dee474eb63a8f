// Clezta reset sequencer

module seq (
    input  logic clk,
    input  logic rst_n,
    input  logic whi,
    input  logic wlo,
    input  logic disc,
    input  logic pol,
    output logic rst,
    output logic hit,
    output logic busy
);

    // phase lengths in 10 ns clocks, loaded as length - 1
    localparam logic [7:0] DEFER_COUNT = 8'd39;   // 400 ns
    localparam logic [7:0] PULSE_COUNT = 8'd59;   // 600 ns
    localparam logic [7:0] BLANK_COUNT = 8'd149;  // 1.5 us

    // phases, Gray coded
    // Every transition flips one bit, so rst and busy decode without glitches.
    localparam logic [1:0] IDLE  = 2'b00;
    localparam logic [1:0] DEFER = 2'b01;
    localparam logic [1:0] PULSE = 2'b11;
    localparam logic [1:0] BLANK = 2'b10;

    (* fsm_encoding = "none" *) logic [1:0] phase;
    logic [7:0] count;
    logic [1:0] request_sync;
    logic [1:0] disc_sync;
    logic       disc_last;
    logic       request;
    logic       done;
    logic       blanking;
    logic       crossing;

    // synchronisers
    // whi and wlo are both level requests, so one synchroniser serves their OR.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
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
    assign done     = (count == 8'd0);
    assign blanking = phase[1];

    // phase sequence and shared down-counter
    // rst_n low parks the sequencer at the start of a pulse. PULSE_COUNT is odd, so the first
    // decrement after the release flips bit 0 alone: a release that races the clock can only
    // lengthen the pulse by one clock, never corrupt the count.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= PULSE;
            count <= PULSE_COUNT;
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
                        phase <= PULSE;
                        count <= PULSE_COUNT;
                    end else begin
                        count <= count - 8'd1;
                    end
                end
                PULSE: begin
                    if (done) begin
                        phase <= BLANK;
                        count <= BLANK_COUNT;
                    end else begin
                        count <= count - 8'd1;
                    end
                end
                default: begin
                    if (request) begin
                        phase <= PULSE;
                        count <= PULSE_COUNT;
                    end else if (done) begin
                        phase <= IDLE;
                    end else begin
                        count <= count - 8'd1;
                    end
                end
            endcase
        end
    end

    // count one discriminator crossing of the selected sense outside blanking
    // pol is a static setting; an edge needs the level to return first, so a level already
    // active when blanking ends is not counted.
    assign crossing = pol ? (disc_sync[1] & ~disc_last) : (~disc_sync[1] & disc_last);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            hit <= 1'b0;
        else
            hit <= crossing & ~blanking;
    end

    // outputs
    assign rst  = phase[1] & phase[0];
    assign busy = phase[1] | phase[0];

endmodule
