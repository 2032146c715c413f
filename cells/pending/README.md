# Cells not built yet

`vetrama__einvp_4`, `vetrama__einvn_4` and `vetrama__ebufn_4` are drawn (two drive-2
tri-state stages in parallel) but the engine cannot route them yet: each needs about seven
signal nets across one column (A, TE, TE_B, Z and the stack nodes of both stages), and the
row has five horizontal tracks (the li1 band and four met1 rows) plus li1 over the
diffusion rows between straps. They are kept here, outside the library build, until the
router can do them; `bin/vetrama cells/pending/<cell>.sch` reproduces the failure, which
names the net it could not complete.
