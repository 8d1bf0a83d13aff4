// Checks the encoder inside the converter model on clean thermometer words and on words with one bubble.
`timescale 1ns / 1ps

module encoder_bubble_tb;

    localparam real PERIOD = 5.0;
    localparam real VREFN = 0.4;
    localparam real LSB = 0.025;
    localparam int  RESET_CYCLES = 4;
    localparam int  SAMPLES = 64 + 118 + 1;  // clean sweeps, bubbles, flush
    localparam real SETTLE = 0.3;   // ns after an edge, before the model's latch edge
    localparam real INJECT = 2.0;   // ns after an edge, once the model's word is out

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = VREFN + 0.5 * LSB;
    logic [4:0] code;

    nelta_model #(.PERIOD(PERIOD)) converter (.clk(clk), .rst_n(rst_n), .vin(vin), .code(code));

    int          failures = 0;
    int          checks = 0;
    logic [4:0]  held = '0;         // code read after the last edge
    int          presented = 0;     // code of the word the next edge captures
    int          presented_boundary = 0;
    string       presented_label = "reset";
    logic [31:1] model_word;
    logic [31:1] injected;

    // REFERENCE
    function automatic logic [31:1] level(int value);
        logic [31:1] bits;
        for (int k = 1; k <= 31; k++) bits[k] = (k <= value);
        return bits;
    endfunction

    // Two votes of three, with a 1 below slice 1 and a 0 above slice 31.
    function automatic logic [31:1] majority(logic [31:1] word);
        logic [31:1] result;
        int          votes;
        for (int k = 1; k <= 31; k++) begin
            votes = (k == 1 ? 1 : int'(word[k-1])) + int'(word[k]) + (k == 31 ? 0 : int'(word[k+1]));
            result[k] = votes >= 2;
        end
        return result;
    endfunction

    function automatic int position(logic [31:1] word);
        int ones = 0;
        for (int k = 1; k <= 31; k++) ones += int'(word[k]);
        if (word !== level(ones)) $fatal(1, "reference: %b is no thermometer word after correction", word);
        return ones;
    endfunction

    // ONE SAMPLE
    // The input is set in the track phase and taken at the rising edge. Its code
    // must show right after the next rising edge and hold until the one after, which is what
    // the model's code latency of one edge means.
    task automatic sample(int boundary, logic [31:1] flips, string label);
        #0.5 vin = VREFN + (boundary + 0.5) * LSB;
        #(PERIOD / 2 - 0.6);
        checks++;
        if (code !== held) begin
            failures++;
            $display("fail: %s: code %0d changed to %0d before the next edge", presented_label, held, code);
        end
        #0.1 clk = 1'b1;

        #(SETTLE);
        checks++;
        if (code !== 5'(presented)) begin
            failures++;
            if (code > presented_boundary + 1 || code + 1 < presented_boundary)
                $display("fail: %s: code %0d, expected %0d, a gross error", presented_label, code, presented);
            else
                $display("fail: %s: code %0d, expected %0d", presented_label, code, presented);
        end
        held = code;
        release converter.thermometer;

        #(INJECT - SETTLE);
        model_word = converter.thermometer;
        if (model_word !== level(boundary))
            $fatal(1, "%s: the model gave %b, not a clean word at %0d", label, model_word, boundary);
        if (flips != '0) begin
            injected = model_word ^ flips;
            force converter.thermometer = injected;
        end
        presented = position(majority(model_word ^ flips));
        presented_label = label;
        presented_boundary = boundary;
        if (presented < boundary - 1 || presented > boundary + 1)
            $fatal(1, "reference: %s reads %0d, more than one code from %0d", label, presented, boundary);
        #(PERIOD / 2 - INJECT) clk = 1'b0;
    endtask

    initial begin
        // RESET
        repeat (RESET_CYCLES) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        rst_n = 1'b1;

        // CLEAN WORDS, UP AND DOWN
        for (int value = 0; value <= 31; value++) sample(value, '0, $sformatf("clean %0d", value));
        for (int value = 31; value >= 0; value--) sample(value, '0, $sformatf("clean %0d", value));

        // ONE BUBBLE
        // The bubble sits one or two slices off the boundary, on either side, at every boundary
        // that has room for it. One slice off (0 at slice c-1 or 1 at slice c+2, for code c) the
        // majority takes the bubble for the true boundary and moves the code one step toward it,
        // so c-1 or c+1 is the exact result. Two slices off the bubble is removed and c is exact.
        // Anything else counts as a failure, including the gross errors a Gray decode can make.
        for (int boundary = 0; boundary <= 31; boundary++) begin
            for (int distance = 1; distance <= 2; distance++) begin
                if (boundary - distance >= 1)
                    sample(boundary, level(boundary - distance) ^ level(boundary - distance - 1),
                           $sformatf("code %0d with a 0 at slice %0d", boundary, boundary - distance));
                if (boundary + 1 + distance <= 31)
                    sample(boundary, level(boundary + 1 + distance) ^ level(boundary + distance),
                           $sformatf("code %0d with a 1 at slice %0d", boundary, boundary + 1 + distance));
            end
        end

        // FLUSH
        sample(0, '0, "flush");

        if (checks != 2 * SAMPLES) $fatal(1, "%0d checks ran, not %0d", checks, 2 * SAMPLES);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(PERIOD * 400);
        $fatal(1, "bubble bench did not finish");
    end

endmodule
