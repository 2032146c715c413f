# CI times on two make jobs

Measured on 2026-12-16 with `make -j2 test` on a fresh clone of commit 70b9916 (the machine
has 8 cores; make ran two jobs, ORFS two threads, ngspice one thread a process). Result:
239 passed, 0 failed in 31 min 30 s wall (60 min 42 s user CPU), inside the 60 minute limit.

| phase | wall s | what |
|---|---:|---|
| build (`make all`) | 1400 | 30 cells synthesised and written (GDS, .mag, LEF), extraction with and without parasitics, Liberty at 5 corners (one ngspice a cell and corner), Verilog, vblock on vetrama and on sky130hd (ORFS), hd cells extracted for the lab |
| checks | 489 | every check below, with the lab's reduced characterisation (tt and ss, 30 Monte Carlo samples, one make job a cell) |
| total | 1890 | |

Time of each check stage (the sum of its checks' own times, which ran two at a time):

| stage | checks | s |
|---|---:|---:|
| block | 11 | 116.4 |
| char | 39 | 51.0 |
| damage | 2 | 8.5 |
| drc | 31 | 200.4 |
| func | 33 | 42.7 |
| lef | 32 | 12.0 |
| liberty | 38 | 92.2 |
| lvs | 28 | 19.6 |
| malformed | 3 | 2.6 |
| products | 1 | 0.1 |
| sta | 6 | 1.8 |
| synth | 13 | 60.2 |
| xor | 2 | 1.2 |

The reduced characterisation runs are make prerequisites of the char checks; their ngspice
time (about 320 CPU s at two jobs) is in the checks phase, not in the char stage sum.
Written by hand from the `make -j2 test` output (`tests/summary` prints the stage lines).

Later check on commit 7fe9d83 (synthesis tiers try both pin-access modes): `.ci/run` on a fresh
clone with the default eight jobs, 239 passed, 0 failed in 8 min 48 s wall, 58 min 32 s user
CPU (build 394 s, checks 133 s); at two jobs that CPU time is about 30 minutes of wall time.
