# CI times on two make jobs

Measured on 2026-12-16 with `taskset -c 0,1 make -j2 test` (two cores, two make jobs) on a
fresh clone of commit 966c33c (ORFS two threads, ngspice one thread a process). Result:
241 passed, 0 failed in 25 min 40 s wall (48 min 50 s user CPU), inside the 60 minute limit.

| phase | wall s | what |
|---|---:|---|
| build (`make all`) | 1101 | 30 cells synthesised and written (GDS, .mag, LEF), extraction with and without parasitics, Liberty at 5 corners (one ngspice a cell and corner), Verilog, vblock on vetrama and on sky130hd (ORFS), hd cells extracted for the lab |
| checks | 439 | every check below, with the lab's reduced characterisation (tt and ss, 30 Monte Carlo samples, one make job a cell) |
| total | 1540 | |

Time of each check stage (the sum of its checks' own times, which ran two at a time):

| stage | checks | s |
|---|---:|---:|
| block | 11 | 114.5 |
| char | 41 | 55.5 |
| damage | 2 | 8.3 |
| drc | 31 | 177.8 |
| func | 33 | 27.8 |
| lef | 32 | 9.6 |
| liberty | 38 | 61.7 |
| lvs | 28 | 17.7 |
| malformed | 3 | 2.2 |
| products | 1 | 0.1 |
| sta | 6 | 1.2 |
| synth | 13 | 45.8 |
| xor | 2 | 0.9 |

The reduced characterisation runs are make prerequisites of the char checks; their ngspice
time (about 320 CPU s at two jobs) is in the checks phase, not in the char stage sum.
Written by hand from the `make -j2 test` output (`tests/summary` prints the stage lines).

Earlier: commit b4bd9dd (before the router's caches), the same command, 241 passed in 33 min
20 s; commit 70b9916, without taskset, 239 passed in 31 min 30 s; commit
7fe9d83 at the default eight jobs, 239 passed in 8 min 48 s wall.
