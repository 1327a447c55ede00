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

    // Every input moves 5 ns off the model's 10 ns tick, so that no change
    // shares a time step with a tick and the order of the two never counts.
    localparam real PHASE_NS    = 5.0;

    real        vdd;
    real        vin;
    logic [3:0] code;
    logic       out;

    int         checks;
    int         failures;

    kistra dut (
        .vdd  (vdd),
        .vin  (vin),
        .code (code),
        .out  (out),
        .idd  ()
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

        checks    = 0;
        failures  = 0;
        half_step = VDD_V / (2 * SEGMENTS);
        vdd       = 0.0;
        vin       = BOTTOM_V;
        code      = '0;

        #(PHASE_NS);
        ramp_supply(VDD_V);
        #(POWER_UP_NS);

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

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
