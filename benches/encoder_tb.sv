// Encoder testbench

`timescale 1ns / 1ps

module encoder_tb;

    import transition_code_pkg::*;

    localparam int  LATENCY = 2;
    localparam real BUBBLE_OFFSET = 1.5;
    localparam int  SHOWN_FAILURES = 10;

    logic        clk = 1'b0;
    logic        clk_correct;
    logic        rst_n = 1'b1;
    logic [31:1] thermometer = '0;
    logic [31:1] double_hot = '0;
    logic        use_double_hot = 1'b0;
    logic [31:1] corrected;
    logic [31:1] double_hot_held = '0;
    logic        double_hot_selected = 1'b0;
    logic [31:1] onehot;
    logic [4:0]  code;

    int  failures = 0;
    int  unknown_outputs = 0;
    int  checked = 0;
    int  words = 0;
    int  bubble_words = 0;
    int  double_hot_words = 0;
    int  walk;
    real offsets [1:31];

    // allowed codes of each sampled word, oldest first
    logic [31:0] allowed_queue [$];

    always #2.5 clk = ~clk;

    // evaluate the correction cells after the falling edge, as clk_correct does
    assign clk_correct = ~clk;

    correction_model correction (.clk(clk_correct), .t(thermometer), .onehot(corrected));

    // Hold double-hot words on the correction edge. The correction model sees one t for
    // each position, so a latch with t and tb both high is applied here as its output.
    always_ff @(posedge clk_correct) begin
        double_hot_held <= double_hot;
        double_hot_selected <= use_double_hot;
    end

    assign onehot = double_hot_selected ? double_hot_held : corrected;

    encoder dut (.clk(clk), .rst_n(rst_n), .onehot(onehot), .code(code));

    // read the comparators, threshold k at k LSB plus its offset
    function automatic logic [31:1] comparators(real input_lsb);
        logic [31:1] word;
        for (int position = 1; position < 32; position++)
            word[position] = input_lsb > position + offsets[position];
        return word;
    endfunction

    function automatic logic [31:1] clean(int ones);
        return (31'(1) << ones) - 31'(1);
    endfunction

    // latch a comparator word just after the sampling edge
    task automatic sample(logic [31:1] word);
        @(posedge clk);
        #1;
        thermometer = word;
        use_double_hot = 1'b0;
        allowed_queue.push_back(32'(1) << transition_code(word));
        words++;
        if (word !== clean(transition_code(word)))
            bubble_words++;
    endtask

    // leave the latch above position unresolved, t and tb both high
    task automatic unresolved(int position);
        @(posedge clk);
        #1;
        thermometer = clean(position);
        double_hot = 31'(3) << (position - 1);
        use_double_hot = 1'b1;
        allowed_queue.push_back(32'(3) << position);
        words++;
        double_hot_words++;
    endtask

    task automatic progress(string group);
        $display("encoder_tb: %s done, %0d words, %0d codes checked, %0d failures", group, words,
                 checked, failures);
    endtask

    // check each code two rising edges after its word was sampled
    always @(posedge clk) begin
        #0.5;
        if (rst_n) begin
            if ($isunknown(code))
                unknown_outputs++;
            if (allowed_queue.size() >= LATENCY) begin
                logic [31:0] allowed;
                allowed = allowed_queue.pop_front();
                checked++;
                if ($isunknown(code) || !allowed[code]) begin
                    failures++;
                    if (failures <= SHOWN_FAILURES)
                        $display("encoder_tb: at %0t ns code %b, allowed %b", $time, code, allowed);
                end
            end
        end
    end

    initial begin
        foreach (offsets[position])
            offsets[position] = 0.0;

        // assert reset before any clock edge and check the outputs
        #0.1;
        rst_n = 1'b0;
        #1;
        if ($isunknown(code)) unknown_outputs++;
        #10;
        if ($isunknown(code)) unknown_outputs++;
        rst_n = 1'b1;
        $display("encoder_tb: reset released, outputs %b", code);

        // ramp every code up and down
        for (int ones = 0; ones < 32; ones++)
            sample(comparators(ones + 0.5));
        for (int ones = 31; ones >= 0; ones--)
            sample(comparators(ones + 0.5));

        // step through a fixed pseudo-random walk of codes
        walk = 7;
        for (int step = 0; step < 128; step++) begin
            walk = (walk * 13 + 5) % 32;
            sample(comparators(walk + 0.5));
        end
        progress("clean words");

        // Offset one comparator at a time by 1.5 LSB either way and sweep the input past it.
        // Each sweep gives clean words and one bubble next to the transition, inside the run
        // of ones (offset up) or inside the run of zeros (offset down).
        for (int position = 1; position < 32; position++) begin
            for (int sign = -1; sign <= 1; sign += 2) begin
                offsets[position] = sign * BUBBLE_OFFSET;
                for (int step = 0; step < 24; step++)
                    sample(comparators(position - 3 + 0.125 + 0.25 * step));
            end
            offsets[position] = 0.0;
        end
        progress("single bubbles");

        // every adjacent double-hot word, each between two clean words
        for (int position = 1; position < 31; position++) begin
            sample(clean(position));
            unresolved(position);
            sample(clean(position + 1));
        end
        progress("double-hot words");

        // flush the pipeline and reset again mid-run
        repeat (LATENCY + 1) sample('0);
        @(posedge clk);
        #1;
        @(negedge clk);
        rst_n = 1'b0;
        allowed_queue.delete();
        #1;
        if ($isunknown(code))
            unknown_outputs++;
        else if (code !== '0)
            failures++;
        rst_n = 1'b1;

        // resume after the second reset
        for (int ones = 31; ones >= 0; ones -= 3)
            sample(comparators(ones + 0.5));
        repeat (LATENCY + 1) sample('0);
        progress("second reset");

        $display("encoder_tb: %0d words (%0d single bubbles, %0d double-hot), %0d codes checked",
                 words, bubble_words, double_hot_words, checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
