# Sequencer synthesis
yosys -import

set liberty $::env(SEQ_LIBERTY)

# Read the cells and the design
read_liberty -lib $liberty
read_slang rtl/seq.sv
hierarchy -check -top seq
synth -top seq -flatten

# Map registers and logic to the kit cells
dfflibmap -dont_use *lpflow* -liberty $liberty
opt_merge
abc -dont_use *lpflow* -liberty $liberty
opt_clean

# Tie constants and clean up
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert
tee -o build/seq/seq_stat.txt stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec build/seq/seq_synth.v
