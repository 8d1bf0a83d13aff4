// Thermometer-to-binary encoder of the NELTA flash converter.
`timescale 1ns / 1ps

module nelta_encoder (
    input  logic        clk,
    input  logic        rst_n,        // synchronous, active low
    input  logic [31:1] thermometer,  // slice k at bit k
    output logic [4:0]  code
);

    // BUBBLE CORRECTION
    // Three-input majority with a 1 below slice 1 and a 0 above slice 31.
    logic [32:0] padded;
    logic [31:1] cleaned;

    assign padded = {1'b0, thermometer, 1'b1};

    always_comb begin
        for (int k = 1; k <= 31; k++) begin
            cleaned[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1]) | (padded[k-1] & padded[k+1]);
        end
    end

    // THERMOMETER TO GRAY
    // Bit i of the Gray code is high over the runs of codes where value mod 2^(i+2) lies in [2^i, 3 * 2^i).
    logic [4:0] gray;

    assign gray[4] = cleaned[16];
    assign gray[3] = cleaned[8] & ~cleaned[24];
    assign gray[2] = (cleaned[4] & ~cleaned[12]) | (cleaned[20] & ~cleaned[28]);
    assign gray[1] = (cleaned[2] & ~cleaned[6]) | (cleaned[10] & ~cleaned[14])
                   | (cleaned[18] & ~cleaned[22]) | (cleaned[26] & ~cleaned[30]);
    assign gray[0] = (cleaned[1] & ~cleaned[3]) | (cleaned[5] & ~cleaned[7])
                   | (cleaned[9] & ~cleaned[11]) | (cleaned[13] & ~cleaned[15])
                   | (cleaned[17] & ~cleaned[19]) | (cleaned[21] & ~cleaned[23])
                   | (cleaned[25] & ~cleaned[27]) | (cleaned[29] & ~cleaned[31]);

    // REGISTER RANK
    // The Gray bits are registered, not the binary ones: a slice that resolves late then
    // moves at most one registered bit, so a late decision costs one LSB, never a carry.
    logic [4:0] gray_q;

    always_ff @(posedge clk) begin
        if (!rst_n) gray_q <= '0;
        else        gray_q <= gray;
    end

    // GRAY TO BINARY
    // Balanced XOR tree after the register, three XOR levels at most.
    logic upper_pair;
    logic middle_pair;

    assign upper_pair  = gray_q[4] ^ gray_q[3];
    assign middle_pair = gray_q[2] ^ gray_q[1];

    assign code[4] = gray_q[4];
    assign code[3] = upper_pair;
    assign code[2] = upper_pair ^ gray_q[2];
    assign code[1] = upper_pair ^ middle_pair;
    assign code[0] = (upper_pair ^ middle_pair) ^ gray_q[0];

endmodule
