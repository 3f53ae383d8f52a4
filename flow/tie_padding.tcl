# ------------------------------------------------------------------------------
# tie_padding.tcl  one free site either side of each tie cell
# ------------------------------------------------------------------------------
# conb_1 placed against some cells breaks the NPC spacing rule npc.2 in the
# GDS, which the flow's own DRC deck does not check.

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
