// Replays thermometer words sampled from a transistor run through the encoder, one clock cycle a word.
`timescale 1ns / 1ps

module encoder_replay_tb;

    localparam int MAX_WORDS = 4096;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:1] thermometer = '0;
    logic [4:0]  code;
    logic [31:1] words [0:MAX_WORDS-1];
    string       path;
    int          count;

    nelta_encoder encoder (.clk(clk), .rst_n(rst_n), .thermometer(thermometer), .code(code));

    initial begin
        if (!$value$plusargs("words=%s", path) || !$value$plusargs("count=%d", count)) begin
            $display("error: give +words=FILE and +count=N");
            $finish;
        end
        if (count < 1 || count > MAX_WORDS) begin
            $display("error: %0d words, at most %0d", count, MAX_WORDS);
            $finish;
        end
        $readmemb(path, words, 0, count - 1);

        // RESET
        #2.5 clk = 1'b1;
        #2.5 clk = 1'b0;
        rst_n = 1'b1;

        // ONE WORD A CYCLE
        // Word n is what the register rank sees at its capture edge, so the code after that edge is read.
        for (int n = 0; n < count; n++) begin
            thermometer = words[n];
            #2.5 clk = 1'b1;
            #1.0 $display("code %0d", code);
            #1.5 clk = 1'b0;
        end
        $finish;
    end

endmodule
