# Tie cell padding

# Keep a site clear each side of conb_1, because beside some cells it breaks the kit's npc.2 rule.
# The flow legalises in several steps, so this is sourced before each.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
