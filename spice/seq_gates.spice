* Sequencer as kit cells in the circuit

* The synthesised netlist drives the same output buffers as the RTL version.
.include ../build/seq/seq_cells.spice
.subckt seq_logic vccd vssd clk pd sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en slot0 slot1 valid ready
xcells vccd vssd clk pd sel0_r sel1_r sel2_r sel3_r ph1_0_r ph1_1_r ph1_2_r ph1_3_r ph2_0_r ph2_1_r ph2_2_r ph2_3_r rst_r cmfb_a_r cmfb_b_r bias_en_r slot0_r slot1_r valid_r ready_r seq_cells
xbsel0 sel0_r vssd vssd vccd vccd sel0 sky130_fd_sc_hd__buf_2
xbsel1 sel1_r vssd vssd vccd vccd sel1 sky130_fd_sc_hd__buf_2
xbsel2 sel2_r vssd vssd vccd vccd sel2 sky130_fd_sc_hd__buf_2
xbsel3 sel3_r vssd vssd vccd vccd sel3 sky130_fd_sc_hd__buf_2
xbph1_0 ph1_0_r vssd vssd vccd vccd ph1_0 sky130_fd_sc_hd__buf_2
xbph1_1 ph1_1_r vssd vssd vccd vccd ph1_1 sky130_fd_sc_hd__buf_2
xbph1_2 ph1_2_r vssd vssd vccd vccd ph1_2 sky130_fd_sc_hd__buf_2
xbph1_3 ph1_3_r vssd vssd vccd vccd ph1_3 sky130_fd_sc_hd__buf_2
xbph2_0 ph2_0_r vssd vssd vccd vccd ph2_0 sky130_fd_sc_hd__buf_2
xbph2_1 ph2_1_r vssd vssd vccd vccd ph2_1 sky130_fd_sc_hd__buf_2
xbph2_2 ph2_2_r vssd vssd vccd vccd ph2_2 sky130_fd_sc_hd__buf_2
xbph2_3 ph2_3_r vssd vssd vccd vccd ph2_3 sky130_fd_sc_hd__buf_2
xbrst rst_r vssd vssd vccd vccd rst sky130_fd_sc_hd__buf_2
xbcmfb_a cmfb_a_r vssd vssd vccd vccd cmfb_a sky130_fd_sc_hd__buf_2
xbcmfb_b cmfb_b_r vssd vssd vccd vccd cmfb_b sky130_fd_sc_hd__buf_2
xbbias_en bias_en_r vssd vssd vccd vccd bias_en sky130_fd_sc_hd__buf_2
xbslot0 slot0_r vssd vssd vccd vccd slot0 sky130_fd_sc_hd__buf_2
xbslot1 slot1_r vssd vssd vccd vccd slot1 sky130_fd_sc_hd__buf_2
xbvalid valid_r vssd vssd vccd vccd valid sky130_fd_sc_hd__buf_2
xbready ready_r vssd vssd vccd vccd ready sky130_fd_sc_hd__buf_2
.ends seq_logic
