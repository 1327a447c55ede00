// ---------------------------------------------------------------------------
// power_up_tb.sv: unknown outputs from supply ramp onwards
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module power_up_tb;

    localparam real VDD_V       = 1.0;
    localparam int  SEGMENTS    = 48;
    localparam int  CODES       = 16;
    localparam real RAMP_NS     = 10.0e3;
    localparam int  RAMP_STEPS  = 1000;
    localparam real EDGE_NS     = 1.0e3;
    localparam int  EDGE_STEPS  = 100;
    localparam real DWELL_NS    = 10.0e3;
    localparam real OVERDRIVE_V = 20.0e-3;
    localparam real TICK_NS     = 1.0;
    localparam int  LISTED      = 20;

    // Supply range and start-up limit of the specification, so that the
    // window owes nothing to the model's own parameters
    localparam real VDD_MINIMUM = 0.95;
    localparam real VDD_MAXIMUM = 1.1;
    localparam real STARTUP_NS  = 50.0e3;

    // Inputs move 5 ns and the test's samples fall 0.5 ns off the model's
    // 10 ns tick, so that neither shares a time step with the tick.
    localparam real PHASE_NS    = 5.0;
    localparam real TICK_PHASE  = 0.5;

    real        vdd  = 0.0;
    real        vin  = 0.1;
    logic [3:0] code = 4'd8;
    logic       out;

    real        in_range_ns     = -1.0;
    int         samples         = 0;
    int         unknown_outputs = 0;
    bit         finished        = 1'b0;

    kistra dut (
        .vdd  (vdd),
        .vin  (vin),
        .code (code),
        .out  (out),
        .idd  ()
    );

    // -----------------------------------------------------------------------
    // Supply window
    // -----------------------------------------------------------------------

    always @(vdd) begin
        if (vdd < VDD_MINIMUM || vdd > VDD_MAXIMUM)
            in_range_ns = -1.0;
        else if (in_range_ns < 0.0)
            in_range_ns = $realtime;
    end

    function automatic bit started();
        return in_range_ns >= 0.0 && $realtime - in_range_ns >= STARTUP_NS;
    endfunction

    // -----------------------------------------------------------------------
    // Sampling
    // -----------------------------------------------------------------------

    function automatic void report(input string what);
        unknown_outputs++;
        if (unknown_outputs <= LISTED)
            $display("UNKNOWN at %.3f ns, vdd %.3f V, code %b: %s", $realtime, vdd, code, what);
        if (unknown_outputs == LISTED)
            $display("further unknown outputs are counted but not listed");
    endfunction

    function automatic void sample();
        samples++;

        if (!$isunknown(code)) begin
            if ($isunknown(dut.sel)) begin
                for (int line = 0; line < CODES; line++)
                    if ($isunknown(dut.sel[line]))
                        report($sformatf("sel %b, line %0d unknown", dut.sel, line));
            end else if (!$onehot(dut.sel)) begin
                report($sformatf("sel %b is not one-hot", dut.sel));
            end
        end

        if (started() && $isunknown(out))
            report($sformatf("out %b, vin %.6f V", out, vin));
    endfunction

    always @(out or dut.sel)
        if (!finished)
            sample();

    initial begin
        #(TICK_PHASE);
        while (!finished) begin
            sample();
            #(TICK_NS);
        end
    end

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    `include "stimulus.svh"

    initial begin
        real tap;

        #(PHASE_NS);
        ramp_supply(VDD_V);
        #(STARTUP_NS + DWELL_NS);

        for (int value = 0; value < CODES; value++) begin
            code = value[3:0];
            tap  = VDD_V * (value + 1) / SEGMENTS;
            move_input(tap + OVERDRIVE_V);
            #(DWELL_NS);
            move_input(tap - OVERDRIVE_V);
            #(DWELL_NS);
        end

        code = 4'd0;
        move_input(VDD_V / SEGMENTS + OVERDRIVE_V);
        #(DWELL_NS);

        finished = 1'b1;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
