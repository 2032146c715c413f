# CI times on two make jobs

Measured on 2026-12-16 with `.ci/run` on a fresh clone, pinned to two cores (`d=$(mktemp -d);
git clone -q . $d/m && cd $d/m && HOME=$(mktemp -d) env -u FLOW_HOME taskset -c 0,1 bash
.ci/run`; make's -j follows nproc: 2), ORFS two threads, ngspice one thread a process, while
other work ran on the machine's six other cores:

| commit | what it adds | result | build s | checks s | wall |
|---|---|---|---:|---:|---:|
| 97a7542 | the list of figures, the release gate, kit refusal, .ci/run installs | 261 passed, 0 failed | 989 | 380 | 23 min 12 s |
| bd2d1e2 | the drive unit (every cell redrawn), bin/vetrama's self-check, energy per transition | 270 passed, 0 failed | 778 | 395 | 19 min 48 s |
| f9b8b08 | the pad-plan search (static gates), test gates built beside the library | 274 passed, 0 failed | | | 18 min 44 s |
| fffc053 (branch) | bench2, the second bench, and the Liberty it corrected (`taskset -c 4,5 make -j2 test`) | 363 passed, 0 failed | 1425 | 1120 | 42 min 26 s |
| 1c9aab2 | the Liberty's disable runs by Gear (CI's failure at 443f252); run while other builds loaded all eight cores | 368 passed, 0 failed | | | 46 min 17 s |
| 8569da7 | the npc strip, layout variants, the pads phase, einvp_1/einvn_1 rail-side enables (synthesis CPU 84 -> 157 s) | 368 passed, 0 failed | 1154 | 959 | 35 min 30 s |
| 74b46dd | split columns, four-stack covers, plan screen, low-track pin access, synthesis CPU -35 %, the CPU benchmark; run while two helper builds and `make` loaded the six other cores | 373 passed, 0 failed | 1705 | 1872 | 59 min 55 s |
| 937e0fa | (docs and Design notes since 74b46dd) run while a second full CI loaded the six other cores: stopped after its build phase (2302 s), past any measure of two cores | | 2302 | | stopped |
| 06890b9 | the same with pad_fits; fresh clone, empty HOME, `taskset -c 2-7` (six cores, make -j6), the machine otherwise idle | 373 passed, 0 failed | 708 | 659 | 23 min 15 s |
| 9b2ee75 | issues 23-29: kit-copy XOR in every row orientation, LVS port order and tolerance cases, the block's setup against spec/block.tsv, resim and other limit pairs, no damage switch (patched engine copies), specify paths and SDF checks, rail-tied gates refused, the six shared cases; fresh clone, empty HOME, `taskset -c 0,1` (two cores, make -j2), a second CI on the six other cores for its first 15 minutes | 438 passed, 0 failed | 1246 | 1298 | 42 min 42 s |
| 9b2ee75 | the same, `taskset -c 2-7` (six cores, make -j6), beside the two-core run | 438 passed, 0 failed | 446 | 468 | 15 min 32 s |
| 9bf0664 | issues 23-29 rechecked: kit_xor at any database unit, LVS names a pin only one side has, block-setup reads detail_place's setRC.tcl; fresh clone, empty HOME, `taskset -c 0,1` (two cores, make -j2), the machine otherwise idle | 439 passed, 0 failed | 1578 | 1491 | 51 min 30 s |

At 9b2ee75 the two-core run took 42 min 42 s, 17 min inside the limit (the 65 checks the issues
added sum to 320 s of the 1092 s that all checks' own times sum to, run two at a time). The two-core figure of 74b46dd was at the limit, and the load on the other cores moves it by half
(8569da7 took 35 min 30 s under lighter load; 937e0fa's build alone took 38 min beside a second
CI): 134 s of it is synthesis CPU, the rest the Liberty at five corners, the lab, bench2 and the
two block flows.

At 9bf0664, pinned to two cores on an otherwise idle machine (the first such measure), the same
work took 51 min 30 s, 8.5 min inside the limit: 95 min 51 s of user CPU and 6 min of system CPU
on two cores, so the run is bound by its CPU (about 102 CPU minutes) and cannot end much before
51 minutes on two cores of this machine. The six-core figure of 9b2ee75 (15 min 32 s) and an
eight-core fresh-clone run of 9bf0664 (13 min 28 s, 92 min 31 s user CPU) agree. The checks' own
times sum to 1220 s; the rest of the checks phase is the simulations they wait for (bench2 and
the reduced lab runs). synth-bad-unroutable is the longest check (60 s).

At fffc053 the Liberty at five corners takes about 16 CPU minutes more than before (one arc per
sensitising state: the mux cells twice the runs) and bench2's simulations about 1000 CPU s (its
make jobs run in the checks phase); stage sums: bench2 84.5 s, block 116.5, char 55.9, drc
203.6, liberty 82.6, synth 155.8, the rest under 35 s each.

Time of each check stage at bd2d1e2 (the sum of its checks' own times, which ran two at a time):
block 76.5 s, char 50.3, damage 7.1, drc 154.1, drive 12.3, func 22.7, kit 1.6, lef 7.9,
liberty 59.3, lvs 15.3, malformed 2.1, products 0.1, release 1.6, sta 1.2, synth 101.9,
targets 1.8, xor 0.9.

## Earlier

Measured on 2026-12-16 with `taskset -c 0,1 make -j2 test` (two cores, two make jobs) on a
fresh clone of commit f07af90 (ORFS two threads, ngspice one thread a process), while other
work ran on the machine's six other cores. Result: 246 passed, 0 failed in 26 min 18 s wall,
inside the 60 minute limit. The commits after it (width repair of four more routings) add
about 34 s of synthesis CPU, some 20 s of wall time at two jobs.

| phase | wall s | what |
|---|---:|---|
| build (`make all`) | 1056 | 30 cells synthesised and written (GDS, .mag, LEF), extraction with and without parasitics, Liberty at 5 corners (one ngspice a cell and corner), Verilog, the drive bench, vblock on vetrama and on sky130hd (ORFS), hd cells extracted for the lab |
| checks | 522 | every check below, with the lab's reduced characterisation (tt and ss, 30 Monte Carlo samples, one make job a cell) |
| total | 1578 | |

Time of each check stage (the sum of its checks' own times, which ran two at a time):

| stage | checks | s |
|---|---:|---:|
| block | 11 | 116.0 |
| char | 41 | 56.5 |
| damage | 2 | 10.6 |
| drc | 31 | 219.1 |
| drive | 4 | 7.9 |
| func | 33 | 36.3 |
| lef | 32 | 11.5 |
| liberty | 38 | 80.8 |
| lvs | 28 | 21.5 |
| malformed | 3 | 3.1 |
| products | 1 | 0.1 |
| sta | 6 | 1.5 |
| synth | 14 | 95.7 |
| xor | 2 | 1.0 |

synth-bad-unroutable alone takes 47 s: the search tries every tier before it names the net.
The reduced characterisation runs are make prerequisites of the char checks; their ngspice
time is in the checks phase, not in the char stage sum.
Written by hand from the `make -j2 test` output (`tests/summary` prints the stage lines).

Earlier: commit 966c33c, the same command, 241 passed in 25 min 40 s; commit b4bd9dd (before
the router's caches), 241 passed in 33 min 20 s; commit 70b9916, without taskset, 239 passed
in 31 min 30 s; commit 7fe9d83 at the default eight jobs, 239 passed in 8 min 48 s wall; at
eight jobs on this machine commit c65d968 took 6 min 34 s (241 passed).
