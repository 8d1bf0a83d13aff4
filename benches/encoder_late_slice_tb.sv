// Checks that one late slice can move the encoder output by one code at most.
`timescale 1ns / 1ps

module encoder_late_slice_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:1] thermometer = '0;
    logic [4:0]  code;
    int          failures = 0;
    logic [4:0]  old_gray, new_gray, mixed;
    int          result;

    nelta_encoder encoder (.clk(clk), .rst_n(rst_n), .thermometer(thermometer), .code(code));

    function automatic logic [31:1] level(int value);
        logic [31:1] bits;
        for (int k = 1; k <= 31; k++) bits[k] = (k <= value);
        return bits;
    endfunction

    initial begin
        // RESET
        repeat (2) #2.5 clk = ~clk;
        rst_n = 1'b1;

        // EVERY STEP UP AND DOWN
        // The register rank is loaded with the old and the new sample in turn, then forced to
        // every mix of the two, which is what a slice resolving inside the setup window can leave.
        for (int value = 0; value < 31; value++) begin
            for (int direction = 0; direction < 2; direction++) begin
                thermometer = level(direction == 0 ? value : value + 1);
                #1 clk = 1'b1; #1 clk = 1'b0;
                old_gray = encoder.gray_q;
                thermometer = level(direction == 0 ? value + 1 : value);
                #1 clk = 1'b1; #1 clk = 1'b0;
                new_gray = encoder.gray_q;
                for (int mix = 0; mix < 32; mix++) begin
                    mixed = (old_gray & ~mix[4:0]) | (new_gray & mix[4:0]);
                    force encoder.gray_q = mixed;
                    #0.1;
                    result = code;
                    if (result != value && result != value + 1) begin
                        failures++;
                        $display("miss: %0d -> %0d can read as %0d", direction == 0 ? value : value + 1,
                                 direction == 0 ? value + 1 : value, result);
                    end
                    release encoder.gray_q;
                end
            end
        end

        // THE REGISTERED PATH ITSELF
        thermometer = level(15);
        #1 clk = 1'b1; #2.5 clk = 1'b0;
        thermometer = level(16);
        #1 clk = 1'b1; #1;
        if (code != 5'd16) begin
            failures++;
            $display("miss: code %0d new_gray a step to 16", code);
        end

        $display("late_slice_failures = %0d", failures);
        $finish;
    end

endmodule
