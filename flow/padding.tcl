# A conb_1 right beside some cells breaks the npc.2 rule, so it keeps one free site on each
# side through every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
