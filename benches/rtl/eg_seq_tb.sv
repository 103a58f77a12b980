// Self-checking testbench of eg_seq against a reference model, random PD and GOOD
`timescale 1ns/1ps

// The gated clock is probed at the clock gate's output pin. A gate netlist names
// the instance differently, so run.sh defines the path before this file.
`ifndef GATED_CLOCK
`define GATED_CLOCK dut.clock_gate.GCLK
`endif

module eg_seq_tb;

    // Clock and timing
    localparam longint PERIOD_PS      = 62500;
    localparam longint HALF_PS        = PERIOD_PS / 2;
    localparam real    HALF_NS        = HALF_PS / 1000.0;
    localparam longint EDGE_MARGIN_PS = 2000;
    localparam longint CHECK_DELAY_PS = 1000;
    localparam longint SETTLE_PS      = 10;
    localparam longint MIN_PULSE_PS   = 50;
    localparam longint NEVER          = 64'h7fff_ffff_ffff_ffff;

    // Sequencer as specified
    localparam int RELEASE_EDGES = 3;
    localparam int WAKE_PERIODS  = 160;

    // Run length
    localparam int SEED_COUNT     = 4;
    localparam int CASES_PER_SEED = 180;
    localparam int KIND_COUNT     = 9;
    localparam int MAX_MESSAGES   = 30;

    localparam int WAKE             = 0;
    localparam int PD_HIGH_GLITCH   = 1;
    localparam int GOOD_LOW_GLITCH  = 2;
    localparam int PD_LOW_GLITCH    = 3;
    localparam int GOOD_HIGH_GLITCH = 4;
    localparam int GOOD_DROP        = 5;
    localparam int PD_REPEAT        = 6;
    localparam int GOOD_LATE        = 7;
    localparam int RANDOM_WALK      = 8;

    // PD starts low and is raised at 2 ns, when every process of the design
    // waits for its events, to avoid a reset edge lost at time zero.
    logic clk  = 1'b0;
    logic pd   = 1'b0;
    logic good = 1'b1;
    wire  vref_release;
    wire  ready;
    wire  gated_clk;

    eg_seq dut (
        .clk         (clk),
        .pd          (pd),
        .good        (good),
        .vref_release(vref_release),
        .ready       (ready)
    );

    assign gated_clk = `GATED_CLOCK;

    // Tallies
    int failures        = 0;
    int checks          = 0;
    int cases           = 0;
    int ready_rises     = 0;
    int fall_checks     = 0;
    int clock_stops     = 0;
    int clock_restarts  = 0;
    int kind_runs [KIND_COUNT];

    integer seed;

    function automatic longint now_ps();
        return longint'($realtime * 1000.0);
    endfunction

    task automatic report(input string message);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("fail: %0.3f ns: %s", $realtime, message);
    endtask

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) report(message);
    endtask

    // Reference model
    // The model keeps only the time at which the reset last fell. vref_release
    // rises at the third rising CLK edge after that and READY 160 periods later,
    // and both are low whenever PD is high or GOOD is low.
    longint reset_fall_ps;
    longint model_release_ps = NEVER;
    longint model_ready_ps   = NEVER;

    function automatic longint first_edge_after(input longint time_ps);
        longint edges;
        if (time_ps < HALF_PS) return HALF_PS;
        edges = (time_ps - HALF_PS) / PERIOD_PS + 1;
        return HALF_PS + edges * PERIOD_PS;
    endfunction

    function automatic bit model_reset();
        return pd || !good;
    endfunction

    function automatic bit model_release(input longint time_ps);
        return !model_reset() && time_ps >= model_release_ps;
    endfunction

    function automatic bit model_ready(input longint time_ps);
        return !model_reset() && time_ps >= model_ready_ps;
    endfunction

    // Messages are formatted only on a failure, because these checks run at every edge
    task automatic check_outputs(input string where);
        longint time_ps = now_ps();
        checks += 2;
        if (vref_release !== model_release(time_ps))
            report($sformatf("%s: vref_release %b, model %b", where, vref_release, model_release(time_ps)));
        if (ready !== model_ready(time_ps))
            report($sformatf("%s: ready %b, model %b", where, ready, model_ready(time_ps)));
    endtask

    // Clock
    // The clock gate's latch is closed while CLK is high, so READY just before a
    // rising edge decides whether the gated clock follows that edge.
    longint clock_rise_ps = -1;
    bit     gate_open;

    initial forever begin
        #(HALF_NS);
        gate_open     = (ready === 1'b0);
        clock_rise_ps = now_ps();
        clk           = 1'b1;
        #(HALF_NS);
        clk = 1'b0;
    end

    // Output checks after each rising edge
    bit stopped_before = 1'b0;

    always @(posedge clk) begin
        #(CHECK_DELAY_PS / 1000.0);
        check_outputs("clock edge");
        checks++;
        if (gated_clk !== gate_open)
            report($sformatf("gated clock %b one ns after CLK rose, READY before the edge %b", gated_clk, !gate_open));
        if (!gate_open) clock_stops++;
        if (gate_open && stopped_before) clock_restarts++;
        stopped_before = !gate_open;
    end

    always @(posedge gated_clk)
        check(now_ps() == clock_rise_ps && gate_open,
              "gated clock rose away from an enabled CLK edge");

    // Edge checks
    longint release_rise_ps = -1;
    longint release_fall_ps = -1;
    longint ready_fall_ps   = -1;

    always @(posedge vref_release) begin
        release_rise_ps = now_ps();
        check(release_rise_ps == model_release_ps,
              $sformatf("vref_release rose, model at %0d ps", model_release_ps));
        check(release_rise_ps - reset_fall_ps > (RELEASE_EDGES - 1) * PERIOD_PS &&
              release_rise_ps - reset_fall_ps <= RELEASE_EDGES * PERIOD_PS,
              $sformatf("vref_release rose %0d ps after the reset fell", release_rise_ps - reset_fall_ps));
    end

    always @(posedge ready) begin
        ready_rises++;
        check(vref_release === 1'b1 && now_ps() - release_rise_ps >= WAKE_PERIODS * PERIOD_PS,
              $sformatf("READY rose %0d ps after vref_release", now_ps() - release_rise_ps));
        check(now_ps() == model_ready_ps,
              $sformatf("READY rose, model at %0d ps", model_ready_ps));
    end

    always @(negedge vref_release) release_fall_ps = now_ps();
    always @(negedge ready)        ready_fall_ps   = now_ps();

    // Stimulus
    // Inputs change only where no CLK edge lies within 2 ns, because closer to an
    // edge the synchroniser's outcome is metastability rather than logic.
    function automatic longint clear_of_edges(input longint time_ps);
        longint phase = time_ps % HALF_PS;
        if (phase < EDGE_MARGIN_PS) return time_ps + EDGE_MARGIN_PS - phase;
        if (phase > HALF_PS - EDGE_MARGIN_PS) return time_ps + HALF_PS - phase + EDGE_MARGIN_PS;
        return time_ps;
    endfunction

    // Ranges stay far below 2^31 ps, so one draw of 31 bits is enough
    function automatic longint uniform(input longint low, input longint high);
        longint draw = $random(seed) & 32'h7fff_ffff;
        return low + draw % (high - low + 1);
    endfunction

    task automatic wait_until(input longint time_ps);
        longint target = clear_of_edges(time_ps > now_ps() ? time_ps : now_ps());
        if (target > now_ps()) #((target - now_ps()) / 1000.0);
    endtask

    task automatic pause(input longint delay_ps);
        wait_until(now_ps() + delay_ps);
    endtask

    // Apply one input change, update the model, and check the outputs 10 ps later
    task automatic drive(input logic next_pd, input logic next_good);
        longint change_ps;
        bit     was_reset;
        bit     now_reset;
        logic   had_release;
        logic   had_ready;

        wait_until(now_ps());
        change_ps   = now_ps();
        was_reset   = model_reset();
        had_release = vref_release;
        had_ready   = ready;

        pd        = next_pd;
        good      = next_good;
        now_reset = model_reset();

        if (now_reset) begin
            model_release_ps = NEVER;
            model_ready_ps   = NEVER;
        end else if (was_reset) begin
            reset_fall_ps    = change_ps;
            model_release_ps = first_edge_after(change_ps) + (RELEASE_EDGES - 1) * PERIOD_PS;
            model_ready_ps   = model_release_ps + WAKE_PERIODS * PERIOD_PS;
        end

        #(SETTLE_PS / 1000.0);

        if (now_reset && !was_reset) begin
            if (had_release === 1'b1) begin
                fall_checks++;
                check(release_fall_ps == change_ps,
                      $sformatf("vref_release fell %0d ps after the reset rose", release_fall_ps - change_ps));
            end
            if (had_ready === 1'b1) begin
                fall_checks++;
                check(ready_fall_ps == change_ps,
                      $sformatf("READY fell %0d ps after the reset rose", ready_fall_ps - change_ps));
            end
        end
        check_outputs("input change");
    endtask

    function automatic longint short_pulse();
        return uniform(MIN_PULSE_PS, PERIOD_PS - 2 * EDGE_MARGIN_PS - 1);
    endfunction

    task automatic wait_past_ready();
        wait_until(model_ready_ps + uniform(1, 20) * PERIOD_PS + uniform(0, PERIOD_PS - 1));
    endtask

    task automatic run_case(input int kind);
        int steps;

        case (kind)
            WAKE: begin
                drive(1'b0, 1'b1);
                wait_past_ready();
            end

            PD_HIGH_GLITCH: begin
                drive(1'b0, 1'b1);
                pause(uniform(0, 175 * PERIOD_PS));
                drive(1'b1, 1'b1);
                pause(short_pulse());
                drive(1'b0, 1'b1);
                wait_past_ready();
            end

            GOOD_LOW_GLITCH: begin
                drive(1'b0, 1'b1);
                pause(uniform(0, 175 * PERIOD_PS));
                drive(1'b0, 1'b0);
                pause(short_pulse());
                drive(1'b0, 1'b1);
                wait_past_ready();
            end

            PD_LOW_GLITCH: begin
                drive(1'b1, 1'b1);
                drive(1'b0, 1'b1);
                pause(short_pulse());
                drive(1'b1, 1'b1);
                pause(uniform(1, 6) * PERIOD_PS);
            end

            GOOD_HIGH_GLITCH: begin
                drive(1'b0, 1'b0);
                pause(uniform(0, 4 * PERIOD_PS));
                drive(1'b0, 1'b1);
                pause(short_pulse());
                drive(1'b0, 1'b0);
                pause(uniform(1, 6) * PERIOD_PS);
            end

            GOOD_DROP: begin
                drive(1'b0, 1'b1);
                pause(uniform(0, 165 * PERIOD_PS));
                drive(1'b0, 1'b0);
                pause(uniform(MIN_PULSE_PS, 40 * PERIOD_PS));
                drive(1'b0, 1'b1);
                wait_past_ready();
            end

            PD_REPEAT: begin
                drive(1'b0, 1'b1);
                pause(uniform(0, 161 * PERIOD_PS));
                drive(1'b1, 1'b1);
                pause(uniform(MIN_PULSE_PS, 40 * PERIOD_PS));
                drive(1'b0, 1'b1);
                wait_past_ready();
            end

            GOOD_LATE: begin
                drive(1'b0, 1'b0);
                pause(uniform(0, 100 * PERIOD_PS));
                drive(1'b0, 1'b1);
                wait_past_ready();
            end

            RANDOM_WALK: begin
                steps = int'(uniform(2, 10));
                repeat (steps) begin
                    if (uniform(0, 1) == 0) drive(!pd, good);
                    else                    drive(pd, !good);
                    case (uniform(0, 3))
                        0, 1:    pause(short_pulse());
                        2:       pause(uniform(1, 20) * PERIOD_PS + uniform(0, PERIOD_PS - 1));
                        default: pause(uniform(20, 200) * PERIOD_PS + uniform(0, PERIOD_PS - 1));
                    endcase
                end
            end
        endcase

        // Back to power-down
        drive(1'b1, uniform(0, 1) == 1);
        pause(uniform(1, 8) * PERIOD_PS);
        kind_runs[kind]++;
        cases++;
    endtask

    // Main sequence
    integer seeds [SEED_COUNT];

    initial begin
        seeds[0] = 17;
        seeds[1] = 4711;
        seeds[2] = 90125;
        seeds[3] = 314159;
        foreach (kind_runs[kind]) kind_runs[kind] = 0;

        drive(1'b1, 1'b1);
        pause(4 * PERIOD_PS);

        for (int index = 0; index < SEED_COUNT; index++) begin
            seed = seeds[index];
            for (int number = 0; number < CASES_PER_SEED; number++)
                run_case(int'(uniform(0, KIND_COUNT - 1)));
        end

        // Coverage
        // Each of these must have happened, or a check above never ran.
        foreach (kind_runs[kind])
            check(kind_runs[kind] > 0, $sformatf("case kind %0d never ran", kind));
        check(ready_rises > 0, "READY never rose");
        check(fall_checks > 0, "no asynchronous fall was checked");
        check(clock_stops > 0, "the gated clock was never seen stopped");
        check(clock_restarts > 0, "the gated clock was never seen to restart");

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("ready_rises = %0d", ready_rises);
        $display("fall_checks = %0d", fall_checks);
        $display("clock_stop_edges = %0d", clock_stops);
        $display("clock_restarts = %0d", clock_restarts);
        $finish(0);
    end

endmodule
