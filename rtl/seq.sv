// Frame sequencer
`timescale 1ns / 1ns

module seq (
    input  logic       clk,
    input  logic       pd,
    output logic [3:0] sel,
    output logic [3:0] ph1,
    output logic [3:0] ph2,
    output logic       rst,
    output logic       cmfb_a,
    output logic       cmfb_b,
    output logic       bias_en,
    output logic [1:0] slot,
    output logic       valid,
    output logic       ready
);

    localparam int WAKE_CLOCKS = 48;

    logic [5:0] wake_count;
    logic [1:0] quarter;
    logic       ready_next;
    logic [5:0] wake_next;
    logic [1:0] slot_next;
    logic [1:0] quarter_next;

    logic [3:0] ph2_rise;
    logic       ph1_rise;
    logic       cmfb_a_rise;
    logic       cmfb_b_rise;

    logic [3:0] sel_fall;
    logic [3:0] ph1_fall;
    logic       ph2_fall;
    logic       cmfb_a_fall;
    logic       cmfb_b_fall;

    // Step the clock position
    always_comb begin
        ready_next = ready | (bias_en && wake_count == WAKE_CLOCKS - 1);
        wake_next  = (bias_en && !ready) ? wake_count + 6'd1 : wake_count;
        {slot_next, quarter_next} = ready ? {slot, quarter} + 4'd1 : 4'd0;
    end

    // Load the rising-edge half-clocks
    // A pd release close to a clock edge is safe: at the first edge after it only bias_en,
    // cmfb_a_rise, sel_fall and cmfb_b_fall load a value other than their reset value, the
    // last two are masked at their output gates, and the wake moves by one clock at most.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            bias_en     <= 1'b0;
            ready       <= 1'b0;
            wake_count  <= '0;
            slot        <= '0;
            quarter     <= '0;
            valid       <= 1'b0;
            ph1_rise    <= 1'b0;
            ph2_rise    <= '1;
            cmfb_a_rise <= 1'b0;
            cmfb_b_rise <= 1'b0;
        end else begin
            bias_en     <= 1'b1;
            ready       <= ready_next;
            wake_count  <= wake_next;
            slot        <= slot_next;
            quarter     <= quarter_next;
            valid       <= ready_next && quarter_next == 2'd2;
            ph1_rise    <= ready_next && quarter_next != 2'd2;
            cmfb_a_rise <= !ready_next && !wake_next[0];
            cmfb_b_rise <= ready_next ? quarter_next == 2'd3 : wake_next[0];
            for (int k = 0; k < 4; k++)
                ph2_rise[k] <= !ready_next || (slot_next == k && quarter_next[1]);
        end
    end

    // Load the falling-edge half-clocks
    always_ff @(negedge clk or posedge pd) begin
        if (pd) begin
            rst         <= 1'b1;
            sel_fall    <= '1;
            ph1_fall    <= '0;
            ph2_fall    <= 1'b1;
            cmfb_a_fall <= 1'b0;
            cmfb_b_fall <= 1'b0;
        end else begin
            rst         <= !ready || quarter == 2'd3;
            ph2_fall    <= !(ready && quarter == 2'd3);
            cmfb_a_fall <= ready && quarter == 2'd0;
            cmfb_b_fall <= !ready || quarter == 2'd3;
            for (int k = 0; k < 4; k++) begin
                sel_fall[k] <= ready && slot == k && quarter != 2'd3;
                ph1_fall[k] <= ready && slot == k && !quarter[1];
            end
        end
    end

    // Merge the two edges
    // The two inputs of each gate never change on the same clock edge, and pd moves both
    // the same way, so no output glitches.
    assign sel    = sel_fall | {4{!ready}};
    assign ph1    = ph1_fall & {4{ph1_rise}};
    assign ph2    = ph2_rise & {4{ph2_fall}};
    assign cmfb_a = cmfb_a_rise | cmfb_a_fall;
    assign cmfb_b = cmfb_b_rise & cmfb_b_fall;

endmodule
