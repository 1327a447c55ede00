// ---------------------------------------------------------------------------
// testbench.sv: wake, trip points, delays and bounds of the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module testbench;

    // -----------------------------------------------------------------------
    // Fitted parameters
    // -----------------------------------------------------------------------

@parameters@

    // -----------------------------------------------------------------------
    // Bench settings
    // -----------------------------------------------------------------------

    localparam real SUPPLY_V        = @supply@;
    localparam real RAMP_NS         = 20.0e3;
    localparam int  RAMP_STEPS      = 2000;
    localparam real EDGE_NS         = 1.0e3;
    localparam int  EDGE_STEPS      = 100;
    localparam real WINDOW_V        = 0.06;
    localparam real RESET_V         = 0.02;
    localparam real SET_V           = 0.03;
    localparam real FAR_HEADROOM_V  = 0.55;
    localparam real SET_WAIT_NS     = 40.0e3;
    localparam real STEP_WAIT_NS    = 200.0e3;
    localparam real WAKE_LIMIT_NS   = 1.0e6;
    localparam real COARSE_V        = 1.0e-3;
    localparam int  COARSE_HALVINGS = 7;
    localparam real FINE_V          = 50.0e-6;
    localparam int  FINE_HALVINGS   = 7;

    real        vdd;
    real        vin;
    logic [3:0] code;
    logic       en;
    logic       out;
    logic       ready;
    real        idd;

    kistra #(
        .OFFSET_V          (OFFSET_V),
        .OFFSET_SLOPE      (OFFSET_SLOPE),
        .OFFSET_CURVE      (OFFSET_CURVE),
        .HYSTERESIS_V      (HYSTERESIS_V),
        .HYSTERESIS_SLOPE  (HYSTERESIS_SLOPE),
        .HYSTERESIS_CURVE  (HYSTERESIS_CURVE),
        .RISE_MINIMUM_S    (RISE_MINIMUM_S),
        .RISE_SCALE_S      (RISE_SCALE_S),
        .RISE_EXPONENT     (RISE_EXPONENT),
        .FALL_MINIMUM_S    (FALL_MINIMUM_S),
        .FALL_SCALE_S      (FALL_SCALE_S),
        .FALL_EXPONENT     (FALL_EXPONENT),
        .RISE_FAR_SHARE    (RISE_FAR_SHARE),
        .RISE_FAR_DEPTH_V  (RISE_FAR_DEPTH_V),
        .FALL_FAR_SHARE    (FALL_FAR_SHARE),
        .FALL_FAR_DEPTH_V  (FALL_FAR_DEPTH_V),
        .LOW_EDGE_V        (LOW_EDGE_V),
        .HEADROOM_V        (HEADROOM_V),
        .VIN_MINIMUM_V     (VIN_MINIMUM_V),
        .VIN_ABOVE_VDD_V   (VIN_ABOVE_VDD_V),
        .RELEASE_S         (RELEASE_S),
        .WAKE_S            (WAKE_S),
        .CORE_CURRENT_A    (CORE_CURRENT_A),
        .STANDBY_CURRENT_A (STANDBY_CURRENT_A),
        .SEGMENT_OHM       (SEGMENT_OHM),
        .SWITCH_OHM        (SWITCH_OHM),
        .INPUT_CURRENT_A   (INPUT_CURRENT_A)
    ) dut (
        .vdd   (vdd),
        .vin   (vin),
        .code  (code),
        .en    (en),
        .out   (out),
        .ready (ready),
        .idd   (idd)
    );

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    real changed_ns;

    always @(out)
        changed_ns = $realtime;

    // Longest delay of the model at an overdrive, from any depth, doubled
    function automatic real probe_wait_ns(input real overdrive);
        real rise;
        real fall;
        rise = RISE_MINIMUM_S + RISE_SCALE_S * (10.0e-3 / overdrive) ** RISE_EXPONENT;
        fall = FALL_MINIMUM_S + FALL_SCALE_S * (10.0e-3 / overdrive) ** FALL_EXPONENT;
        if (RISE_FAR_SHARE > 0.0)
            rise *= 1.0 + RISE_FAR_SHARE;
        if (FALL_FAR_SHARE > 0.0)
            fall *= 1.0 + FALL_FAR_SHARE;
        return 2.0e9 * ((rise > fall) ? rise : fall);
    endfunction

    // The last step lands on the target exactly, since a bound one rounding
    // step beyond it leaves the model unknown.
    task automatic move(input real target);
        real from;
        from = vin;
        for (int i = 1; i <= EDGE_STEPS; i++) begin
            #(EDGE_NS / EDGE_STEPS);
            vin = (i == EDGE_STEPS) ? target : from + (target - from) * i / EDGE_STEPS;
        end
    endtask

    task automatic settle(input logic level, input real limit_ns);
        fork : watch
            begin
                #(limit_ns);
                disable watch;
            end
            begin
                wait (out === level);
                disable watch;
            end
        join
    endtask

    // Probes and windows stay inside the input bounds, where the model decides.
    function automatic real bounded(input real level);
        if (level < VIN_MINIMUM_V)
            return VIN_MINIMUM_V;
        if (level > SUPPLY_V + VIN_ABOVE_VDD_V)
            return SUPPLY_V + VIN_ABOVE_VDD_V;
        return level;
    endfunction

    // One probe sets the opposite state beyond the window, steps to the
    // middle of the bracket and waits for a decision. A rise that decides, or
    // a fall that does not, puts the trip point below the level.
    task automatic probe(input real tap, input logic rising, input real wait_ns,
                         inout real low, inout real high, inout int failures);
        real  level;
        logic tripped;
        level = (low + high) / 2.0;
        move(bounded(rising ? tap - WINDOW_V - RESET_V : tap + WINDOW_V + RESET_V));
        settle(!rising, SET_WAIT_NS);
        if (out !== !rising)
            failures++;
        move(level);
        settle(rising, wait_ns);
        if (out !== 1'b0 && out !== 1'b1)
            failures++;
        tripped = out === rising;
        if (tripped == rising)
            high = level;
        else
            low = level;
    endtask

    // Coarse probes wait for a decision 1 mV beyond the trip point and may
    // miss one nearer, so their bracket is widened by 1 mV each way before
    // the fine probes, which wait for one 50 uV beyond.
    task automatic search(input int selected, input logic rising, output real trip,
                          output int failures);
        real tap;
        real low;
        real high;
        tap      = SUPPLY_V * (selected + 1) / 48.0;
        low      = bounded(tap - WINDOW_V);
        high     = bounded(tap + WINDOW_V);
        failures = 0;
        code     = selected;
        for (int i = 0; i < COARSE_HALVINGS; i++)
            probe(tap, rising, probe_wait_ns(COARSE_V), low, high, failures);
        low  = bounded(low - COARSE_V);
        high = bounded(high + COARSE_V);
        for (int i = 0; i < FINE_HALVINGS; i++)
            probe(tap, rising, probe_wait_ns(FINE_V), low, high, failures);
        trip = (low + high) / 2.0;
        $display("trip code=%0d edge=%s failures=%0d value=%.9g low=%.9g high=%.9g vdd=%.6g",
                 selected, rising ? "rise" : "fall", failures, trip,
                 bounded(tap - WINDOW_V), bounded(tap + WINDOW_V), SUPPLY_V);
    endtask

    // The model's own trip points are read once its output has decided at
    // the selected tap, or marked 1e9.
    task automatic statics(input int selected, output real rise_trip, output real fall_trip);
        if ((out === 1'b0 || out === 1'b1) && dut.trip_k == selected + 1 && dut.trip_vdd == vdd) begin
            rise_trip = dut.rise_trip;
            fall_trip = dut.fall_trip;
        end else begin
            rise_trip = 1.0e9;
            fall_trip = 1.0e9;
        end
        $display("static code=%0d edge=rise value=%.9g vdd=%.6g", selected, rise_trip, SUPPLY_V);
        $display("static code=%0d edge=fall value=%.9g vdd=%.6g", selected, fall_trip, SUPPLY_V);
    endtask

    // A near step starts SET_V beyond the other trip point and a far one at
    // the end of the input range, as in the core's run. Each step first sets
    // the opposite state, so that the start state's depth is that of the
    // start alone. The delay runs from the edge midpoint.
    task automatic step(input logic rising, input logic far, input real rise_trip,
                        input real fall_trip, input real overdrive);
        real  from;
        real  started;
        logic prepared;
        logic set_level;
        real  delay;
        if (!far)
            from = rising ? fall_trip - SET_V : rise_trip + SET_V;
        else if (rising)
            from = (fall_trip - SET_V < 0.0) ? fall_trip - SET_V : 0.0;
        else
            from = (rise_trip + SET_V > SUPPLY_V - FAR_HEADROOM_V) ? rise_trip + SET_V
                                                                   : SUPPLY_V - FAR_HEADROOM_V;
        move(rising ? rise_trip + SET_V : fall_trip - SET_V);
        settle(rising, SET_WAIT_NS);
        prepared = out === rising;
        move(from);
        settle(!rising, SET_WAIT_NS);
        set_level = prepared ? out : 1'bx;
        started = $realtime;
        move(rising ? rise_trip + overdrive : fall_trip - overdrive);
        settle(rising, STEP_WAIT_NS);
        if (out === rising && changed_ns > started)
            delay = (changed_ns - started - EDGE_NS / 2.0) * 1.0e-9;
        else
            delay = 1.0e9;
        $display("delay overdrive=%.4g start=%0s edge=%s before=%.1f value=%.9g from=%.9g vdd=%.6g",
                 overdrive, far ? "far" : "near", rising ? "rise" : "fall",
                 (set_level === 1'b1) ? 1.0 : (set_level === 1'b0) ? 0.0 : 0.5,
                 delay, from, SUPPLY_V);
    endtask

    function automatic real level(input logic value);
        return (value === 1'b1) ? SUPPLY_V : (value === 1'b0) ? 0.0 : SUPPLY_V / 2.0;
    endfunction

    // As in the whole-IP run, code 15 steps from below its tap to the top
    // bound and code 0 from above its tap to the bottom one.
    task automatic bound(input int selected);
        logic rising;
        real  tap;
        real  target;
        logic held_level;
        rising = selected > 0;
        tap    = SUPPLY_V * (selected + 1) / 48.0;
        target = rising ? SUPPLY_V + VIN_ABOVE_VDD_V : VIN_MINIMUM_V;
        code   = selected;
        move(rising ? tap - WINDOW_V : tap + WINDOW_V);
        settle(!rising, SET_WAIT_NS);
        held_level = out;
        move(target);
        settle(rising, STEP_WAIT_NS);
        $display("bound code=%0d edge=%s before=%.4g out=%.4g value=%.9g ready=%.4g vdd=%.6g",
                 selected, rising ? "rise" : "fall", level(held_level), level(out), target,
                 level(ready), SUPPLY_V);
    endtask

    task automatic wake();
        fork : watch
            begin
                #(WAKE_LIMIT_NS);
                disable watch;
            end
            begin
                wait (ready === 1'b1);
                disable watch;
            end
        join
        $display("wake ready_at=%.9g vdd=%.6g",
                 (ready === 1'b1) ? $realtime * 1.0e-9 : 1.0e9, SUPPLY_V);
    endtask

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------

    int  selected_codes[] = '{@codes@};
    real overdrives[]     = '{@overdrives@};
    real far_overdrives[] = '{@far_overdrives@};
    real rise_trip;
    real fall_trip;
    int  failures;

    // en rises with the supply, as in the whole-IP run. The ramp ends on the
    // supply exactly, since at ss_cold it equals the model's lowest one. The
    // last code's static trip points set the steps.
    initial begin
        vdd  = 0.0;
        vin  = 0.0;
        code = 4'd0;
        en   = 1'b1;

        for (int i = 1; i <= RAMP_STEPS; i++) begin
            #(RAMP_NS / RAMP_STEPS);
            vdd = (i == RAMP_STEPS) ? SUPPLY_V : SUPPLY_V * i / RAMP_STEPS;
        end
        wake();

        foreach (selected_codes[i]) begin
            search(selected_codes[i], 1'b1, rise_trip, failures);
            search(selected_codes[i], 1'b0, fall_trip, failures);
            statics(selected_codes[i], rise_trip, fall_trip);
        end

        foreach (overdrives[i]) begin
            step(1'b1, 1'b0, rise_trip, fall_trip, overdrives[i]);
            step(1'b0, 1'b0, rise_trip, fall_trip, overdrives[i]);
        end
        foreach (far_overdrives[i]) begin
            step(1'b1, 1'b1, rise_trip, fall_trip, far_overdrives[i]);
            step(1'b0, 1'b1, rise_trip, fall_trip, far_overdrives[i]);
        end
        bound(15);
        bound(0);
        $finish;
    end

endmodule
