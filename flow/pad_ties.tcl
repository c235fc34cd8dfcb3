# ==============================================================================
# pad_ties.tcl: one-site gap beside tie cells
# ==============================================================================

# conb_1 beside some cells breaks npc.2 in the GDS, which the router does not
# see. The padding lives in the session: each legalising step sources this.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
