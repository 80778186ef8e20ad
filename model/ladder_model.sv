// Ladder model

package ladder_model;

    // reference of a preamplifier, moved by the input's feedthrough into its taps
    // The taps see the input through the reference devices' gate capacitance, a high-pass of
    // gain coupling, so a slow input leaves the threshold where the DC sweep put it.
    function real reference(real threshold, real coupling, real input_volts, real input_lowpass);
        return threshold + coupling * (input_volts - input_lowpass);
    endfunction

endpackage
