# A tie cell beside some cells breaks the kit's npc.2 rule, so conb_1 keeps a site clear on
# either side. The padding lives in the session, so each step that legalises sets it again.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
