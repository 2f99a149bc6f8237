// Model bench
`timescale 1ns / 1ps

module model_tb;

    localparam realtime HALF = 122.0703125;
    localparam real SAMPLE_RATE = 256.0e3;
    localparam real PI = 3.14159265358979323846;

    logic       clk = 1'b0;
    logic       pd = 1'b0;
    logic [3:0] sel;
    logic [3:0] ph1;
    logic [3:0] ph2;
    logic       rst;
    logic       cmfb_a;
    logic       cmfb_b;
    logic       bias_en;
    logic [1:0] slot;
    logic       valid;
    logic       ready;

    real in_value = 0.0;
    real out;

    seq sequencer (
        .clk     (clk),
        .pd      (pd),
        .sel     (sel),
        .ph1     (ph1),
        .ph2     (ph2),
        .rst     (rst),
        .cmfb_a  (cmfb_a),
        .cmfb_b  (cmfb_b),
        .bias_en (bias_en),
        .slot    (slot),
        .valid   (valid),
        .ready   (ready)
    );

    fbank_model model (
        .sel (sel),
        .ph1 (ph1),
        .ph2 (ph2),
        .rst (rst),
        .in1 (in_value),
        .in2 (in_value),
        .in3 (in_value),
        .in4 (in_value),
        .out (out)
    );

    int    frames;
    string stimulus;
    real   amplitude;
    real   frequency;
    int    preset_channel;
    real   preset_bp;
    real   preset_lp;
    string samples_path;
    int    samples;
    int    frame = -1;

    // Read the run's plusargs
    initial begin
        if (!$value$plusargs("frames=%d", frames) || frames < 2) $fatal(1, "model_tb: +frames=N of 2 or more needed");
        if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "model_tb: no +samples=PATH");
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "model_tb: no +stimulus=NAME");
        if (stimulus == "impulse" || stimulus == "step") begin
            if (!$value$plusargs("amplitude=%g", amplitude)) $fatal(1, "model_tb: %s needs +amplitude=V", stimulus);
        end else if (stimulus == "tone") begin
            if (!$value$plusargs("amplitude=%g", amplitude) || !$value$plusargs("frequency=%g", frequency))
                $fatal(1, "model_tb: tone needs +amplitude=VPP and +frequency=HZ");
        end else if (stimulus == "state") begin
            if (!$value$plusargs("channel=%d", preset_channel) || preset_channel < 1 || preset_channel > 4
                || !$value$plusargs("bp=%g", preset_bp) || !$value$plusargs("lp=%g", preset_lp))
                $fatal(1, "model_tb: state needs +channel=1..4, +bp=V and +lp=V");
        end else
            $fatal(1, "model_tb: unknown stimulus %s", stimulus);
        samples = $fopen(samples_path, "w");
        if (samples == 0) $fatal(1, "model_tb: cannot write %s", samples_path);
    end

    always #(HALF) clk = !clk;

    // Power down briefly, then let the 48-clock clear run
    initial begin
        #10 pd = 1'b1;
        #(4 * HALF) pd = 1'b0;
    end

    // Apply the stimulus from the second frame
    always @(posedge ph1[0]) begin
        frame++;
        if (stimulus == "impulse") in_value = frame == 1 ? amplitude : 0.0;
        else if (stimulus == "step") in_value = frame >= 1 ? amplitude : 0.0;
        else if (stimulus == "tone") in_value = frame >= 1 ? amplitude / 2 * $sin(2 * PI * frequency * (frame - 1) / SAMPLE_RATE) : 0.0;
        else if (frame == 1) model.preset(preset_channel, preset_bp, preset_lp);
    end

    // Write each sample
    always @(negedge valid)
        if (ready && frame >= 0) begin
            $fwrite(samples, "%0d %0d %.17g %.17g\n", frame, slot, out, in_value);
            if (frame == frames - 1 && slot == 2'd3) begin
                $fclose(samples);
                $display("model_tb: %0d frames of %s written to %s", frames, stimulus, samples_path);
                $finish(0);
            end
        end

endmodule
