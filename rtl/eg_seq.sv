// Wake-up sequencer of the Embergap macro. PD, or GOOD low, resets it at once,
// and the reset is released through a two-flop synchroniser on CLK. Out of
// reset it releases the VREF clamp, counts 160 clock periods and raises READY.
// Once READY is high it stops its own clock with a kit clock gate, and the
// clock comes back with the next reset.
module eg_seq (
    input  logic clk,
    input  logic pd,
    input  logic good,
    output logic vref_release,
    output logic ready
);

    localparam int unsigned WAKE_PERIODS = 160;

    logic       reset_raw;
    logic [1:0] reset_sync;
    logic       running;
    logic       clock_enable;
    logic       gated_clk;
    logic [7:0] count;

    assign reset_raw = pd | ~good;

    // Clock gate
    // The kit cell is instantiated here rather than inferred, so synthesis
    // keeps it. Every flop below runs on gated_clk.
    assign clock_enable = ~ready;

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clk),
        .CLK (clk),
        .GATE(clock_enable)
    );

    // Reset synchroniser
    always_ff @(posedge gated_clk or posedge reset_raw) begin
        if (reset_raw) reset_sync <= 2'b00;
        else           reset_sync <= {reset_sync[0], 1'b1};
    end

    assign running = reset_sync[1];

    // Clamp release and wake count
    always_ff @(posedge gated_clk or negedge running) begin
        if (!running) begin
            vref_release <= 1'b0;
            count        <= '0;
            ready        <= 1'b0;
        end else begin
            vref_release <= 1'b1;
            if (vref_release && !ready) begin
                count <= count + 8'd1;
                ready <= (count == 8'(WAKE_PERIODS - 1));
            end
        end
    end

endmodule
