// Reset test of eg_seq from unknown flops, and power-up with GOOD rising late
`timescale 1ns/1ps

module eg_seq_reset_tb;

    localparam real PERIOD_NS    = 62.5;
    localparam real HALF_NS      = PERIOD_NS / 2.0;
    localparam int  WAKE_PERIODS = 160;
    localparam int  MAX_MESSAGES = 30;

    // Two copies of the sequencer share CLK. Every flop of both starts as x,
    // Icarus's value for a register that was never written. The wake copy sees
    // PD high from 1 ns and low later, and the power-up copy sees PD low from
    // time zero with GOOD low from 1 ns and high late. The reset input stays x
    // in the first nanosecond, so that its rising edge comes when every process
    // of the design waits for it.
    logic clk = 1'b0;

    logic wake_pd;
    logic wake_good = 1'b1;
    wire  wake_release;
    wire  wake_ready;

    logic powerup_pd = 1'b0;
    logic powerup_good;
    wire  powerup_release;
    wire  powerup_ready;

    eg_seq wake (
        .clk         (clk),
        .pd          (wake_pd),
        .good        (wake_good),
        .vref_release(wake_release),
        .ready       (wake_ready)
    );

    eg_seq powerup (
        .clk         (clk),
        .pd          (powerup_pd),
        .good        (powerup_good),
        .vref_release(powerup_release),
        .ready       (powerup_ready)
    );

    always #(HALF_NS) clk = ~clk;

    // Tallies
    // A power-up copy whose READY does not wait 160 periods after GOOD rises
    // counts as a failure, not as an unknown, because its outputs are known.
    int unknowns = 0;
    int failures = 0;
    int samples  = 0;

    task automatic report(input string message);
        if (unknowns + failures <= MAX_MESSAGES)
            $display("fail: %0.3f ns: %s", $realtime, message);
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            report(message);
        end
    endtask

    task automatic sample(input string copy, input logic release_value, input logic ready_value);
        samples++;
        if ($isunknown(release_value)) begin
            unknowns++;
            report($sformatf("%s: vref_release %b", copy, release_value));
        end
        if ($isunknown(ready_value)) begin
            unknowns++;
            report($sformatf("%s: ready %b", copy, ready_value));
        end
    endtask

    // Unknown watch
    // Sampling starts in the time step where the copy's reset first rises and
    // covers both CLK edges and every output change from then on.
    bit wake_watch    = 1'b0;
    bit powerup_watch = 1'b0;

    always @(clk or wake_release or wake_ready)
        if (wake_watch) sample("wake", wake_release, wake_ready);

    always @(clk or powerup_release or powerup_ready)
        if (powerup_watch) sample("power-up", powerup_release, powerup_ready);

    // Edge times
    real wake_pd_fall_ns      = -1.0;
    real wake_release_ns      = -1.0;
    real wake_ready_ns        = -1.0;
    real powerup_good_rise_ns = -1.0;
    real powerup_release_ns   = -1.0;
    real powerup_ready_ns     = -1.0;
    int  wake_ready_rises     = 0;
    int  powerup_ready_rises  = 0;

    always @(posedge wake_release)    if (wake_release === 1'b1)    wake_release_ns    = $realtime;
    always @(posedge powerup_release) if (powerup_release === 1'b1) powerup_release_ns = $realtime;

    always @(posedge wake_ready) if (wake_ready === 1'b1) begin
        wake_ready_ns = $realtime;
        wake_ready_rises++;
    end

    always @(posedge powerup_ready) if (powerup_ready === 1'b1) begin
        powerup_ready_ns = $realtime;
        powerup_ready_rises++;
    end

    // Stimulus
    // After the first nanosecond, inputs change 20 ns after a falling CLK edge,
    // clear of both edges.
    initial begin
        #1;
        check($isunknown(wake_release) && $isunknown(wake_ready) &&
              $isunknown(powerup_release) && $isunknown(powerup_ready),
              "an output was known before any reset, so the flops did not start unknown");
        wake_pd       = 1'b1;
        wake_watch    = 1'b1;
        powerup_good  = 1'b0;
        powerup_watch = 1'b1;

        // PD falls after 20 periods with the clock running
        #(20 * PERIOD_NS + 19.0);
        wake_pd         = 1'b0;
        wake_pd_fall_ns = $realtime;

        // GOOD rises after 90 periods, with the wake copy counting
        #(70 * PERIOD_NS);
        powerup_good         = 1'b1;
        powerup_good_rise_ns = $realtime;

        #(200 * PERIOD_NS);

        // Wake copy
        check(wake_ready_rises == 1, $sformatf("wake: READY rose %0d times", wake_ready_rises));
        check(wake_release === 1'b1 && wake_ready === 1'b1, "wake: not awake at the end");
        check(wake_release_ns > wake_pd_fall_ns + 2 * PERIOD_NS &&
              wake_release_ns <= wake_pd_fall_ns + 3 * PERIOD_NS,
              $sformatf("wake: vref_release rose %0.3f ns after PD fell", wake_release_ns - wake_pd_fall_ns));
        check(wake_ready_ns - wake_release_ns == WAKE_PERIODS * PERIOD_NS,
              $sformatf("wake: READY rose %0.3f ns after vref_release", wake_ready_ns - wake_release_ns));

        // Power-up copy
        check(powerup_ready_rises == 1, $sformatf("power-up: READY rose %0d times", powerup_ready_rises));
        check(powerup_release === 1'b1 && powerup_ready === 1'b1, "power-up: not awake at the end");
        check(powerup_ready_ns - powerup_good_rise_ns >= WAKE_PERIODS * PERIOD_NS,
              $sformatf("power-up: READY rose %0.3f ns after GOOD", powerup_ready_ns - powerup_good_rise_ns));
        check(powerup_ready_ns - powerup_release_ns == WAKE_PERIODS * PERIOD_NS,
              $sformatf("power-up: READY rose %0.3f ns after vref_release", powerup_ready_ns - powerup_release_ns));
        check(samples > 0, "no output was sampled");

        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $display("samples = %0d", samples);
        if (wake_ready_rises > 0)
            $display("wake_wait_periods = %0.3f", (wake_ready_ns - wake_pd_fall_ns) / PERIOD_NS);
        else
            $display("wake_wait_periods = nan");
        if (powerup_ready_rises > 0)
            $display("powerup_wait_periods = %0.3f", (powerup_ready_ns - powerup_good_rise_ns) / PERIOD_NS);
        else
            $display("powerup_wait_periods = nan");
        $finish(0);
    end

endmodule
