# Sequencer kit-cell netlist

# Write every placed cell in the pin order of the kit's SPICE
# Fill cells are kept too, so that the netlist holds every instance of the layout.
read_db $::env(SEQ_ODB)
write_cdl -include_fillers -masters $::env(SEQ_CELL_SPICE) $::env(SEQ_CDL)
