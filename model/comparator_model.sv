// Comparator model

package comparator_model;

    // decide on the sampled input against the offset at the comparator's own input
    function logic decide(real input_volts, real offset);
        return input_volts > offset;
    endfunction

endpackage
