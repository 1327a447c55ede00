// ---------------------------------------------------------------------------
// kistra.sv: real-number model of the threshold comparator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kistra #(
    // Defaults are the tt fit of signoff sim signoff/kistra.toml model --corner tt.

    // Offset and hysteresis against the tap voltage, a quadratic in it
    parameter real OFFSET_V          = -1.561e-6,
    parameter real OFFSET_SLOPE      =  17.59e-6,
    parameter real OFFSET_CURVE      = -38.08e-6,
    parameter real HYSTERESIS_V      =  11.95e-3,
    parameter real HYSTERESIS_SLOPE  = -90.08e-6,
    parameter real HYSTERESIS_CURVE  =  595.2e-6,

    // Delay against overdrive, t = minimum + scale * (10 mV / overdrive)^exponent
    parameter real RISE_MINIMUM_S    =  781.8e-9,
    parameter real RISE_SCALE_S      =  1.577e-6,
    parameter real RISE_EXPONENT     =  0.8651,
    parameter real FALL_MINIMUM_S    =  683.3e-9,
    parameter real FALL_SCALE_S      =  1.689e-6,
    parameter real FALL_EXPONENT     =  0.8338,

    // Delay stretch against the depth of the state before, from 30 mV to
    // the far depth
    parameter real RISE_FAR_SHARE    =  0.2070,
    parameter real RISE_FAR_DEPTH_V  =  0.1815,
    parameter real FALL_FAR_SHARE    =  0.2750,
    parameter real FALL_FAR_DEPTH_V  =  0.2565,

    // Input range, lower edge and distance of the upper edge below VDD
    parameter real LOW_EDGE_V        = -0.28,
    parameter real HEADROOM_V        =  0.09,

    // Input bounds of the decision, from 0 V, where the datasheet's pin
    // table starts, to the highest input of the model bench's whole-IP run
    parameter real VIN_MINIMUM_V     =  0.0,
    parameter real VIN_ABOVE_VDD_V   =  0.3,

    // Supply, enable and wake. Below the supply range and down to
    // HELD_SUPPLY_V the output and ready are held low, as the power-up
    // bench shows; the latch is released RELEASE_S and ready rises WAKE_S
    // after en or the supply, whichever comes later. CORE_CURRENT_A holds
    // the ready leaf's running current, and STANDBY_CURRENT_A the string's
    // and decoder's leakage beside that of the reference, leaf and core.
    parameter real VDD_MINIMUM_V     =  0.95,
    parameter real VDD_MAXIMUM_V     =  1.1,
    parameter real HELD_SUPPLY_V     =  0.4,
    parameter real RELEASE_S         =  2.715e-6,
    parameter real WAKE_S            = 13.70e-6,
    parameter real CORE_CURRENT_A    =  2.017e-6,
    parameter real STANDBY_CURRENT_A =  124.7e-12,

    // Ladder, one segment from the string current and the closed tap switch
    // as its mean over the 16 codes, both from signoff sim signoff/kistra.toml
    // model --corner tt. The switch rises from 2.3 to 12 kOhm with the tap
    // voltage, which the constant term leaves out, since at the input's few
    // pA it moves a trip point by less than 0.1 uV.
    parameter real SEGMENT_OHM       =  205.9e3,
    parameter real SWITCH_OHM        =  5.378e3,

    // Input current into the tap side of the pair
    parameter real INPUT_CURRENT_A   = -5.536e-12,

    // Evaluation step of the decision
    parameter real STEP_NS           =  10.0
) (
    input  real         vdd,
    input  real         vin,
    input  logic [3:0]  code,
    input  logic        en,
    output logic        out,
    output logic        ready,
    output real         idd
);

    localparam int  SEGMENTS     = 48;
    localparam real OVERDRIVE_V  = 10.0e-3;
    localparam real NEAR_DEPTH_V = 30.0e-3;

    // -----------------------------------------------------------------------
    // Tap selection
    // -----------------------------------------------------------------------

    logic [15:0] sel;
    int          k;

    kistra_decoder decoder (
        .code (code),
        .sel  (sel)
    );

    // Segments below the selected tap, or 0 unless exactly one line is high
    function automatic int tap_segments(input logic [15:0] lines);
        int count;
        int found;
        count = 0;
        found = 0;
        for (int i = 0; i < 16; i++) begin
            if (lines[i] === 1'b1) begin
                count++;
                found = i + 1;
            end else if (lines[i] !== 1'b0) begin
                return 0;
            end
        end
        return (count == 1) ? found : 0;
    endfunction

    // The tap is counted only when the select lines change, since counting it
    // at every evaluation step triples the model's run time in Icarus.
    always_comb
        k = tap_segments(sel);

    // -----------------------------------------------------------------------
    // Equations
    // -----------------------------------------------------------------------

    function automatic real tap_resistance(input int k);
        return SEGMENT_OHM * k * (SEGMENTS - k) / SEGMENTS + SWITCH_OHM;
    endfunction

    function automatic real tap_voltage(input int k);
        return vdd * k / SEGMENTS - INPUT_CURRENT_A * tap_resistance(k);
    endfunction

    function automatic real offset(input real common_mode);
        return OFFSET_V + OFFSET_SLOPE * common_mode
             + OFFSET_CURVE * common_mode * common_mode;
    endfunction

    function automatic real hysteresis(input real common_mode);
        return HYSTERESIS_V + HYSTERESIS_SLOPE * common_mode
             + HYSTERESIS_CURVE * common_mode * common_mode;
    endfunction

    function automatic real delay(input real overdrive, input logic rising, input real depth);
        real near;
        real share;
        real far_depth;
        real reach;
        if (rising) begin
            near      = RISE_MINIMUM_S + RISE_SCALE_S * (OVERDRIVE_V / overdrive) ** RISE_EXPONENT;
            share     = RISE_FAR_SHARE;
            far_depth = RISE_FAR_DEPTH_V;
        end else begin
            near      = FALL_MINIMUM_S + FALL_SCALE_S * (OVERDRIVE_V / overdrive) ** FALL_EXPONENT;
            share     = FALL_FAR_SHARE;
            far_depth = FALL_FAR_DEPTH_V;
        end
        if (depth <= NEAR_DEPTH_V)
            reach = 0.0;
        else if (depth >= far_depth)
            reach = 1.0;
        else
            reach = (depth - NEAR_DEPTH_V) / (far_depth - NEAR_DEPTH_V);
        return near * (1.0 + share * reach);
    endfunction

    // -----------------------------------------------------------------------
    // Enable and wake
    // -----------------------------------------------------------------------

    logic powered;
    logic held;
    logic enabled;
    real  enabled_ns;
    logic released;
    logic awake;

    initial begin
        released = 1'b0;
        awake    = 1'b0;
    end

    assign powered = vdd >= VDD_MINIMUM_V && vdd <= VDD_MAXIMUM_V;
    assign held    = vdd >= HELD_SUPPLY_V && vdd <= VDD_MAXIMUM_V;
    assign enabled = powered && en === 1'b1;

    // The release and the wake end on timers of their own, exactly RELEASE_S
    // and WAKE_S after the IP is enabled in its supply range, since a later
    // tick would leave the output held past that time. A timer left from an
    // earlier enable finds too short a time since the last one and does
    // nothing.
    always @(posedge enabled, negedge enabled) begin
        released   = 1'b0;
        awake      = 1'b0;
        enabled_ns = enabled ? $realtime : -1.0;
        if (enabled)
            fork
                begin
                    #(RELEASE_S * 1.0e9);
                    if (enabled && $realtime - enabled_ns >= RELEASE_S * 1.0e9 - 1.0e-3)
                        released = 1'b1;
                end
                begin
                    #(WAKE_S * 1.0e9);
                    if (enabled && $realtime - enabled_ns >= WAKE_S * 1.0e9 - 1.0e-3)
                        awake = 1'b1;
                end
            join_none
    end

    // Outside the held range, or with en neither high nor low, nothing in
    // the transistor runs says what ready is.
    always_comb
        if (!held || $isunknown(en))
            ready = 1'bx;
        else
            ready = enabled && awake;

    // -----------------------------------------------------------------------
    // Supply current
    // -----------------------------------------------------------------------

    // With en low the reference, core and string are cut off, and outside
    // the supply range the model counts the string alone, since the
    // reference and core are characterised only inside it.
    assign idd = (en === 1'b0) ? STANDBY_CURRENT_A
               : ((vdd > 0.0) ? vdd / (SEGMENTS * SEGMENT_OHM) : 0.0)
               + (enabled ? CORE_CURRENT_A : 0.0);

    // -----------------------------------------------------------------------
    // Decision
    // -----------------------------------------------------------------------

    // The latch rests in its low state until it is released, and decides
    // from there. Its output reaches out only once the IP is awake; before
    // that, and whenever en is low, out is held low. Once awake, out is a
    // decision while the code selects one tap inside the input range and
    // vin lies within its bounds. Elsewhere it is unknown, since the
    // transistors give no figure there, and after that the first decision
    // falls due one delay after vin has left the hysteresis band.
    //
    // A decided state keeps its depth, the farthest vin has gone beyond the
    // trip point that set it. The delay of the next decision grows by up to
    // the edge's far share of the near law as the depth rises from 30 mV to
    // the far depth, since a step from deep in the input range starts the
    // off side of the pair from nearly no current.
    logic tick;
    real  last_ns;
    real  overdrive;
    real  progress;
    real  threshold;
    real  rise_trip;
    real  fall_trip;
    real  depth;
    real  beyond;
    int   trip_k;
    real  trip_vdd;
    logic state;
    logic target;
    logic decided;
    logic valid;
    logic was_released;

    initial begin
        tick         = 1'b0;
        last_ns      = 0.0;
        overdrive    = 0.0;
        progress     = 0.0;
        depth        = 0.0;
        trip_k       = -1;
        trip_vdd     = -1.0;
        state        = 1'b0;
        target       = 1'b0;
        decided      = 1'b0;
        was_released = 1'b0;
        out          = 1'bx;
    end

    always #(STEP_NS) tick = !tick;

    // The decision falls due once the time over the delay at the overdrive
    // of each interval, summed since vin crossed its trip point, reaches one.
    // Inputs are steps here, so each interval since the last event is taken
    // at the overdrive that held through it.
    always @(tick, released, awake, en, vin, vdd, k) begin
        if (overdrive > 0.0)
            progress += ($realtime - last_ns) * 1.0e-9 / delay(overdrive, target, depth);
        last_ns = $realtime;
        if (progress >= 1.0) begin
            state    = target;
            decided  = 1'b1;
            progress = 0.0;
            depth    = 0.0;
        end

        if (released && !was_released) begin
            state     = 1'b0;
            target    = 1'b0;
            decided   = 1'b1;
            progress  = 0.0;
            depth     = 0.0;
        end
        was_released = released;

        valid = released && k > 0;

        // The trip points are worked out again only when the tap or the
        // supply moves, since the function calls take most of the run time.
        if (valid && (k != trip_k || vdd != trip_vdd)) begin
            threshold = tap_voltage(k);
            rise_trip = threshold + offset(threshold) + hysteresis(threshold) / 2.0;
            fall_trip = threshold + offset(threshold) - hysteresis(threshold) / 2.0;
            trip_k    = k;
            trip_vdd  = vdd;
        end

        if (valid)
            valid = threshold >= LOW_EDGE_V && threshold <= vdd - HEADROOM_V
                 && vin >= VIN_MINIMUM_V && vin <= vdd + VIN_ABOVE_VDD_V;

        if (!valid) begin
            if (released)
                decided = 1'b0;
            overdrive = 0.0;
            progress  = 0.0;
            depth     = 0.0;
        end else begin
            if (vin > rise_trip) begin
                if (!target)
                    progress = 0.0;
                target    = 1'b1;
                overdrive = vin - rise_trip;
            end else if (vin < fall_trip) begin
                if (target)
                    progress = 0.0;
                target    = 1'b0;
                overdrive = fall_trip - vin;
            end else begin
                overdrive = 0.0;
            end
            if (decided && target == state)
                overdrive = 0.0;
            if (overdrive <= 0.0)
                progress = 0.0;
            if (decided) begin
                beyond = state ? vin - rise_trip : fall_trip - vin;
                if (beyond > depth)
                    depth = beyond;
            end
        end

        if (!held || $isunknown(en))
            out = 1'bx;
        else if (!(enabled && awake))
            out = 1'b0;
        else
            out = (valid && decided) ? state : 1'bx;
    end

endmodule
