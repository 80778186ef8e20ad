// One-hot to binary encoder

module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:1] onehot,
    output logic [4:0]  code
);

    logic [4:0] gray_next;
    logic [4:0] gray;

    // OR the positions whose Gray code has each bit, as NOR4 then NAND4
    // so that no 16-input OR is left for the mapper to chain.
    always_comb begin
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            logic [15:0] members;
            logic [3:0]  group_low;
            int          count;

            members = '0;
            count = 0;
            for (int position = 1; position < 32; position++) begin
                if (((position ^ (position >> 1)) >> bit_index) & 1) begin
                    members[count] = onehot[position];
                    count++;
                end
            end

            for (int group = 0; group < 4; group++)
                group_low[group] = ~|members[4*group +: 4];
            gray_next[bit_index] = ~&group_low;
        end
    end

    // register the Gray word
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            gray <= '0;
        else
            gray <= gray_next;

    // convert and register the binary code
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            code <= '0;
        else
            for (int bit_index = 0; bit_index < 5; bit_index++)
                code[bit_index] <= ^(gray >> bit_index);

endmodule
