// Bubble correction array

module correction_model (
    input  logic        clk,
    input  logic [31:1] t,
    output logic [31:1] onehot
);

    logic [32:0] extended;

    // tie t(0) high and t(32) low, as the array ties t0 and tb32
    assign extended = {1'b0, t, 1'b1};

    always_ff @(posedge clk)
        for (int position = 1; position < 32; position++)
            onehot[position] <= extended[position - 1] & extended[position] & ~extended[position + 1];

endmodule
