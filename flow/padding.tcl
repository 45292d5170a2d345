# tie cell padding

# Keep one site free on each side of every conb_1, which breaks npc.2 next to
# some kit cells. Padding is not stored in the database, so every step that
# legalises sources this file again.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
