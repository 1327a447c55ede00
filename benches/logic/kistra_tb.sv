// ---------------------------------------------------------------------------
// kistra_tb.sv: self-checking decisions and tap select of every code
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kistra_tb;

    localparam real VDD_V       = 1.0;
    localparam int  SEGMENTS    = 48;
    localparam int  CODES       = 16;
    localparam real BOTTOM_V    = 0.0;
    localparam real TOP_V       = 0.45;
    localparam real RAMP_NS     = 10.0e3;
    localparam int  RAMP_STEPS  = 100;
    localparam real POWER_UP_NS = 50.0e3;
    localparam real EDGE_NS     = 1.0e3;
    localparam int  EDGE_STEPS  = 100;
    localparam real SETTLE_NS   = 20.0e3;

    // Wake limit of the design and the model's input bounds
    localparam real WAKE_NS     = 50.0e3;
    localparam real LOW_BOUND_V = 0.0;
    localparam real HIGH_OVER_V = 0.3;
    localparam real OUTSIDE_V   = 0.05;

    // Every input moves 5 ns off the model's 10 ns tick, so that no change
    // shares a time step with a tick and the order of the two never counts.
    localparam real PHASE_NS    = 5.0;

    real        vdd;
    real        vin;
    logic [3:0] code;
    logic       en;
    logic       out;
    logic       ready;

    int         checks;
    int         failures;
    int         unknown_checks;

    kistra dut (
        .vdd   (vdd),
        .vin   (vin),
        .code  (code),
        .en    (en),
        .out   (out),
        .ready (ready),
        .idd   ()
    );

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    `include "stimulus.svh"

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    function automatic real ideal_tap(input int value);
        return VDD_V * (value + 1) / SEGMENTS;
    endfunction

    task automatic decide(input int value, input string approach, input real target);
        logic expected;

        move_input(target);
        #(SETTLE_NS);

        expected = vin > ideal_tap(value);
        checks++;
        if (out !== expected) begin
            failures++;
            $display("FAIL code %0d %s, vin %.6f V, ideal tap %.6f V: out %b, expected %b",
                     value, approach, vin, ideal_tap(value), out, expected);
        end
    endtask

    task automatic check_level(input string what, input logic actual, input logic expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("FAIL %s: %b, expected %b", what, actual, expected);
        end
    endtask

    // The model is unknown outside its input bounds, which only a four-state
    // simulator can show, so these checks are counted apart.
    task automatic check_unknown(input int value, input real target);
        move_input(target);
        #(SETTLE_NS);
`ifndef VERILATOR
        checks++;
        unknown_checks++;
        if (!$isunknown(out)) begin
            failures++;
            $display("FAIL code %0d, vin %.6f V outside the bounds: out %b, expected unknown", value, vin, out);
        end
`endif
    endtask

    // Ready must rise within the wake limit, and out stays low until it does.
    // The samples fall half an edge off the enable, so that none shares a
    // time step with the model's wake timer.
    task automatic wake(input string what);
        real enabled_ns;
        enabled_ns = $realtime;
        en = 1'b1;
        #(EDGE_NS / 2.0);
        while (ready !== 1'b1 && $realtime - enabled_ns < WAKE_NS) begin
            #(EDGE_NS);
            if (ready !== 1'b1)
                check_level({what, ", out before ready"}, out, 1'b0);
        end
        check_level({what, ", ready within the wake limit"}, ready, 1'b1);
    endtask

    task automatic check_select(input int value);
        logic [15:0] expected;

        expected = 16'b1 << value;
        checks++;
        if (dut.sel !== expected) begin
            failures++;
            $display("FAIL code %0d select: sel %b, expected %b", value, dut.sel, expected);
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        real half_step;

        checks         = 0;
        failures       = 0;
        unknown_checks = 0;
        half_step      = VDD_V / (2 * SEGMENTS);
        vdd            = 0.0;
        vin            = BOTTOM_V;
        code           = '0;
        en             = 1'b0;

        #(PHASE_NS);
        ramp_supply(VDD_V);
        #(POWER_UP_NS);
        check_level("en low after the supply ramp, out", out, 1'b0);
        check_level("en low after the supply ramp, ready", ready, 1'b0);

        wake("first enable");

        for (int value = 0; value < CODES; value++) begin
            code = value[3:0];
            #(EDGE_NS);
            check_select(value);

            decide(value, "below first, start",      BOTTOM_V);
            decide(value, "below first, above tap",  ideal_tap(value) + half_step);
            decide(value, "below first, below tap",  ideal_tap(value) - half_step);

            decide(value, "above first, start",      TOP_V);
            decide(value, "above first, below tap",  ideal_tap(value) - half_step);
            decide(value, "above first, above tap",  ideal_tap(value) + half_step);
        end

        // Input bounds
        code = 4'd0;
        #(EDGE_NS);
        decide(0, "at the lower bound", LOW_BOUND_V);
        check_unknown(0, LOW_BOUND_V - OUTSIDE_V);
        decide(0, "back inside, above tap", ideal_tap(0) + half_step);
        code = 4'd15;
        #(EDGE_NS);
        decide(15, "at the upper bound", VDD_V + HIGH_OVER_V);
        check_unknown(15, VDD_V + HIGH_OVER_V + OUTSIDE_V);
        decide(15, "back inside, below tap", ideal_tap(15) - half_step);

        // Enable toggled with vin above the tap
        code = 4'd8;
        decide(8, "before disable", ideal_tap(8) + half_step);
        en = 1'b0;
        #(EDGE_NS);
        check_level("en low, out", out, 1'b0);
        check_level("en low, ready", ready, 1'b0);
        wake("second enable");
        #(SETTLE_NS);
        check_level("awake again, code 8 above tap", out, 1'b1);

        $display("checks = %0d", checks);
        $display("unknown_checks = %0d", unknown_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
