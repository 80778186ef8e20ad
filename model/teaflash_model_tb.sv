// teaflash model testbench

`timescale 1ns / 1fs

module teaflash_model_tb;

    import model_input::drive_sine;
    import model_input::drive_ramp;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [4:0] code;

    string parameters = "model_parameters.txt";
    string codes = "model_codes.txt";
    string kind = "sine";
    real fclk_mhz = 200.0;
    real clock_start = -1.0;
    real amplitude = 0.4 * 0.944060876;
    real frequency_mhz = 96.728515625;
    real phase = 0.0;
    real ramp_start = -0.45;
    real ramp_stop = 0.45;
    real step = 0.25;
    int conversions = 4096;
    int skip = 8;
    int file;
    int edge_count = 0;
    real period;

    teaflash_model converter (.clk(clk), .rst_n(rst_n), .code(code));

    // read the record's settings
    initial begin
        void'($value$plusargs("parameters=%s", parameters));
        void'($value$plusargs("codes=%s", codes));
        void'($value$plusargs("input=%s", kind));
        void'($value$plusargs("fclk_mhz=%f", fclk_mhz));
        void'($value$plusargs("clock_start_ns=%f", clock_start));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency_mhz=%f", frequency_mhz));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("ramp_start=%f", ramp_start));
        void'($value$plusargs("ramp_stop=%f", ramp_stop));
        void'($value$plusargs("step_ns=%f", step));
        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("skip=%d", skip));
        period = 1000.0 / fclk_mhz;
        if (clock_start < 0.0)
            clock_start = period / 2.0;

        // set up the input source
        if (kind == "sine")
            drive_sine(amplitude, frequency_mhz / 1000.0, phase);
        else if (kind == "ramp")
            drive_ramp(ramp_start, (ramp_stop - ramp_start) / ((conversions + skip) * period));
        else
            $fatal(1, "model: unknown input %s", kind);

        converter.load_parameters(parameters);
        converter.start(step);
        file = $fopen(codes, "w");
        if (file == 0)
            $fatal(1, "model: cannot write %s", codes);
        $display("model: %s input, %0d conversions at %g MHz, step %g ns", kind, conversions, fclk_mhz, step);

        // clock the converter, releasing reset after the first edge
        #(clock_start);
        repeat (conversions + skip + 3) begin
            clk = 1'b1;
            #(period / 2.0);
            rst_n = 1'b1;
            clk = 1'b0;
            #(period / 2.0);
        end
        $fclose(file);
        $display("model: wrote %0d codes to %s", edge_count - 3 - skip, codes);
        $finish;
    end

    // write the code of sample n, read just before edge n + 3
    always @(posedge clk) begin
        if (edge_count >= skip + 3)
            $fdisplay(file, "%0d %0d", edge_count - 3, code);
        edge_count++;
    end

endmodule
