// Multiplexed biquad model
`timescale 1ns / 1ns

module fbank_model (
    input  logic [3:0] sel,
    input  logic [3:0] ph1,
    input  logic [3:0] ph2,
    input  logic       rst,
    input  real        in1,
    input  real        in2,
    input  real        in3,
    input  real        in4,
    output real        out
);

    // Coefficients of each channel
    real k2 [1:4];
    real k3 [1:4];
    real k4 [1:4];
    real k5 [1:4];
    real alpha_bp [1:4];
    real alpha_lp [1:4];
    real gsum_bp [1:4];
    real gsum_lp [1:4];
    real couple_bp [1:4];
    real couple_lp [1:4];

    // OTA transfer curves with their loads, band-pass then low-pass
    localparam int CURVE_POINTS = 4096;
    real curve_vin [0:1][0:CURVE_POINTS-1];
    real curve_vout [0:1][0:CURVE_POINTS-1];
    int  curve_points [0:1];
    real dc_gain_bp;
    real dc_gain_lp;

    // States of each channel
    real bp [1:4];
    real lp [1:4];
    real bp_held [1:4];
    real in_held [1:4];

    event updated;
    string path;
    string found [$];

    function automatic int previous(input int k);
        return k == 1 ? 4 : k - 1;
    endfunction

    function automatic real channel_input(input int k);
        case (k)
            1: return in1;
            2: return in2;
            3: return in3;
            default: return in4;
        endcase
    endfunction

    // Find the OTA input that holds an output
    // The end segments extend past the sweep, so an output beyond it still gets an input.
    function automatic real inverse(input int curve, input real vout);
        int low;
        int high;
        int middle;

        low = 0;
        high = curve_points[curve] - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (vout > curve_vout[curve][middle]) low = middle;
            else high = middle;
        end
        return curve_vin[curve][low] + (vout - curve_vout[curve][low])
               * (curve_vin[curve][high] - curve_vin[curve][low]) / (curve_vout[curve][high] - curve_vout[curve][low]);
    endfunction

    function automatic real vin_bp(input real vout);
        return inverse(0, vout);
    endfunction

    function automatic real vin_lp(input real vout);
        return inverse(1, vout);
    endfunction

    // Drive the selected channel's band-pass state
    task automatic drive_output();
        out = 0.0;
        for (int k = 1; k <= 4; k++)
            if (sel === 4'b0001 << (k - 1)) out = bp[k];
    endtask

    // Integrate the band-pass state at the end of phase 1
    task automatic phase1(input int k);
        real bp_ideal;

        bp_ideal = (1 - alpha_bp[k]) * bp[k] - k2[k] * lp[k] - k3[k] * bp_held[k]
                   + k4[k] * in_held[k] + couple_bp[k] * bp[previous(k)];
        bp[k] = bp_ideal - gsum_bp[k] * vin_bp(bp_ideal);
        drive_output();
        -> updated;
    endtask

    // Integrate the low-pass state and sample at the end of phase 2
    task automatic phase2(input int k);
        real lp_ideal;

        lp_ideal = (1 - alpha_lp[k]) * lp[k] + k5[k] * bp[k] + couple_lp[k] * lp[previous(k)];
        lp[k] = lp_ideal - gsum_lp[k] * vin_lp(lp_ideal);
        bp_held[k] = bp[k];
        in_held[k] = channel_input(k);
        -> updated;
    endtask

    // Preset one channel, as an initial condition on its Cint
    // K3 took no charge in the clear, when the A1 output sat in reset, so it holds zero.
    task automatic preset(input int k, input real bp_value, input real lp_value);
        bp[k] = bp_value;
        lp[k] = lp_value;
        bp_held[k] = 0.0;
        drive_output();
    endtask

    // Update each channel at its phase edges
    for (genvar c = 0; c < 4; c++) begin : channel
        always @(negedge ph1[c]) phase1(c + 1);
        always @(negedge ph2[c]) phase2(c + 1);
    end

    // Follow the select
    always @(sel) drive_output();

    // Short every Cint while rst, every sel and every ph2 are high
    // The test repeats after each update, because pd can end a phase in the same time step
    // in which it starts the clear, in either order.
    always @(rst, sel, ph2, updated)
        if (rst && &sel && &ph2) begin
            for (int k = 1; k <= 4; k++) begin
                bp[k] = 0.0;
                lp[k] = 0.0;
                bp_held[k] = 0.0;
                in_held[k] = 0.0;
            end
            drive_output();
        end

    // Check whether a name was read
    function automatic bit given(input string name);
        foreach (found[i])
            if (found[i] == name) return 1'b1;
        return 1'b0;
    endfunction

    // Store one named value, 0 when the name is unknown
    // The noise figures are accepted but unused, since only the dynamic range estimate reads them.
    function automatic bit store(input string name, input real value);
        for (int k = 1; k <= 4; k++) begin
            if (name == $sformatf("k2_%0d", k)) k2[k] = value;
            else if (name == $sformatf("k3_%0d", k)) k3[k] = value;
            else if (name == $sformatf("k4_%0d", k)) k4[k] = value;
            else if (name == $sformatf("k5_%0d", k)) k5[k] = value;
            else if (name == $sformatf("alpha_bp_%0d", k)) alpha_bp[k] = value;
            else if (name == $sformatf("alpha_lp_%0d", k)) alpha_lp[k] = value;
            else if (name == $sformatf("gsum_bp_%0d", k)) gsum_bp[k] = value;
            else if (name == $sformatf("gsum_lp_%0d", k)) gsum_lp[k] = value;
            else if (name == $sformatf("couple_bp_%0d", k)) couple_bp[k] = value;
            else if (name == $sformatf("couple_lp_%0d", k)) couple_lp[k] = value;
            else if (name != $sformatf("noise_bp_%0d_vrms", k)) continue;
            return 1'b1;
        end
        if (name == "dc_gain_bp") dc_gain_bp = value;
        else if (name == "dc_gain_lp") dc_gain_lp = value;
        else return 1'b0;
        return 1'b1;
    endfunction

    // Read the points of one curve
    task automatic read_curve(input int file, input string name, input int points);
        string line;
        string word;
        string extra;
        real vin;
        real vout;
        int curve;

        curve = name == "curve_lp";
        if (points < 2 || points > CURVE_POINTS)
            $fatal(1, "fbank_model: %s: %s needs 2 to %0d points, not %0d", path, name, CURVE_POINTS, points);
        for (int i = 0; i < points; i++) begin
            if (!$fgets(line, file) || $sscanf(line, "%s %g %g %s", word, vin, vout, extra) != 3 || word != name)
                $fatal(1, "fbank_model: %s: %s has fewer than %0d points or a garbled one (%s)", path, name, points, line);
            if (i > 0 && (vin <= curve_vin[curve][i - 1] || vout <= curve_vout[curve][i - 1]))
                $fatal(1, "fbank_model: %s: %s must rise in vin and vout (%s)", path, name, line);
            curve_vin[curve][i] = vin;
            curve_vout[curve][i] = vout;
        end
        curve_points[curve] = points;
    endtask

    // Read the parameter file
    initial begin
        int file;
        string line;
        string name;
        string extra;
        real value;
        int count;
        string required [$];
        string bases [$];

        if (!$value$plusargs("params=%s", path)) $fatal(1, "fbank_model: no +params=PATH");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "fbank_model: cannot open %s", path);

        // Read each name and value
        while ($fgets(line, file)) begin
            count = $sscanf(line, "%s %g %s", name, value, extra);
            if (count < 1 || name[0] == "#") continue;
            if (count != 2) $fatal(1, "fbank_model: %s: garbled line %s", path, line);
            if (given(name)) $fatal(1, "fbank_model: %s: %s given twice", path, name);
            if (name == "curve_bp" || name == "curve_lp") read_curve(file, name, $rtoi(value));
            else if (!store(name, value)) $fatal(1, "fbank_model: %s: unknown name %s", path, name);
            found.push_back(name);
        end
        $fclose(file);

        // Check that every name was given
        required = '{"curve_bp", "curve_lp", "dc_gain_bp", "dc_gain_lp"};
        bases = '{"k2", "k3", "k4", "k5", "alpha_bp", "alpha_lp", "gsum_bp", "gsum_lp", "couple_bp", "couple_lp"};
        for (int k = 1; k <= 4; k++)
            foreach (bases[i]) required.push_back($sformatf("%s_%0d", bases[i], k));
        foreach (required[i])
            if (!given(required[i])) $fatal(1, "fbank_model: %s: no %s", path, required[i]);
    end

endmodule
