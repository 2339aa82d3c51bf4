# partrim_logic: a site of room each side of the tie cell, for npc.2.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
