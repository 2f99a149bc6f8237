// Sequencer bench
`timescale 1ns / 1ps

module seq_tb #(
    parameter realtime SETTLE = 0.0
);

    localparam realtime HALF = 122.0703125;
    localparam int WAKE_HALVES = 96;
    localparam int FRAME_HALVES = 32;
    localparam int REPORT_LIMIT = 25;
    localparam int WAKE_FRAMES = 40;
    localparam real TOLERANCE = 1e-9;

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

    seq dut (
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

    wire [19:0] outputs = {sel, ph1, ph2, rst, cmfb_a, cmfb_b, bias_en, slot, valid, ready};

    real in_value = 0.0;
    real out;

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

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int messages = 0;
    bit watching = 1'b0;

    // Half-clocks since the first rising edge after pd fell, -1 before it
    int      position = -1;
    realtime last_edge = 0.0;
    realtime last_pd = 0.0;

    function automatic string bit_name(input int index);
        case (index)
            19, 18, 17, 16: return $sformatf("sel[%0d]", index - 16);
            15, 14, 13, 12: return $sformatf("ph1[%0d]", index - 12);
            11, 10, 9, 8:   return $sformatf("ph2[%0d]", index - 8);
            7:              return "rst";
            6:              return "cmfb_a";
            5:              return "cmfb_b";
            4:              return "bias_en";
            3, 2:           return $sformatf("slot[%0d]", index - 2);
            1:              return "valid";
            default:        return "ready";
        endcase
    endfunction

    // Build the expected outputs from the frame table
    function automatic logic [19:0] expected(input bit pd_high, input int half);
        logic [3:0] e_sel, e_ph1, e_ph2;
        logic       e_rst, e_a, e_b, e_bias, e_valid, e_ready;
        logic [1:0] e_slot;
        int         clock, n, h, s;

        e_sel   = 4'b1111;
        e_ph1   = 4'b0000;
        e_ph2   = 4'b1111;
        e_rst   = 1'b1;
        e_a     = 1'b0;
        e_b     = 1'b0;
        e_bias  = 1'b0;
        e_valid = 1'b0;
        e_ready = 1'b0;
        e_slot  = 2'd0;

        if (!pd_high && half >= 0 && half < WAKE_HALVES) begin
            clock  = half / 2;
            e_bias = 1'b1;
            e_a    = (clock % 2) == 0;
            e_b    = (clock % 2) == 1;
        end else if (!pd_high && half >= WAKE_HALVES) begin
            n       = half - WAKE_HALVES;
            h       = n % 8;
            s       = (n / 8) % 4;
            e_bias  = 1'b1;
            e_ready = 1'b1;
            e_slot  = s[1:0];
            e_rst   = h == 7 || h == 0;
            e_sel   = (h >= 1 && h <= 6) ? 4'b0001 << s : 4'b0000;
            e_ph1   = (h >= 1 && h <= 3) ? 4'b0001 << s : 4'b0000;
            e_ph2   = (h >= 4 && h <= 6) ? 4'b0001 << s : 4'b0000;
            e_valid = h == 4 || h == 5;
            e_a     = h == 1 || h == 2;
            e_b     = h == 7;
        end

        return {e_sel, e_ph1, e_ph2, e_rst, e_a, e_b, e_bias, e_slot, e_valid, e_ready};
    endfunction

    function automatic string where_now();
        if (pd) return "pd";
        if (position < 0) return "before the first edge";
        if (position < WAKE_HALVES) return $sformatf("wake clock %0d", position / 2);
        return $sformatf("frame slot %0d h%0d", ((position - WAKE_HALVES) / 8) % 4,
                         (position - WAKE_HALVES) % 8);
    endfunction

    task automatic fail(input string text);
        failures++;
        if (messages < REPORT_LIMIT)
            $display("seq_tb: FAIL at %0.3f ns, %s: %s", $realtime, where_now(), text);
        messages++;
    endtask

    // Read the equations' inputs and outputs for each stimulus
    string stimuli [2] = '{"step", "tone"};
    real   table_input [$];
    real   table_output [$];
    int    table_first [2] = '{0, 0};
    int    table_frames [2] = '{0, 0};
    int    stimulus = 1;
    int    frame = -1;
    int    model_samples = 0;

    initial begin
        string path;
        string name;
        int    file;
        int    index;
        int    count;
        int    row;
        real   values [5];

        if (!$value$plusargs("table=%s", path)) $fatal(1, "seq_tb: no +table=PATH");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "seq_tb: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %g %g %g %g %g\n", name, index, values[0], values[1], values[2], values[3], values[4]);
            if (count <= 0) continue;
            row = name == "tone";
            if (table_frames[row] == 0) table_first[row] = table_input.size();
            if (count != 7 || stimuli[row] != name || index != table_frames[row]
                || table_first[row] + index != table_input.size())
                $fatal(1, "seq_tb: %s: garbled or misplaced line %0d of %s", path, index, name);
            table_input.push_back(values[0]);
            for (int k = 1; k <= 4; k++) table_output.push_back(values[k]);
            table_frames[row]++;
        end
        $fclose(file);
        foreach (stimuli[i])
            if (table_frames[i] < WAKE_FRAMES + 2) $fatal(1, "seq_tb: %s: too few frames of %s", path, stimuli[i]);
    end

    // Start each wake from zero input, with the step and the tone in turn
    always @(posedge pd) begin
        stimulus = !stimulus;
        frame = -1;
        in_value = 0.0;
    end

    // Apply the stimulus at the start of each frame
    always @(posedge ph1[0]) begin
        frame++;
        in_value = frame < table_frames[stimulus] ? table_input[table_first[stimulus] + frame] : 0.0;
    end

    // Compare the model with the equations at each sample
    always @(negedge valid)
        if (watching && !pd) begin
            real want;

            model_samples++;
            if (frame < 0 || frame >= table_frames[stimulus] || $isunknown(slot))
                fail($sformatf("sample of slot %b in frame %0d, outside the equations' table", slot, frame));
            else begin
                want = table_output[4 * (table_first[stimulus] + frame) + slot];
                if (!(out - want <= TOLERANCE && want - out <= TOLERANCE))
                    fail($sformatf("model channel %0d is %.9f V in frame %0d of the %s, equations %.9f V",
                                   slot + 1, out, frame, stimuli[stimulus], want));
            end
        end

    // Check that every state is cleared
    task automatic check_cleared();
        for (int k = 1; k <= 4; k++)
            if (model.bp[k] != 0.0 || model.lp[k] != 0.0 || model.bp_held[k] != 0.0 || model.in_held[k] != 0.0)
                fail($sformatf("model channel %0d not cleared: bp %g, lp %g, held %g and %g", k, model.bp[k],
                               model.lp[k], model.bp_held[k], model.in_held[k]));
        if (out != 0.0) fail($sformatf("model output %g V in the clear", out));
    endtask

    // Compare every output with the table
    task automatic check();
        logic [19:0] want;

        checks++;
        want = expected(pd, position);
        if ($isunknown(outputs)) begin
            if (watching) unknown_outputs++;
            fail($sformatf("unknown output %b", outputs));
        end
        for (int i = 19; i >= 0; i--)
            if (outputs[i] !== want[i])
                fail($sformatf("%s is %b, table %b", bit_name(i), outputs[i], want[i]));
        if (ready === 1'b1 && rst === 1'b1 && sel !== 4'b0000)
            fail($sformatf("rst overlaps sel %b", sel));
        if ((ph1 & ph2) !== 4'b0000)
            fail($sformatf("ph1 %b overlaps ph2 %b", ph1, ph2));

        // Check the clear while the table holds ready low
        if (watching && want[0] === 1'b0) check_cleared();
    endtask

    // Watch each output change
    // An output may change only at a clock edge or at a pd edge, at most SETTLE after it, and
    // only once; SETTLE is zero for the RTL and covers the cell delays of a gate-level netlist.
    logic [19:0] previous;
    realtime     changed_at [20];

    initial begin
        foreach (changed_at[i]) changed_at[i] = -1.0;
    end

    always @(outputs) begin
        if (watching) begin
            if ($isunknown(outputs)) begin
                unknown_outputs++;
                fail($sformatf("unknown output %b", outputs));
            end
            for (int i = 0; i < 20; i++)
                if (outputs[i] !== previous[i]) begin
                    if (changed_at[i] >= last_event())
                        fail($sformatf("%s changed twice after one edge", bit_name(i)));
                    if ($realtime - last_event() > SETTLE)
                        fail($sformatf("%s changed away from an edge", bit_name(i)));
                    changed_at[i] = $realtime;
                end
        end
        previous = outputs;
    end

    function automatic realtime last_event();
        return last_edge > last_pd ? last_edge : last_pd;
    endfunction

    // Drive one clock edge and check mid half-clock
    task automatic half_clock();
        clk = !clk;
        last_edge = $realtime;
        if (!pd) begin
            if (position >= 0) position++;
            else if (clk) position = 0;
        end
        #(HALF / 2) check();
        #(HALF / 2);
    endtask

    task automatic run_halves(input int count);
        repeat (count) half_clock();
    endtask

    task automatic raise_pd(input realtime after_edge);
        #(after_edge) pd = 1'b1;
        last_pd = $realtime;
        position = -1;
        fork
            #(1 + SETTLE) check();
        join_none
        #1;
    endtask

    task automatic release_pd();
        pd = 1'b0;
        last_pd = $realtime;
        #1 check();
        #500 check();
    endtask

    // Run the wake and some frames
    task automatic wake_and_frames(input int frames);
        run_halves(WAKE_HALVES + 2 + frames * FRAME_HALVES);
    endtask

    // Enter pd in one half-clock of a running frame
    task automatic pd_in_half_clock(input int half, input int slot_index, input bit clock_runs);
        int target;

        target = slot_index * 8 + half;
        while (((position + 1 - WAKE_HALVES) % FRAME_HALVES) != target) half_clock();
        clk = !clk;
        last_edge = $realtime;
        position++;
        #(HALF / 2 - 20) check();
        $display("seq_tb:   pd rises in %s", where_now());
        raise_pd(20);
        #(HALF / 2 - 1);
        if (clock_runs) run_halves(9);
        #2000 check();
        release_pd();
    endtask

    initial begin
        previous = outputs;

        // Check the reset from an unknown state
        $display("seq_tb: reset test");
        #10 pd = 1'b1;
        last_pd = $realtime;
        #(SETTLE + 0.001) watching = 1'b1;
        #1 check();
        #1000 check();
        release_pd();

        // Check the first wake and frames
        $display("seq_tb: first wake, clock stopped low in pd");
        wake_and_frames(WAKE_FRAMES);

        // Enter pd in each half-clock of a slot
        for (int half = 0; half < 8; half++) begin
            $display("seq_tb: run %0d of 8, pd in h%0d of slot %0d, clock %s in pd", half + 1,
                     half, half % 4, half % 2 ? "running" : "stopped");
            pd_in_half_clock(half, half % 4, half % 2);
            wake_and_frames(WAKE_FRAMES);
        end

        // Enter pd during the wake and leave it with the clock running
        $display("seq_tb: pd at wake clock 20, released with the clock running");
        raise_pd(30);
        #(HALF - 31);
        release_pd();
        run_halves(41);
        raise_pd(30);
        #(HALF - 31);
        run_halves(9);
        #30 pd = 1'b0;
        last_pd = $realtime;
        #1 check();
        #(HALF - 31);
        wake_and_frames(WAKE_FRAMES);

        $display("seq_tb: %0d checks, %0d model samples against the equations", checks, model_samples);
        if (model_samples == 0) fail("no model sample");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
