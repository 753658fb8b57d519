// Testbench of the relaxation clock's behavioural model

`timescale 1ns / 1ps

module relaxation_clock_tb;

    // Figures given to the model
    parameter real FREQ_MHZ = 10.0;
    parameter real DUTY = 50.0;
    parameter real STARTUP_US = 1.0;

    // Figures expected of it
    parameter real EXPECTED_PERIOD_NS = 1000.0 / FREQ_MHZ;
    parameter real EXPECTED_HIGH_NS = 1000.0 / FREQ_MHZ * DUTY / 100.0;
    parameter real EXPECTED_STARTUP_NS = 1000.0 * STARTUP_US;
    parameter PERIODS = 20;

    // The simulator rounds each delay of the model to the 1 ps step, by half a step at most, and a
    // period is two delays, so the model's rounding needs one step. One step more is the resolution
    // of every edge time read here.
    localparam real STEP_PS = 1.0;
    parameter real TOLERANCE_PS = STEP_PS + 2 * (STEP_PS / 2);

    // Allow 1 fs more in each comparison for the binary rounding of times held in ns
    localparam real SLACK_PS = 0.001;

    // Longest wait for an edge, and the time for which CLK must hold still
    localparam real WAIT_NS = 2.0 * (1000.0 * STARTUP_US + EXPECTED_STARTUP_NS + 1000.0 / FREQ_MHZ
                                     + EXPECTED_PERIOD_NS);

    supply1 VDD;
    supply0 VSS;
    reg EN;
    wire CLK;

    relaxation_clock #(.FREQ_MHZ(FREQ_MHZ), .DUTY(DUTY), .STARTUP_US(STARTUP_US))
        dut (.VDD(VDD), .VSS(VSS), .EN(EN), .CLK(CLK));

    // Count every change of CLK
    integer changes = 0;
    real last_change = -1.0;
    always @(CLK) begin
        changes = changes + 1;
        last_change = $realtime;
    end

    reg failed = 1'b0;
    reg [8 * 80:1] reason;
    reg timed_out;
    integer before;
    integer index;
    real enabled_at, dropped_at, first, rise, fall, high_sum, error, worst_period, worst_high;

    // Keep the first reason for a failure
    task fail;
        input [8 * 80:1] why;
        begin
            if (!failed)
                reason = why;
            failed = 1'b1;
        end
    endtask

    // Print the one verdict line and stop
    task verdict;
        begin
            if (failed)
                $display("FAIL: %0s", reason);
            else
                $display("PASS");
            $finish(0);
        end
    endtask

    // Wait for a rising or falling edge of CLK, for limit_ns at most
    task wait_edge;
        input rising;
        input real limit_ns;
        begin
            timed_out = 1'b0;
            fork : watch
                begin
                    if (rising)
                        @(posedge CLK);
                    else
                        @(negedge CLK);
                    disable watch;
                end
                begin
                    #(limit_ns) timed_out = 1'b1;
                    disable watch;
                end
            join
            if (!timed_out && CLK !== rising)
                fail("CLK went to x or z");
        end
    endtask

    // Fail where a time lies further from its expected value than the tolerance
    task compare;
        input real measured_ns;
        input real expected_ns;
        input [8 * 80:1] why;
        begin
            error = 1000.0 * (measured_ns - expected_ns);
            if (error > TOLERANCE_PS + SLACK_PS || error < -(TOLERANCE_PS + SLACK_PS))
                fail(why);
        end
    endtask

    // Hold for WAIT_NS and fail where CLK is not 0 or moves
    task hold_low;
        input [8 * 80:1] why;
        begin
            before = changes;
            if (CLK !== 1'b0)
                fail(why);
            #(WAIT_NS);
            if (changes != before || CLK !== 1'b0)
                fail(why);
        end
    endtask

    // Measure one period from the rising edge at rise, and keep the largest errors
    task period;
        begin
            wait_edge(1'b0, WAIT_NS);
            if (timed_out) begin
                fail("CLK stopped high");
                verdict;
            end
            fall = $realtime;
            wait_edge(1'b1, WAIT_NS);
            if (timed_out) begin
                fail("CLK stopped low");
                verdict;
            end
            error = 1000.0 * ($realtime - rise - EXPECTED_PERIOD_NS);
            if ((error < 0 ? -error : error) > (worst_period < 0 ? -worst_period : worst_period))
                worst_period = error;
            error = 1000.0 * (fall - rise - EXPECTED_HIGH_NS);
            if ((error < 0 ? -error : error) > (worst_high < 0 ? -worst_high : worst_high))
                worst_high = error;
            high_sum = high_sum + fall - rise;
            rise = $realtime;
        end
    endtask

    initial begin
        worst_period = 0.0;
        worst_high = 0.0;
        $display("tolerance_ps = %.3f", TOLERANCE_PS);

        // Hold CLK at 0 with EN at x, then z, then 0
        EN = 1'bx;
        #1;
        hold_low("CLK was not 0 or moved while EN was x");
        EN = 1'bz;
        hold_low("CLK was not 0 or moved while EN was z");
        EN = 1'b0;
        hold_low("CLK was not 0 or moved while EN was 0");

        // Time the start-up from EN to the first rising edge
        EN = 1'b1;
        enabled_at = $realtime;
        wait_edge(1'b1, WAIT_NS);
        if (timed_out) begin
            fail("CLK did not rise after EN rose");
            verdict;
        end
        $display("startup_ns = %.6f", $realtime - enabled_at);
        $display("expected_startup_ns = %.6f", EXPECTED_STARTUP_NS);
        compare($realtime - enabled_at, EXPECTED_STARTUP_NS, "the start-up is off by more than the tolerance");

        // Measure the period and high time over PERIODS periods
        first = $realtime;
        rise = first;
        high_sum = 0.0;
        for (index = 0; index < PERIODS; index = index + 1)
            period;
        $display("period_ns = %.6f", (rise - first) / PERIODS);
        $display("expected_period_ns = %.6f", EXPECTED_PERIOD_NS);
        $display("high_ns = %.6f", high_sum / PERIODS);
        $display("expected_high_ns = %.6f", EXPECTED_HIGH_NS);

        // Drop EN in the middle of a high time, and CLK must fall in the same time step
        #(high_sum / PERIODS / 2);
        if (CLK !== 1'b1)
            fail("CLK was not high where EN was to fall");
        EN = 1'b0;
        dropped_at = $realtime;
        #(STEP_PS / 1000.0);
        if (CLK !== 1'b0 || last_change != dropped_at)
            fail("CLK did not fall at once when EN fell");
        hold_low("CLK was not 0 or moved after EN fell");

        // Cut a start-up short, which must leave CLK at 0
        before = changes;
        EN = 1'b1;
        #(EXPECTED_STARTUP_NS / 2);
        EN = 1'b0;
        #(WAIT_NS);
        if (changes != before || CLK !== 1'b0)
            fail("CLK moved after EN fell during the start-up");

        // Time the start-up again, and one period after it
        EN = 1'b1;
        enabled_at = $realtime;
        wait_edge(1'b1, WAIT_NS);
        if (timed_out) begin
            fail("CLK did not rise after EN rose again");
            verdict;
        end
        $display("restart_ns = %.6f", $realtime - enabled_at);
        compare($realtime - enabled_at, EXPECTED_STARTUP_NS, "the second start-up is off by more than the tolerance");
        rise = $realtime;
        period;

        $display("worst_period_error_ps = %.3f", worst_period);
        $display("worst_high_error_ps = %.3f", worst_high);
        if ((worst_period < 0 ? -worst_period : worst_period) > TOLERANCE_PS + SLACK_PS)
            fail("a period is off by more than the tolerance");
        if ((worst_high < 0 ? -worst_high : worst_high) > TOLERANCE_PS + SLACK_PS)
            fail("a high time is off by more than the tolerance");
        verdict;
    end

endmodule
