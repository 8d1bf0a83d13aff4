// Real-number model of the NELTA converter, from the input to the encoder's output code.
`timescale 1ns / 1ps

module nelta_model #(
    parameter real PERIOD = 5.0  // ns, clock period the decisions must fit in
) (
    input  logic       clk,
    input  logic       rst_n,  // synchronous, active low
    input  real        vin,    // V, held constant between updates
    output logic [4:0] code
);

    localparam real VREFN = 0.4;
    localparam real LSB = 0.025;
    localparam int  SLICES = 31;
    localparam real PI = 3.14159265358979;

    // PARAMETERS
    // Read from the file named by +parameters=FILE. A key left out keeps its default.
    real    bandwidth_ghz   = 2.2;
    real    held_gain_error = -0.02;  // about 0 V
    real    held_offset_mv  = 0.0;
    real    offset_mv [1:SLICES];     // after trim
    real    noise_mv        = 0.5;    // rms, referred to the held value
    real    tau_ps          = 184.0;
    real    swing_v         = 0.9;
    real    latch_delay_ns  = 0.86;   // after the rising clock edge
    integer seed            = 1;

    string  path;
    string  name;
    integer file;
    integer slice;
    integer found;
    real    value;

    initial begin
        for (int k = 1; k <= SLICES; k++) offset_mv[k] = 0.0;
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "give +parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "can't open %s", path);
        while ($fscanf(file, "%s", name) == 1) begin
            if (name == "offset_mv") begin
                found = $fscanf(file, "%d %f", slice, value);
                if (found != 2 || slice < 1 || slice > SLICES) $fatal(1, "bad offset line in %s", path);
                offset_mv[slice] = value;
            end else if (name == "seed") begin
                if ($fscanf(file, "%d", seed) != 1) $fatal(1, "bad seed in %s", path);
            end else begin
                if ($fscanf(file, "%f", value) != 1) $fatal(1, "bad value of %s in %s", name, path);
                if      (name == "bandwidth_ghz")   bandwidth_ghz = value;
                else if (name == "held_gain_error") held_gain_error = value;
                else if (name == "held_offset_mv")  held_offset_mv = value;
                else if (name == "noise_mv")        noise_mv = value;
                else if (name == "tau_ps")          tau_ps = value;
                else if (name == "swing_v")         swing_v = value;
                else if (name == "latch_delay_ns")  latch_delay_ns = value;
                else $fatal(1, "unknown parameter %s in %s", name, path);
            end
        end
        $fclose(file);
        if (bandwidth_ghz <= 0.0 || tau_ps <= 0.0 || swing_v <= 0.0 || noise_mv < 0.0) $fatal(1, "parameter out of range in %s", path);
        if (latch_delay_ns <= 0.0 || latch_delay_ns >= PERIOD / 2) $fatal(1, "the latch edge must fall inside the hold phase");
    end

    // TRACK AND HOLD
    // The switch tracks while CLK is low through one pole and holds from the rising edge.
    // The pole is advanced exactly over each interval in which vin is constant, so every
    // update of vin and both clock edges first bring the state up to the present.
    real tracked  = 0.0;
    real held     = 0.0;
    real last_vin = 0.0;
    real last_time = 0.0;
    bit  tracking = 1'b0;

    function automatic real settle(real state, real target, real span_ns);
        real tau_ns;
        tau_ns = 1.0 / (2.0 * PI * bandwidth_ghz);
        return target + (state - target) * $exp(-span_ns / tau_ns);
    endfunction

    always @(vin) begin
        if (tracking) tracked = settle(tracked, last_vin, $realtime - last_time);
        last_vin = vin;
        last_time = $realtime;
    end

    always @(negedge clk) begin
        last_time = $realtime;
        tracking = 1'b1;
    end

    always @(posedge clk) begin
        if (tracking) tracked = settle(tracked, last_vin, $realtime - last_time);
        last_time = $realtime;
        tracking = 1'b0;
        held = (1.0 + held_gain_error) * tracked + held_offset_mv * 1e-3;
    end

    // SLICES
    // Slice k decides tau ln(swing / |overdrive|) after the latch edge. A decision that is not
    // ready before the next rising edge is dropped and the slice keeps its previous output,
    // which is what the encoder register then captures. The register sees the word only at
    // its edge, so the decisions in time are applied together when the slowest of them is
    // ready. Scheduling 31 separate delayed updates a cycle made Icarus six times slower,
    // and the noise is drawn only when its rms is above zero for the same reason.
    logic [SLICES:1] thermometer = '0;

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) * 1e-6;
    endfunction

    function automatic real decision_time(real overdrive);
        real magnitude;
        magnitude = overdrive < 0.0 ? -overdrive : overdrive;
        if (magnitude >= swing_v) return 0.0;
        return tau_ps * 1e-3 * $ln(swing_v / magnitude);
    endfunction

    always @(posedge clk) begin
        logic [SLICES:1] word;
        real noise;
        real overdrive;
        real delay_ns;
        real slowest_ns;
        #(latch_delay_ns);
        word = thermometer;
        slowest_ns = 0.0;
        for (int k = 1; k <= SLICES; k++) begin
            noise = noise_mv > 0.0 ? noise_mv * 1e-3 * normal() : 0.0;
            overdrive = held + noise - (VREFN + k * LSB + offset_mv[k] * 1e-3);
            delay_ns = overdrive == 0.0 ? PERIOD : decision_time(overdrive);
            if (delay_ns < PERIOD - latch_delay_ns) begin
                word[k] = overdrive > 0.0;
                if (delay_ns > slowest_ns) slowest_ns = delay_ns;
            end
        end
        #(slowest_ns) thermometer = word;
    end

    // ENCODER
    nelta_encoder encoder (.clk(clk), .rst_n(rst_n), .thermometer(thermometer), .code(code));

endmodule
