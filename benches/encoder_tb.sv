// Encoder testbench

`timescale 1ns / 1ps

module encoder_tb;

    localparam int LATENCY = 2;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [31:1] onehot = '0;
    logic [4:0]  code;

    int failures = 0;
    int unknown_outputs = 0;
    int checked = 0;
    int walk;

    // allowed codes of each applied word, oldest first
    logic [31:0] allowed_queue [$];

    encoder dut (.clk(clk), .rst_n(rst_n), .onehot(onehot), .code(code));

    always #2.5 clk = ~clk;

    function automatic logic [31:0] allowed_codes(logic [31:1] word);
        logic [31:0] allowed = '0;
        int hot = 0;
        for (int position = 1; position < 32; position++)
            if (word[position]) begin
                allowed[position] = 1'b1;
                hot++;
            end
        if (hot == 0)
            allowed[0] = 1'b1;
        return allowed;
    endfunction

    task automatic apply(logic [31:1] word);
        @(negedge clk);
        onehot = word;
        allowed_queue.push_back(allowed_codes(word));
    endtask

    // check each code two edges after its word was captured
    always @(posedge clk) begin
        #0.5;
        if (rst_n && allowed_queue.size() >= LATENCY) begin
            logic [31:0] allowed;
            allowed = allowed_queue.pop_front();
            checked++;
            if ($isunknown(code)) begin
                unknown_outputs++;
                failures++;
            end else if (!allowed[code]) begin
                failures++;
                $display("encoder_tb: code %0d, allowed %b", code, allowed);
            end
        end
    end

    initial begin
        // assert reset before any clock edge and check the outputs
        #0.1;
        rst_n = 1'b0;
        #1;
        if ($isunknown(code)) unknown_outputs++;
        #10;
        if ($isunknown(code)) unknown_outputs++;
        rst_n = 1'b1;
        $display("encoder_tb: reset released, outputs %b", code);

        // every single hot position and no hot position
        apply('0);
        for (int position = 1; position < 32; position++)
            apply(31'(1) << (position - 1));
        apply('0);

        // every adjacent pair, from an unresolved latch
        for (int position = 1; position < 31; position++)
            apply(31'(3) << (position - 1));

        // a fixed pseudo-random walk of single positions
        walk = 7;
        for (int step = 0; step < 64; step++) begin
            walk = (walk * 13 + 5) % 31 + 1;
            apply(31'(1) << (walk - 1));
        end

        // flush the pipeline and reset again mid-run
        repeat (LATENCY + 1) apply('0);
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        if ($isunknown(code))
            unknown_outputs++;
        else if (code !== '0)
            failures++;
        rst_n = 1'b1;

        $display("encoder_tb: %0d codes checked", checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
