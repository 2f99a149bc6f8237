* Sequencer RTL in the circuit

* The RTL runs in Icarus through d_cosim. Its inputs and outputs pass kit buffers, so that the
* ports load the bench and the drivers see a real output stage.
.subckt seq_logic vccd vssd clk pd sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en slot0 slot1 valid ready

* input buffers and bridges
xbclk clk vssd vssd vccd vccd clk_b sky130_fd_sc_hd__buf_1
xbpd pd vssd vssd vccd vccd pd_b sky130_fd_sc_hd__buf_1
ain [clk_b pd_b] [clk_d pd_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* sequencer
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"]
aseq [clk_d pd_d] [sel0_d sel1_d sel2_d sel3_d ph1_0_d ph1_1_d ph1_2_d ph1_3_d ph2_0_d ph2_1_d ph2_2_d ph2_3_d rst_d cmfb_a_d cmfb_b_d bias_en_d slot0_d slot1_d valid_d ready_d] seq_rtl

* output bridges and buffers
aout [sel0_d sel1_d sel2_d sel3_d ph1_0_d ph1_1_d ph1_2_d ph1_3_d ph2_0_d ph2_1_d ph2_2_d ph2_3_d rst_d cmfb_a_d cmfb_b_d bias_en_d slot0_d slot1_d valid_d ready_d] [sel0_r sel1_r sel2_r sel3_r ph1_0_r ph1_1_r ph1_2_r ph1_3_r ph2_0_r ph2_1_r ph2_2_r ph2_3_r rst_r cmfb_a_r cmfb_b_r bias_en_r slot0_r slot1_r valid_r ready_r] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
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
