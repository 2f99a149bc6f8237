# ota_core extraction for simulation

# Flatten the drawn core and take the schematic's port order
drc off
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
gds read $out/ota_core.gds
load ota_core
flatten ota_core_flat
load ota_core_flat
cellname delete ota_core
cellname rename ota_core_flat ota_core
load ota_core
readspice $out/ota_core.spice

# Extract devices and coupling capacitance, no resistance
# Parallel fingers are merged into one device with a multiplier, so that a whole-circuit bench
# evaluates each transistor once rather than once a finger.
select top cell
extract do local
extract do aliases
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $out/ota_core_merged.spice
puts "ota_core: wrote $out/ota_core_merged.spice"
quit -noprompt
