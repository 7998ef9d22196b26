# HOSIC sequencer tie cell padding

# Keep a site free on each side of every tie cell
# A conb_1 that abuts some cells breaks the kit's npc.2 rule. The padding lives only in the
# session, so every stage that legalises sets it again.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
