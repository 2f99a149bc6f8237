# Extraction of a drawn block for simulation

# Flatten the drawn block and take the schematic's port order
drc off
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set block [expr {[info exists env(BLOCK)] ? $env(BLOCK) : "ota_core"}]
set cthresh [expr {[info exists env(CTHRESH)] ? $env(CTHRESH) : 0}]
gds read $out/$block.gds
load $block
flatten ${block}_flat
load ${block}_flat
cellname delete $block
cellname rename ${block}_flat $block
load $block
readspice $out/$block.spice

# Return to the block, because annotating a subcell that is still in memory loads that subcell
load $block

# Extract devices and coupling capacitance, no resistance
# Parallel fingers are merged into one device with a multiplier, so that a whole-circuit bench
# evaluates each transistor once rather than once a finger. Couplings under CTHRESH fF are left
# out where the block's makefile sets it.
select top cell
extract do local
extract do aliases
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh $cthresh
ext2spice merge aggressive
ext2spice -o $out/${block}_merged.spice
puts "$block: wrote $out/${block}_merged.spice"
quit -noprompt
