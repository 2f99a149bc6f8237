# Sequencer timing at one corner

# Load the routed block with one corner's cells
read_liberty $::env(SEQ_LIBERTY)
read_db $::env(SEQ_ODB)

# Extract the wires with the platform's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX_RULES)
write_spef $::env(SEQ_OUT).spef
read_spef $::env(SEQ_OUT).spef

# Read the constraints on the built tree
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# Stop on a missing constraint
if {![check_setup -verbose]} {
    puts "seq_sta: the constraints leave paths untimed at $::env(SEQ_CORNER)"
    exit 1
}

# Write the paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3 > $::env(SEQ_OUT).setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3 > $::env(SEQ_OUT).hold.rpt

# Print the worst slacks
# OpenSTA gives a slack of about 1e30 where no path is checked, which must not pass.
foreach {check side} {setup -max hold -min} {
    set slack [worst_slack $side]
    if {abs($slack) > 1e6} {
        puts "seq_sta: no $check check at $::env(SEQ_CORNER)"
        exit 1
    }
    puts "corner $::env(SEQ_CORNER) $check slack [format %.4f $slack] ns"
}
