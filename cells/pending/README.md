# Cells not built yet

`vetrama__ebufn_4` is drawn (two drive-2 buffered tri-state stages in parallel, each with
its own A and enable inverters) but the engine cannot route it yet: too many signal nets
cross the middle of the row for its five horizontal tracks (the li1 band and the met1
rows) plus li1 over the diffusion rows. It is kept here, outside the library build, until
the router can do it; `bin/vetrama cells/pending/vetrama__ebufn_4.sch` reproduces the
failure, which names the net it could not complete. (`vetrama__einvp_4` and `einvn_4`,
drawn the same way, route and are in the library.)
