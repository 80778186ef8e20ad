// Model input source

package model_input;

    bit is_ramp = 1'b0;
    real amplitude = 0.0;
    real frequency_ghz = 0.0;
    real phase = 0.0;
    real ramp_start = 0.0;
    real ramp_slope = 0.0;

    // drive a sine, frequency in GHz and phase in radians
    function automatic void drive_sine(real peak, real frequency, real start_phase);
        is_ramp = 1'b0;
        amplitude = peak;
        frequency_ghz = frequency;
        phase = start_phase;
    endfunction

    // drive a ramp, slope in V/ns
    function automatic void drive_ramp(real start, real slope);
        is_ramp = 1'b1;
        ramp_start = start;
        ramp_slope = slope;
    endfunction

    // differential input at the source, time in ns
    function real value(real time_ns);
        if (is_ramp)
            return ramp_start + ramp_slope * time_ns;
        return amplitude * $sin(2.0 * 3.14159265358979 * frequency_ghz * time_ns + phase);
    endfunction

endpackage
