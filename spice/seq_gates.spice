* Sequencer as kit cells in the circuit

* The routed sequencer from the stock OpenROAD flow, written by write_cdl as kit cells. Its
* output buffers are the flow's own. mk/seq.mk checks the order of the ports used here.
.include ../build/seq/seq.cdl
.subckt seq_logic vccd vssd clk pd sel0 sel1 sel2 sel3 ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3 rst cmfb_a cmfb_b bias_en slot0 slot1 valid ready
xseq bias_en clk cmfb_a cmfb_b pd ph1_0 ph1_1 ph1_2 ph1_3 ph2_0 ph2_1 ph2_2 ph2_3
+ ready rst sel0 sel1 sel2 sel3 slot0 slot1 valid vssd vccd seq
.ends seq_logic
