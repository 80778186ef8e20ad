// Expected code of a thermometer word

package transition_code_pkg;

    // Count the ones below the lowest zero, which is the code that the clocked AND cells
    // give for a clean word and for a single bubble next to the transition. Returns -1 for
    // a word with an unknown bit.
    function automatic int transition_code(logic [31:1] thermometer);
        if ($isunknown(thermometer))
            return -1;
        for (int position = 1; position < 32; position++)
            if (!thermometer[position])
                return position - 1;
        return 31;
    endfunction

endpackage
