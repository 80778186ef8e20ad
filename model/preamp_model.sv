// Preamplifier model

package preamp_model;

    // saturate with the gain and linear range of the DC sweep
    function real saturate(real input_volts, real gain, real linear_range);
        return gain * linear_range * $tanh(input_volts / linear_range);
    endfunction

    // advance a first-order pole by one step of length h
    // The input is taken as the parabola through its value one step back (that step of length
    // back), now and at the end of the step, for which this update is exact. The step is then
    // set by the third derivative of the input and not by the time constant.
    function real pole_update(real state, real input_before, real input_start, real input_end,
                              real back, real h, real decay, real tau);
        real curvature, slope, forced_start, forced_end;
        curvature = ((input_end - input_start) / h - (input_start - input_before) / back) / (h + back) * h * h;
        slope = input_end - input_start - curvature;
        forced_start = input_start - tau / h * slope + 2.0 * (tau / h) * (tau / h) * curvature;
        forced_end = input_end - tau / h * (slope + 2.0 * curvature) + 2.0 * (tau / h) * (tau / h) * curvature;
        return forced_end + decay * (state - forced_start);
    endfunction

endpackage
