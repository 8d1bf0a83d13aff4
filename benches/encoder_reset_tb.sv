// Checks that the encoder output is defined from the first reset edge on.
`timescale 1ns / 1ps

module encoder_reset_tb;

    localparam int ResetEdges = 2;
    localparam int RunCycles = 6;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic [31:1] thermometer = 'x;
    logic [4:0]  code;
    int          unknown = 0;
    int          checks = 0;

    nelta_encoder encoder (.clk(clk), .rst_n(rst_n), .thermometer(thermometer), .code(code));

    function automatic logic [31:1] level(int value);
        logic [31:1] bits;
        for (int k = 1; k <= 31; k++) bits[k] = (k <= value);
        return bits;
    endfunction

    task automatic check_code(string when);
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if (code[bit_index] === 1'bx || code[bit_index] === 1'bz) begin
                unknown++;
                $display("unknown: code[%0d] = %b %s", bit_index, code[bit_index], when);
            end
        end
        checks++;
    endtask

    task automatic edge_and_settle;
        #1.5 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    initial begin
        #1;

        // RESET WITH UNKNOWN INPUTS
        // The thermometer lines stay X through the reset edges, as at power-up before the first decision.
        clk = 1'b0;
        rst_n = 1'b0;
        for (int edge_count = 0; edge_count < ResetEdges; edge_count++) begin
            edge_and_settle();
            check_code($sformatf("after reset edge %0d, thermometer X", edge_count + 1));
        end

        // RESET WITH ARBITRARY INPUTS
        thermometer = 31'h5a5a_3c3c;
        edge_and_settle();
        check_code("after reset edge, thermometer with bubbles");
        if (!$isunknown(code) && code != 5'd0) $fatal(1, "code %b after reset, expected 0", code);

        // DEFINED INPUTS
        rst_n = 1'b1;
        for (int cycle = 0; cycle < RunCycles; cycle++) begin
            thermometer = level(5 * cycle + 1);
            edge_and_settle();
            check_code($sformatf("in cycle %0d after reset", cycle + 1));
            if (!$isunknown(code) && code != 5'(5 * cycle + 1)) $fatal(1, "code %b in cycle %0d, expected %0d", code, cycle + 1, 5 * cycle + 1);
        end

        if (checks != ResetEdges + 1 + RunCycles) $fatal(1, "only %0d of %0d checks ran", checks, ResetEdges + 1 + RunCycles);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    // WATCHDOG
    initial begin
        #1000;
        $fatal(1, "reset test did not finish");
    end

endmodule
