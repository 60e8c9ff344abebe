// Control logic testbench

`timescale 1ns / 1ps

module logic_tb;

    localparam real HALF = 15.625;
    localparam real SETTLE = 5.0;
    localparam real CHANGE = 6.0;

    logic CLK, EN, AUTO, CHOP;
    wire STATE, CHOPSTATE;

    control dut (
        .CLK(CLK), .EN(EN), .AUTO(AUTO), .CHOP(CHOP), .STATE(STATE), .CHOPSTATE(CHOPSTATE)
    );

    // Reference model: the synchroniser's two samples, and the number of edges that AUTO has been
    // taken for
    logic sampled, taken;
    int held;

    // Stimulus: half periods left of EN low and of an AUTO pulse, and whether AUTO and EN move at random
    int enable_low, pulse_left;
    bit pins_random;

    int seed;
    int cycles;
    string test;
    int checks, failures, unknowns, toggles, resets, holds, pulses;

    // Draw a number below limit from the seeded sequence
    function automatic int draw(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    function automatic logic expected_state();
        if (AUTO === 1'b1 && taken)
            return (held / 256) % 2;
        return CHOP;
    endfunction

    // Advance the model on a rising CLK edge that the gate passes
    task automatic model_edge();
        logic was_taken;
        if (EN !== 1'b1)
            return;
        was_taken = taken;
        taken = sampled;
        sampled = AUTO;
        held = (taken && was_taken) ? held + 1 : 0;
        if (held > 0 && held % 256 == 0)
            toggles++;
    endtask

    task automatic model_reset();
        sampled = 0;
        taken = 0;
        held = 0;
    endtask

    // Compare both outputs with the model
    task automatic check();
        logic expected;
        expected = expected_state();
        checks++;
        if ($isunknown(STATE) || $isunknown(CHOPSTATE)) begin
            unknowns++;
            if (unknowns <= 10)
                $display("logic_tb: unknown output at %0.3f ns: STATE=%b CHOPSTATE=%b", $realtime, STATE,
                         CHOPSTATE);
        end else if (STATE !== expected || CHOPSTATE !== expected) begin
            failures++;
            if (failures <= 10)
                $display("logic_tb: mismatch at %0.3f ns: STATE=%b CHOPSTATE=%b, model %b (EN=%b AUTO=%b CHOP=%b held=%0d)",
                         $realtime, STATE, CHOPSTATE, expected, EN, AUTO, CHOP, held);
        end
    endtask

    // Drive a pin, resetting the model when EN falls
    task automatic set_enable(logic level);
        if (EN === 1'b1 && level === 1'b0) begin
            model_reset();
            resets++;
        end
        EN = level;
    endtask

    // One half period: the clock's transition unless held, then checks around random pin changes
    task automatic half_period(bit run_clock);
        if (run_clock) begin
            if (CLK === 1'b0)
                model_edge();
            CLK = !CLK;
        end
        #(SETTLE) check();
        #(CHANGE - SETTLE);

        // Random pin changes
        if (draw(8) == 0)
            CHOP = !CHOP;
        if (pulse_left > 0) begin
            pulse_left--;
            if (pulse_left == 0)
                AUTO = !AUTO;
        end else if (pins_random) begin
            if (draw(1400) == 0)
                AUTO = !AUTO;
            else if (draw(900) == 0) begin
                AUTO = !AUTO;
                pulse_left = 1 + draw(6);
                pulses++;
            end
        end
        if (enable_low > 0) begin
            enable_low--;
            if (enable_low == 0)
                set_enable(1'b1);
        end else if (pins_random && draw(3000) == 0) begin
            set_enable(1'b0);
            enable_low = 1 + draw(40);
        end

        #(SETTLE) check();
        #(HALF - CHANGE - SETTLE);
    endtask

    // Fixed-seed random pin sequences against the model
    task automatic random_test();
        int hold_left;
        hold_left = 0;
        pins_random = 1;
        CLK = 0;
        AUTO = 0;
        CHOP = 0;
        EN = 0;
        model_reset();
        #(HALF);
        set_enable(1'b1);
        for (int half = 0; half < 2 * cycles; half++) begin
            if (hold_left > 0)
                hold_left--;
            else if (draw(2000) == 0) begin
                hold_left = 1 + draw(400);
                holds++;
            end
            half_period(hold_left == 0);
        end
    endtask

    // Power-up with EN held low, its release with AUTO high, and a power-down in mid-count
    task automatic reset_test();
        pins_random = 0;
        model_reset();
        #1;
        EN = 0;
        CLK = 0;
        AUTO = 1;
        CHOP = 1;
        for (int half = 0; half < 200; half++)
            half_period(1);
        set_enable(1'b1);
        for (int half = 0; half < 2 * 700; half++)
            half_period(1);
        set_enable(1'b0);
        for (int half = 0; half < 60; half++)
            half_period(1);
        AUTO = 0;
        set_enable(1'b1);
        for (int half = 0; half < 200; half++)
            half_period(1);
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 60000;
        if (!$value$plusargs("test=%s", test))
            test = "random";
        checks = 0;
        failures = 0;
        unknowns = 0;
        toggles = 0;
        resets = 0;
        holds = 0;
        pulses = 0;
        enable_low = 0;
        pulse_left = 0;

        if (test == "random")
            random_test();
        else if (test == "reset")
            reset_test();
        else begin
            $display("logic_tb: unknown test %s", test);
            $fatal(1);
        end

        $display("logic_tb: test=%s checks=%0d failures=%0d unknown=%0d toggles=%0d resets=%0d holds=%0d pulses=%0d",
                 test, checks, failures, unknowns, toggles, resets, holds, pulses);
        $finish;
    end

endmodule
