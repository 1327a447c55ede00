// ---------------------------------------------------------------------------
// stimulus.svh: stepped supply ramp and input edge of the logic benches
// ---------------------------------------------------------------------------

    task automatic ramp_supply(input real target);
        real start;
        start = vdd;
        for (int step = 1; step <= RAMP_STEPS; step++) begin
            #(RAMP_NS / RAMP_STEPS);
            vdd = (step == RAMP_STEPS) ? target : start + (target - start) * step / RAMP_STEPS;
        end
    endtask

    task automatic move_input(input real target);
        real start;
        start = vin;
        for (int step = 1; step <= EDGE_STEPS; step++) begin
            #(EDGE_NS / EDGE_STEPS);
            vin = (step == EDGE_STEPS) ? target : start + (target - start) * step / EDGE_STEPS;
        end
    endtask
