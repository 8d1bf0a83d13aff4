// Drives the converter model with a coherent sine or with samples from a file and writes one code a sample.
`timescale 1ns / 1ps

module nelta_model_tb;

    localparam real PERIOD = 5.0;
    localparam real PI = 3.14159265358979;
    localparam int  RESET_CYCLES = 4;
    localparam int  MAX_SAMPLES = 65536;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.8;
    logic [4:0] code;

    nelta_model #(.PERIOD(PERIOD)) converter (.clk(clk), .rst_n(rst_n), .vin(vin), .code(code));

    // STIMULUS
    real    amplitude;
    real    center;
    real    phase = 0.0;
    integer cycles;
    integer count;
    integer substeps = 10;
    string  samples_path;
    string  output_path;
    bit     from_file;
    real    samples [0:MAX_SAMPLES-1];
    integer file;
    integer output_file;

    // Sample n is taken at the rising edge that ends its track phase, at time n in periods.
    function automatic real sine(real periods);
        return center + amplitude * $sin(2.0 * PI * cycles * periods / count + phase);
    endfunction

    initial begin
        if (!$value$plusargs("output=%s", output_path) || !$value$plusargs("count=%d", count))
            $fatal(1, "give +output=FILE and +count=N");
        if (count < 1 || count > MAX_SAMPLES) $fatal(1, "%0d samples, at most %0d", count, MAX_SAMPLES);
        from_file = $value$plusargs("samples=%s", samples_path);
        if (from_file) begin
            file = $fopen(samples_path, "r");
            if (file == 0) $fatal(1, "can't open %s", samples_path);
            for (int n = 0; n < count; n++)
                if ($fscanf(file, "%f", samples[n]) != 1) $fatal(1, "%s holds fewer than %0d samples", samples_path, count);
            $fclose(file);
        end else begin
            if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("center=%f", center)
                || !$value$plusargs("cycles=%d", cycles))
                $fatal(1, "give +samples=FILE, or +amplitude=V +center=V +cycles=N");
            void'($value$plusargs("phase=%f", phase));
            void'($value$plusargs("substeps=%d", substeps));
            // Delays round to the 1 ps precision, so a track step of a fraction of a
            // picosecond would shorten every cycle.
            if (substeps < 1 || int'(PERIOD * 500.0) % substeps != 0) $fatal(1, "%0d substeps do not divide the track phase into whole picoseconds", substeps);
        end
        output_file = $fopen(output_path, "w");
        if (output_file == 0) $fatal(1, "can't write %s", output_path);

        // RESET
        vin = from_file ? samples[0] : sine(-0.5);
        repeat (RESET_CYCLES) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        rst_n = 1'b1;

        // ONE SAMPLE A CYCLE
        // Each step of the sine's track phase carries the value at its end, so the value at the
        // rising edge is exactly the sample. The code of sample n is read after edge n + 1, and
        // the last edge only flushes the register.
        for (int n = 0; n <= count; n++) begin
            if (from_file) begin
                vin = samples[n < count ? n : count - 1];
                #(PERIOD / 2);
            end else begin
                for (int step = 1; step <= substeps; step++) begin
                    vin = sine(n - 0.5 * (1.0 - real'(step) / substeps));
                    #(PERIOD / 2 / substeps);
                end
            end
            clk = 1'b1;
            #(PERIOD / 2);
            if (n > 0) $fdisplay(output_file, "%0d", code);
            clk = 1'b0;
        end
        $fclose(output_file);
        $finish;
    end

endmodule
