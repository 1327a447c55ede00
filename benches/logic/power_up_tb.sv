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

    // Held supply, supply range and wake limit of the design, so that the
    // window owes nothing to the model's own parameters. From a supply of
    // 0.4 V up, out and ready are held low until the IP is awake, so both
    // must be known there whenever en is.
    localparam real HELD_SUPPLY = 0.4;
    localparam real VDD_MAXIMUM = 1.1;
    localparam real WAKE_NS     = 50.0e3;

    // Inputs move 5 ns and the test's samples fall 0.5 ns off the model's
    // 10 ns tick, so that neither shares a time step with the tick.
    localparam real PHASE_NS    = 5.0;
    localparam real TICK_PHASE  = 0.5;

    real        vdd  = 0.0;
    real        vin  = 0.1;
    logic [3:0] code = 4'd8;
    logic       en   = 1'b0;
    logic       out;
    logic       ready;

    int         samples         = 0;
    int         unknown_outputs = 0;
    bit         finished        = 1'b0;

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
    // Window
    // -----------------------------------------------------------------------

    function automatic bit held();
        return vdd >= HELD_SUPPLY && vdd <= VDD_MAXIMUM && !$isunknown(en);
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

        if (held() && $isunknown(out))
            report($sformatf("out %b, vin %.6f V, en %b", out, vin, en));
        if (held() && $isunknown(ready))
            report($sformatf("ready %b, en %b", ready, en));
    endfunction

    always @(out or ready or dut.sel)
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

    task automatic sweep_codes();
        real tap;
        for (int value = 0; value < CODES; value++) begin
            code = value[3:0];
            tap  = VDD_V * (value + 1) / SEGMENTS;
            move_input(tap + OVERDRIVE_V);
            #(DWELL_NS);
            move_input(tap - OVERDRIVE_V);
            #(DWELL_NS);
        end
        code = 4'd8;
        move_input(0.1);
        #(DWELL_NS);
    endtask

    initial begin
        #(PHASE_NS);

        // Supply ramp with en low, then en rising
        ramp_supply(VDD_V);
        #(DWELL_NS);
        en = 1'b1;
        #(WAKE_NS + DWELL_NS);
        sweep_codes();

        // En toggled
        en = 1'b0;
        #(DWELL_NS);
        en = 1'b1;
        #(WAKE_NS + DWELL_NS);

        // Supply down and up again with en high
        ramp_supply(0.0);
        #(DWELL_NS);
        ramp_supply(VDD_V);
        #(WAKE_NS + DWELL_NS);
        sweep_codes();

        finished = 1'b1;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
