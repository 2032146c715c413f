# CI times on two make jobs

Measured on 2026-12-17 with `taskset -c 4,5 make -j2 test` (two cores, two make jobs) on a
fresh clone of commit fffc053 (issue 16: bench2 and the Liberty it corrected; ORFS two threads,
ngspice one thread a process), while other work ran on the machine's six other cores. Result:
363 passed, 0 failed in 42 min 26 s wall (81 min 15 s CPU), inside the 60 minute limit. Against
the last measurement below (26 min 18 s, 246 checks): the Liberty at five corners takes about
16 CPU minutes more (one arc per sensitising state: mux cells twice the runs), bench2's
simulations about 1000 CPU s (its make jobs run in the checks phase).

| phase | wall s | what |
|---|---:|---|
| build (`make all`) | 1425 | 30 cells synthesised and written (GDS, .mag, LEF), extraction with and without parasitics, Liberty at 5 corners (one ngspice a cell and corner), Verilog, the drive bench, vblock on vetrama and on sky130hd (ORFS), hd cells extracted for the lab |
| checks | 1120 | every check below, with the lab's reduced characterisation (tt and ss, 30 Monte Carlo samples, one make job a cell) and bench2's simulations (one make job a cell and corner, a cell's report figures, the drive currents) |
| total | 2545 | |

Time of each check stage (the sum of its checks' own times, which ran two at a time):

| stage | checks | s |
|---|---:|---:|
| bench2 | 93 | 84.5 |
| block | 11 | 116.5 |
| char | 43 | 55.9 |
| damage | 2 | 10.1 |
| drc | 31 | 203.6 |
| drive | 7 | 14.0 |
| func | 33 | 32.9 |
| kit | 3 | 1.7 |
| lef | 32 | 12.3 |
| liberty | 38 | 82.6 |
| lvs | 28 | 20.4 |
| malformed | 3 | 2.5 |
| products | 1 | 0.1 |
| release | 4 | 2.6 |
| sta | 6 | 1.8 |
| synth | 18 | 155.8 |
| targets | 8 | 2.6 |
| xor | 2 | 1.2 |

synth-bad-unroutable alone took 47 s in the f07af90 run: the search tries every tier before it names the net.
The reduced characterisation runs and bench2's simulations are make prerequisites of the char
and bench2 checks; their ngspice time is in the checks phase, not in the stage sums.
Written by hand from the `make -j2 test` output (`tests/summary` prints the stage lines).

Earlier: commit f07af90, the same command, 246 passed in 26 min 18 s (build 1056 s, checks
522 s); commit 966c33c, the same command, 241 passed in 25 min 40 s; commit b4bd9dd (before
the router's caches), 241 passed in 33 min 20 s; commit 70b9916, without taskset, 239 passed
in 31 min 30 s; commit 7fe9d83 at the default eight jobs, 239 passed in 8 min 48 s wall; at
eight jobs on this machine commit c65d968 took 6 min 34 s (241 passed).
