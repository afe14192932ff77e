# conb_1 padding

# Keep a site clear on each side of every tie cell before each legalisation. Its npc
# shape lies close to its edge and breaks npc.2 beside some cells.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
