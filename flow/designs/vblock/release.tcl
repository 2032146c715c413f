# vblock, POST_FLOORPLAN_TCL: clears dont_touch before tapcell and pdn, whose
# global_connect skips dont_touch instances (their power pins would stay unconnected).
unset_dont_touch [get_cells *]
