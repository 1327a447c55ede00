// ---------------------------------------------------------------------------
// kistra.sv: real-number model of the threshold comparator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kistra #(
    // Defaults are the tt fit of signoff sim signoff/kistra.toml model --corner tt.

    // Offset and hysteresis against the tap voltage, a quadratic in it
    parameter real OFFSET_V          = -2.725e-8,
    parameter real OFFSET_SLOPE      = -1.734e-5,
    parameter real OFFSET_CURVE      =  3.912e-5,
    parameter real HYSTERESIS_V      =  11.95e-3,
    parameter real HYSTERESIS_SLOPE  = -7.303e-5,
    parameter real HYSTERESIS_CURVE  =  4.987e-4,

    // Delay against overdrive, t = minimum + scale * (10 mV / overdrive)^exponent
    parameter real RISE_MINIMUM_S    =  0.7813e-6,
    parameter real RISE_SCALE_S      =  1.568e-6,
    parameter real RISE_EXPONENT     =  0.8663,
    parameter real FALL_MINIMUM_S    =  0.6834e-6,
    parameter real FALL_SCALE_S      =  1.680e-6,
    parameter real FALL_EXPONENT     =  0.8350,

    // Delay stretch against the depth of the state before, from 30 mV to
    // the far depth
    parameter real RISE_FAR_SHARE    =  0.2072,
    parameter real RISE_FAR_DEPTH_V  =  0.1815,
    parameter real FALL_FAR_SHARE    =  0.2752,
    parameter real FALL_FAR_DEPTH_V  =  0.2565,

    // Input range, lower edge and distance of the upper edge below VDD
    parameter real LOW_EDGE_V        = -0.28,
    parameter real HEADROOM_V        =  0.09,

    // Supply
    parameter real VDD_MINIMUM_V     =  0.95,
    parameter real VDD_MAXIMUM_V     =  1.1,
    parameter real STARTUP_S         =  8.325e-6,
    parameter real CORE_CURRENT_A    =  2.035e-6,

    // Ladder, one segment from the string current and the closed tap switch
    // as its mean over the 16 codes, both from signoff sim signoff/kistra.toml
    // model --corner tt. The switch rises from 2.3 to 12 kOhm with the tap
    // voltage, which the constant term leaves out, since at the input's few
    // pA it moves a trip point by less than 0.1 uV.
    parameter real SEGMENT_OHM       =  103.2e3,
    parameter real SWITCH_OHM        =  4.829e3,

    // Input current into the tap side of the pair
    parameter real INPUT_CURRENT_A   = -5.552e-12,

    // Evaluation step of the decision
    parameter real STEP_NS           =  10.0
) (
    input  real         vdd,
    input  real         vin,
    input  logic [3:0]  code,
    output logic        out,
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
    // Start-up
    // -----------------------------------------------------------------------

    logic powered;
    real  powered_ns;
    logic started;

    initial started = 1'b0;

    assign powered = vdd >= VDD_MINIMUM_V && vdd <= VDD_MAXIMUM_V;

    // The start-up ends on a timer of its own, exactly STARTUP_S after the
    // supply enters its range, since a later tick would leave out unknown
    // past that time. A timer left from an earlier power-up finds too short
    // a time since the last one and does nothing.
    always @(posedge powered, negedge powered) begin
        started    = 1'b0;
        powered_ns = powered ? $realtime : -1.0;
        if (powered)
            fork
                begin
                    #(STARTUP_S * 1.0e9);
                    if (powered && $realtime - powered_ns >= STARTUP_S * 1.0e9 - 1.0e-3)
                        started = 1'b1;
                end
            join_none
    end

    // -----------------------------------------------------------------------
    // Supply current
    // -----------------------------------------------------------------------

    // Outside the supply range the model counts the string alone, since the
    // reference and core are characterised only inside it.
    assign idd = ((vdd > 0.0) ? vdd / (SEGMENTS * SEGMENT_OHM) : 0.0)
               + (powered ? CORE_CURRENT_A : 0.0);

    // -----------------------------------------------------------------------
    // Decision
    // -----------------------------------------------------------------------

    // The output is a decision only after the start-up, while the code
    // selects one tap inside the input range and vin lies between the lower
    // edge (or 0 V) and VDD. Elsewhere it is unknown, since the transistors
    // give no figure there. Once known, it is unknown again only when these
    // conditions fail, and its first decision, like every later one, falls
    // due one delay after vin has left the hysteresis band.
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

    initial begin
        tick      = 1'b0;
        last_ns   = 0.0;
        overdrive = 0.0;
        progress  = 0.0;
        depth     = 0.0;
        trip_k    = -1;
        trip_vdd  = -1.0;
        state     = 1'b0;
        target    = 1'b0;
        decided   = 1'b0;
        out       = 1'bx;
    end

    always #(STEP_NS) tick = !tick;

    // The decision falls due once the time over the delay at the overdrive
    // of each interval, summed since vin crossed its trip point, reaches one.
    // Inputs are steps here, so each interval since the last event is taken
    // at the overdrive that held through it.
    always @(tick, started, vin, vdd, k) begin
        if (overdrive > 0.0)
            progress += ($realtime - last_ns) * 1.0e-9 / delay(overdrive, target, depth);
        last_ns = $realtime;
        if (progress >= 1.0) begin
            state    = target;
            decided  = 1'b1;
            progress = 0.0;
            depth    = 0.0;
        end

        valid = started && k > 0;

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
                 && vin >= ((LOW_EDGE_V < 0.0) ? LOW_EDGE_V : 0.0) && vin <= vdd;

        if (!valid) begin
            decided   = 1'b0;
            overdrive = 0.0;
            progress  = 0.0;
            depth     = 0.0;
            out       = 1'bx;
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
            out = decided ? state : 1'bx;
        end
    end

endmodule
