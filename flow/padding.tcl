# Tie cell padding

# Give conb_1 a free site on each side
# Beside some cells the tie cell breaks npc.2, and the padding lives only in this session.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
