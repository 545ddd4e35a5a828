# `make lib` cost

Command: `UCFG_CACHE_NS=cold20261218042001 ucfg lib --corner tt,ss,ff` (11 cells, the kit's full grids: 7x7 delay/transition/power, 4x4 setup/hold, 4 min_pulse_width, searches to 1 ps). One ngspice session (one `ngspice -p` process, one thread) per corner, 3 corners at a time (UCFG_JOBS=3), 8 cores, load average 1.8 at the end. Whole run **1591 s** (cache namespace 'cold20261218042001': every bench ran).

Inside a corner's session the decks of all its cells run one after the other, so a corner's wall time is about the sum of its cells' ngspice times. Setup/hold and pulse-width searches start from the committed Liberty's values where it has the cell's tables (liberty.prior_constraints, prior_pulse_widths): a boundary that did not move costs its far end and two probes.

This run (2026-12-18 04:20, commit a398792, the SIM_VERSION 6 benches): the `ucfg inputs` lines were first removed from views/lib, so every group ran, and its searches started from the committed values (a boundary that had not moved cost three probes); no other run was started on the machine while it ran. Its Liberty files came out identical to the committed ones (values and inputs keys). The slowest corner, 26.5 min, is within the 30 min of spec/figures.toml fig.lib-cold, and the 4638 ngspice CPU s of the three corners within fig.lib-cpu's 6209 s. The same work has taken up to 33.7 min: every run of these benches is in the next section.

Slowest corner wall time: **26.5 min**

| corner | wall s | transients |
|---|---:|---:|
| tt | 1546 | 1565 |
| ss | 1515 | 1584 |
| ff | 1590 | 1555 |

Per cell and corner: ngspice CPU seconds of its benches in this run.

| cell | tt CPU s | ss CPU s | ff CPU s |
|---|---:|---:|---:|
| ucf_cfgchain_8 | 813 | 803 | 833 |
| ucf_cfgff_1 | 155 | 148 | 163 |
| ucf_cfglat_1 | 39 | 39 | 39 |
| ucf_lut4_1 | 137 | 139 | 142 |
| ucf_rbuf_1 | 3 | 2 | 4 |
| ucf_rbuf_4 | 5 | 6 | 6 |
| ucf_rmux2_1 | 12 | 9 | 11 |
| ucf_rmux4_1 | 32 | 35 | 28 |
| ucf_rmux8_1 | 205 | 200 | 213 |
| ucf_s2cff_1 | 64 | 63 | 71 |
| ucf_s2cff_2 | 77 | 68 | 75 |
| sum | 1541 | 1512 | 1585 |

Per cell and corner: Newton iterations of its benches (ngspice's own count, `rusage totiter` after every transient; two full runs of the same decks gave the same count for every cell and corner).

| cell | tt iterations | ss iterations | ff iterations |
|---|---:|---:|---:|
| ucf_cfgchain_8 | 665004 | 642174 | 681713 |
| ucf_cfgff_1 | 874656 | 846977 | 885578 |
| ucf_cfglat_1 | 376283 | 367053 | 381822 |
| ucf_lut4_1 | 254468 | 249795 | 258154 |
| ucf_rbuf_1 | 54974 | 53204 | 57151 |
| ucf_rbuf_4 | 57270 | 55907 | 60127 |
| ucf_rmux2_1 | 113883 | 111225 | 117013 |
| ucf_rmux4_1 | 234142 | 229201 | 236410 |
| ucf_rmux8_1 | 580609 | 562577 | 605876 |
| ucf_s2cff_1 | 484578 | 473739 | 498157 |
| ucf_s2cff_2 | 490632 | 480060 | 503284 |
| all cells | 4186499 | 4071912 | 4285285 |

### Every run of the SIM_VERSION 6 benches

All four ran `make lib` (`UCFG_JOBS=3 ucfg lib --corner tt,ss,ff`) in this checkout on 2026-12-18, 8 cores,
and wrote identical Liberty files. Runs 2-4 are cold (a fresh cache namespace, the `ucfg inputs` lines
removed first); run 1 is the first run of these benches, its searches from the SIM_VERSION 5 values. Runs
3 and 4 counted the Newton iterations (the count came with commit a398792): the same for every cell and
corner in both (all cells 4186499/4071912/4285285 at tt/ss/ff). Runs 2-4 ran the same decks (the same
transients, the same Liberty), so the same work took from 1515 to 2024 s of wall time per corner: the
machine's speed, not the benches, moved it by up to 28 %.

| run | started | commit | what else ran on the machine | slowest corner | wall s tt/ss/ff | ngspice CPU s, 3 corners | transients tt/ss/ff |
|---|---|---|---|---:|---|---:|---|
| 1 | 02:01 | 3c8e5fd | two `ucfg lib --bench` runs of ucf_cfgchain_8 until 02:13, single ngspice decks | 32.2 min | 1878/1934/1934 | 5730 | 1575/1602/1557 |
| 2 | 02:41 | 8701072 | a cold constraint search of ucf_s2cff_1 (nice 10) for about 1.5 min | 33.7 min | 1977/1910/2024 | 5896 | 1565/1584/1555 |
| 3 | 03:49 | a398792 | `HOME=$(mktemp -d) bash .ci/run` on a clean clone for its first 10 min | 27.1 min | 1602/1556/1628 | 4772 | 1565/1584/1555 |
| 4 | 04:20 | a398792 | nothing | 26.5 min | 1546/1515/1590 | 4638 | 1565/1584/1555 |

Run 2, per cell and corner: ngspice CPU seconds.

| cell | tt CPU s | ss CPU s | ff CPU s |
|---|---:|---:|---:|
| ucf_cfgchain_8 | 1054 | 980 | 1113 |
| ucf_cfgff_1 | 198 | 208 | 188 |
| ucf_cfglat_1 | 45 | 47 | 47 |
| ucf_lut4_1 | 181 | 170 | 165 |
| ucf_rbuf_1 | 3 | 3 | 4 |
| ucf_rbuf_4 | 8 | 5 | 6 |
| ucf_rmux2_1 | 12 | 9 | 13 |
| ucf_rmux4_1 | 48 | 45 | 38 |
| ucf_rmux8_1 | 259 | 260 | 271 |
| ucf_s2cff_1 | 80 | 84 | 82 |
| ucf_s2cff_2 | 84 | 93 | 92 |
| all cells | 1972 | 1904 | 2020 |

### Run 1: SIM_VERSION 6, searches from the SIM_VERSION 5 values (commit 3c8e5fd)

`make lib` (`ucfg lib --corner tt,ss,ff`) in this checkout, 2026-12-18, after `make cells`: every group's
inputs key had changed with the bench version, so every group ran; its searches started from the committed
SIM_VERSION 5 values. 8 cores, load average 2.3 at the end; while it ran, other runs shared
the machine (two `ucfg lib --bench` runs of ucf_cfgchain_8 until 2026-12-18 02:13, and single ngspice decks
of the measurements in reports/characterizer.md). Whole run 1935 s.

Slowest corner: 32.2 min wall.

| corner | wall s | transients |
|---|---:|---:|
| tt | 1878 | 1575 |
| ss | 1934 | 1602 |
| ff | 1934 | 1557 |

| cell | tt CPU s | ss CPU s | ff CPU s |
|---|---:|---:|---:|
| ucf_cfgchain_8 | 1000 | 1015 | 1007 |
| ucf_cfgff_1 | 180 | 192 | 181 |
| ucf_cfglat_1 | 45 | 41 | 46 |
| ucf_lut4_1 | 161 | 175 | 180 |
| ucf_rbuf_1 | 3 | 3 | 4 |
| ucf_rbuf_4 | 5 | 8 | 6 |
| ucf_rmux2_1 | 19 | 16 | 13 |
| ucf_rmux4_1 | 37 | 43 | 38 |
| ucf_rmux8_1 | 264 | 251 | 276 |
| ucf_s2cff_1 | 80 | 84 | 91 |
| ucf_s2cff_2 | 82 | 102 | 84 |
| all cells | 1874 | 1929 | 1927 |

ucf_cfgchain_8 by bench in that run (the ngspice seconds each result recorded, build/ucf_cfgchain_8/sim):
constraints 509/484/534 s (tt/ss/ff, 64 points each), clock-to-Q 345/376/322 s (7 decks), pulse widths
89/96/96 s, pin charges 41/41/39 s, leakage 17/19/17 s.

### Before: the SIM_VERSION 5 benches (a fresh clone of commit 44c8cac, 2026-12-17)

Command: `ucfg lib --corner tt,ss,ff` (11 cells, the kit's full grids: 7x7 delay/transition/power, 4x4 setup/hold, 4 min_pulse_width, searches to 1 ps). One ngspice session (one `ngspice -p` process, one thread) per corner, 3 corners at a time (UCFG_JOBS=3), 8 cores, load average 3.3 at the end. Whole run 2214 s; benches cached from earlier runs are not counted below.

Inside a corner's session the decks of all its cells run one after the other, so a corner's wall time is about the sum of its cells' ngspice times. Setup/hold and pulse-width searches start from the committed Liberty's values where it has the cell's tables (liberty.prior_constraints, prior_pulse_widths): a boundary that did not move costs its far end and two probes.

Its views/lib held the Liberty of the SIM_VERSION 4 run below, whose setup/hold and pulse-width probes are SIM_VERSION 5's, so its boundaries had not moved.

Slowest corner: 36.9 min wall.

| corner | wall s | transients |
|---|---:|---:|
| tt | 2212 | 1569 |
| ss | 2184 | 1584 |
| ff | 2189 | 1555 |

Per cell and corner: ngspice CPU seconds of its benches in this run.

| cell | tt CPU s | ss CPU s | ff CPU s |
|---|---:|---:|---:|
| ucf_cfgchain_8 | 1099 | 1139 | 1039 |
| ucf_cfgff_1 | 200 | 201 | 246 |
| ucf_cfglat_1 | 52 | 56 | 81 |
| ucf_lut4_1 | 161 | 205 | 199 |
| ucf_rbuf_1 | 11 | 2 | 2 |
| ucf_rbuf_4 | 8 | 7 | 8 |
| ucf_rmux2_1 | 22 | 8 | 11 |
| ucf_rmux4_1 | 67 | 44 | 38 |
| ucf_rmux8_1 | 336 | 307 | 333 |
| ucf_s2cff_1 | 104 | 106 | 103 |
| ucf_s2cff_2 | 147 | 102 | 122 |
| all cells | 2207 | 2177 | 2183 |

### What SIM_VERSION 6 changed in the cost

Per corner, ngspice CPU s at tt/ss/ff, against the SIM_VERSION 5 run above (2207/2177/2183 for all cells):
run 4 1541/1512/1585, run 3 1597/1551/1624, run 2 1972/1904/2020, run 1 1874/1929/1927. ucf_cfgchain_8
1099/1139/1039 -> 813/803/833 (run 4) and 1054/980/1113 (run 2); ucf_rmux8_1 336/307/333 -> 205/200/213
and 259/260/271; ucf_cfgff_1 200/201/246 -> 155/148/163 and 198/208/188. The transients are about the same
(1565/1584/1555 against 1569/1584/1555): the savings are in the steps of each transient (reports/
characterizer.md, "Method", step bounds and ramps). Since the machine's speed moves CPU seconds by a quarter
on the same decks (above), the counts are what to compare: `make bench-lib` below holds the same 474
transients at SIM_VERSION 5 and 6 and, from now on, their Newton iterations (1108798); its CPU seconds went
286.1 (SIM_VERSION 5) -> 216.8 and 161.0 (SIM_VERSION 6, 03:16 and 04:47). Sessions slow each other too:
one ucf_cfgchain_8 probe deck (ngspice -b, one thread, 2026-12-18) took 1.43-1.50 s of transient analysis
alone and 1.50-2.57 s with two more copies running. ucf_cfgchain_8 is still about half of every corner.

## Benchmark (`make bench-lib`)

Command: `ucfg lib --bench --corner tt ucf_cfgff_1 ucf_rmux4_1` (2026-12-18): the cells characterized cold (cache namespace bench20261218044703, nothing reused) at tt with the kit's full grids, one ngspice session, one thread. Wall time of the whole run **162 s** on 8 cores (load average 1.1 at the start). Transients, Newton iterations and simulated time are the figures to compare; CPU and wall seconds depend on the machine's load.

| cell | bench | transients | Newton iterations | simulated ns | ngspice CPU s | ngspice wall s |
|---|---|---:|---:|---:|---:|---:|
| ucf_cfgff_1 | delay tables | 7 | 155718 | 1513 | 23.6 | 23.6 |
| ucf_cfgff_1 | constraints | 384 | 621069 | 15528 | 92.3 | 92.3 |
| ucf_cfgff_1 | min pulse width | 38 | 56420 | 558 | 9.1 | 9.1 |
| ucf_cfgff_1 | leakage | 1 | 4667 | 80020 | 1.5 | 1.5 |
| ucf_cfgff_1 | pin caps | 15 | 36782 | 1815 | 9.1 | 9.1 |
| ucf_rmux4_1 | delay tables | 28 | 233156 | 2371 | 24.1 | 24.1 |
| ucf_rmux4_1 | leakage, static pin caps | 1 | 986 | 20014 | 1.3 | 1.3 |
| total | | 474 | 1108798 | 121820 | 161.0 | 161.1 |

### The same benchmark before Newton iterations were counted (SIM_VERSION 6, 03:16)

Command: `ucfg lib --bench --corner tt ucf_cfgff_1 ucf_rmux4_1` (2026-12-18): the cells characterized cold (cache namespace bench20261218031659, nothing reused) at tt with the kit's full grids, one ngspice session, one thread. Wall time of the whole run **218 s** on 8 cores (load average 0.2 at the start). Transients and simulated time are the figures to compare; CPU and wall seconds depend on the machine's load.

| cell | bench | transients | simulated ns | ngspice CPU s | ngspice wall s |
|---|---|---:|---:|---:|---:|
| ucf_cfgff_1 | delay tables | 7 | 1513 | 26.1 | 26.2 |
| ucf_cfgff_1 | constraints | 384 | 15528 | 125.6 | 125.7 |
| ucf_cfgff_1 | min pulse width | 38 | 558 | 12.8 | 12.8 |
| ucf_cfgff_1 | leakage | 1 | 80020 | 2.9 | 2.9 |
| ucf_cfgff_1 | pin caps | 15 | 1815 | 10.9 | 10.9 |
| ucf_rmux4_1 | delay tables | 28 | 2371 | 37.0 | 37.0 |
| ucf_rmux4_1 | leakage, static pin caps | 1 | 20014 | 1.4 | 1.4 |
| total | | 474 | 121820 | 216.8 | 216.9 |

### Before: the SIM_VERSION 5 benches (2026-12-17)

Command: `ucfg lib --bench --corner tt ucf_cfgff_1 ucf_rmux4_1` (2026-12-17): the cells characterized cold (cache namespace bench20261217220457, nothing reused) at tt with the kit's full grids, one ngspice session, one thread. Wall time of the whole run **287 s** on 8 cores (load average 0.1 at the start). Transients and simulated time are the figures to compare; CPU and wall seconds depend on the machine's load.

| cell | bench | transients | simulated ns | ngspice CPU s | ngspice wall s |
|---|---|---:|---:|---:|---:|
| ucf_cfgff_1 | delay tables | 7 | 1513 | 43.3 | 43.3 |
| ucf_cfgff_1 | constraints | 384 | 15528 | 170.3 | 170.5 |
| ucf_cfgff_1 | min pulse width | 38 | 558 | 13.1 | 13.1 |
| ucf_cfgff_1 | leakage | 1 | 80020 | 2.4 | 2.4 |
| ucf_cfgff_1 | pin caps | 15 | 1815 | 17.4 | 17.4 |
| ucf_rmux4_1 | delay tables | 28 | 2371 | 37.2 | 37.3 |
| ucf_rmux4_1 | leakage, static pin caps | 1 | 20014 | 2.3 | 2.3 |
| total | | 474 | 121820 | 286.1 | 286.4 |

Against the SIM_VERSION 3 benches (the same command, 482 CPU s, 930 transients, kept in commit
ddb6df2's report): 474 transients; constraints 821 -> 384 transients (three a table point: the far end, the
committed value and half a resolution below it), pulse widths 57 -> 38, the leakage deck's hold at 200 ns
steps. CPU seconds moved with the machine as much as with the benches: the same constraint probes of
ucf_cfgff_1 took 0.33 s each in the full run above and 0.44 s here.

### A full run after a bench change (SIM_VERSION 4, commit b97bb15)

The same command on a fresh clone of commit b97bb15 (probes from the held state with linear storing edges,
the chain's clock-to-Q from held outputs), 2026-12-17, 8 cores, load average 1.8 at the end, whole run 2363 s:
its searches started from the SIM_VERSION 3 Liberty, whose setup/hold values the new probes move by up to
3 ps (reports/characterizer.md, "Initial state"), so most boundaries took a probe or two more than the two
that an unchanged one costs (ucf_cfgchain_8 at tt: 4.4 probes a point against 3.0 in the run above), and
its delay decks still had a 50 ps step bound. Between this run and the one above the machine's speed moved
by about 10 % (the same probes of ucf_s2cff_1 and ucf_cfgchain_8 took 9-11 % more CPU in the run above).

Slowest corner: 39.4 min wall.

| corner | wall s | transients |
|---|---:|---:|
| tt | 2340 | 1963 |
| ss | 2178 | 1873 |
| ff | 2362 | 1898 |

Per cell and corner: ngspice CPU seconds of its benches in this run.

| cell | tt CPU s | ss CPU s | ff CPU s |
|---|---:|---:|---:|
| ucf_cfgchain_8 | 1316 | 1306 | 1341 |
| ucf_cfgff_1 | 261 | 199 | 266 |
| ucf_cfglat_1 | 53 | 43 | 52 |
| ucf_lut4_1 | 177 | 149 | 178 |
| ucf_rbuf_1 | 3 | 3 | 5 |
| ucf_rbuf_4 | 7 | 5 | 9 |
| ucf_rmux2_1 | 11 | 13 | 12 |
| ucf_rmux4_1 | 38 | 39 | 39 |
| ucf_rmux8_1 | 263 | 235 | 251 |
| ucf_s2cff_1 | 95 | 90 | 105 |
| ucf_s2cff_2 | 110 | 91 | 100 |
| all cells | 2334 | 2173 | 2358 |

### Before: the benches of commit 5ba9d04 (false-position search, gear numerics)

Command: `ucfg lib --bench --corner tt ucf_cfgff_1 ucf_rmux4_1` (2026-12-17): the cells characterized cold (cache namespace bench20261217103453, nothing reused) at tt with the kit's full grids, one ngspice session, one thread. Wall time of the whole run **3210 s** on 8 cores (load average 6.0 at the start). Transients and simulated time are the figures to compare; CPU and wall seconds depend on the machine's load.

| cell | bench | transients | simulated ns | ngspice CPU s | ngspice wall s |
|---|---|---:|---:|---:|---:|
| ucf_cfgff_1 | delay tables | 7 | 252 | 143.3 | 144.7 |
| ucf_cfgff_1 | constraints | 1086 | 40298 | 2275.8 | 2513.7 |
| ucf_cfgff_1 | min pulse width | 76 | 1116 | 96.0 | 102.3 |
| ucf_cfgff_1 | energy | 1 | 122 | 156.4 | 157.4 |
| ucf_cfgff_1 | pin caps, leakage | 3 | 278 | 147.3 | 152.8 |
| ucf_rmux4_1 | delay tables | 28 | 355 | 127.7 | 129.4 |
| ucf_rmux4_1 | pin caps, leakage | 1 | 12 | 6.2 | 6.2 |
| total | | 1202 | 42434 | 2952.6 | 3206.5 |

### Before that: setup/hold by bisection (commit 67899a2)

Command: `ucfg lib --bench --corner tt ucf_cfgff_1 ucf_rmux4_1` at commit 67899a2 (cache namespace
bench20261217101755), the same machine a quarter of an hour earlier (load average 0.1 at the start, about 5
later); wall time 4171 s.

| cell | bench | transients | simulated ns | ngspice CPU s | ngspice wall s |
|---|---|---:|---:|---:|---:|
| ucf_cfgff_1 | delay tables | 7 | 252 | 142.5 | 146.5 |
| ucf_cfgff_1 | constraints | 1602 | 63991 | 3200.2 | 3410.2 |
| ucf_cfgff_1 | min pulse width | 76 | 1116 | 95.6 | 105.6 |
| ucf_cfgff_1 | energy | 1 | 122 | 156.2 | 187.5 |
| ucf_cfgff_1 | pin caps, leakage | 3 | 278 | 150.2 | 164.7 |
| ucf_rmux4_1 | delay tables | 28 | 355 | 129.7 | 146.2 |
| ucf_rmux4_1 | pin caps, leakage | 1 | 12 | 5.8 | 5.9 |
| total | | 1718 | 66127 | 3880.2 | 4166.7 |

## Changes in the committed Liberty

### SIM_VERSION 6 against SIM_VERSION 5

Command: `.venv/bin/python -m ucfg.char.libdiff --by-kind 2937830:views/lib/FILE.lib views/lib/FILE.lib` per
corner: the committed groups (commit 8701072, the runs above) against the SIM_VERSION 5 ones (commit
2937830), every value compared, the largest difference of each table kind over all cells (ps and % for
times, % of the former value otherwise). Capacitances and leakage
are unchanged to the printed digits at every corner (their decks, but for the passive ramps and step bound,
are the same).

| table | tt | ss | ff | why |
|---|---:|---:|---:|---|
| cell_rise | 0.50 ps; 0.09 % | 0.85 ps; 0.13 % | 0.62 ps; 0.11 % | clock-to-Q decks: the clock falls and D edges are linear ramps (ucf_cfgff_1, ucf_s2cff_1/_2) |
| cell_fall | 0.35 ps; 0.05 % | 0.32 ps; 0.04 % | 0.36 ps; 0.07 % | as cell_rise (ucf_cfglat_1, ucf_cfgff_1, ucf_s2cff_2) |
| rise_transition | 2.12 ps; 0.41 % | 2.41 ps; 0.41 % | 2.07 ps; 0.28 % | as cell_rise; the largest in ps on 584-779 ps edges at 300 fF |
| fall_transition | 1.02 ps; 0.36 % | 1.88 ps; 0.26 % | 2.45 ps; 0.40 % | as cell_rise |
| rise_constraint, fall_constraint | 0.50 ps | 0.50 ps | 0.50 ps | searches closing at half the 1 ps resolution on probes with the 1 ns step bound (ucf_s2cff_1, 16 points cold: within 0.30 ps of the 200 ps bound) |
| rise_power | 0.84 % | 2.11 % | 0.47 % | passive decks (ramps, 1 ns bound); the 2.11 % is ucf_cfgchain_8's CLK rise at ss, -0.612 -> -0.599 fJ, a value near zero; elsewhere ucf_cfglat_1's EN |
| fall_power | 0.05 % | 0.04 % | 0.09 % | as rise_power (ucf_cfglat_1 EN) |

Delays and transitions: the largest difference in ps, then the largest relative one among values over 10 ps
(not always at the same point); each within the issue's 1 %, the energies within its 2 % but for the value
near zero.

### SIM_VERSION 5 against SIM_VERSION 3

Command: `.venv/bin/python -m ucfg.char.libdiff ddb6df2:views/lib/FILE.lib views/lib/FILE.lib` per corner, and
the largest difference of each table kind over all cells (ps for times, % of the former value otherwise),
with the cell and table where it is, and why: the SIM_VERSION 3 groups (commit ddb6df2) against the
SIM_VERSION 5 ones above.

tt:

| table | largest difference | where | why |
|---|---:|---|---|
| capacitance | 7.51 % | ucf_cfgchain_8 CLK capacitance | the chain's passive bench: every bit holds 1 from the operating point; before, the clock edges shifted the mixed state the operating point left (its Miller charge on CLK) |
| cell_fall | 0.70 ps | ucf_rbuf_1 X<-A combinational cell_fall | the 100 ps step bound in delay decks (was 50 ps): within 0.4 % |
| cell_leakage_power | 0.06 % | ucf_cfgchain_8 cell cell_leakage_power | held states from the operating point, 200 ns steps in the hold |
| cell_rise | 1.45 ps | ucf_rmux2_1 X<-A1 combinational cell_rise | the 100 ps step bound: 0.31 % (465.0 against 466.4 ps at 300 fF) |
| fall_constraint | 3.36 ps | ucf_cfgff_1 SI<-CLK setup_rising fall_constraint | probes from the held value: the former probes' first edge switched Q where the operating point held the other value (setup_fall at 1.3-2.5 ns clock slews; reports/characterizer.md, "Initial state") |
| fall_power | 33.02 % | ucf_cfgchain_8 CLK<-- internal_power fall_power | as capacitance: the clock edges no longer shift bits |
| fall_transition | 2.98 ps | ucf_rmux8_1 X<-A0 combinational fall_transition | the 100 ps step bound: 0.54 % |
| rise_constraint | 2.00 ps | ucf_cfgff_1 CLK<-CLK min_pulse_width rise_constraint | probes from the held value (a 1 ps bisection: one resolution step each way) |
| rise_power | 106.56 % | ucf_cfgchain_8 CLK<-- internal_power rise_power | as capacitance |
| rise_transition | 3.24 ps | ucf_cfglat_1 Q<-D combinational rise_transition | the 100 ps step bound: under 0.71 % |

ss:

| table | largest difference | where | why |
|---|---:|---|---|
| capacitance | 11.66 % | ucf_cfgchain_8 CLK capacitance | as at tt |
| cell_fall | 0.63 ps | ucf_rmux2_1 X<-A0 combinational cell_fall | as at tt |
| cell_leakage_power | 0.00 % | ucf_cfgchain_8 cell cell_leakage_power | as at tt |
| cell_rise | 1.02 ps | ucf_cfgff_1 Q<-CLK rising_edge cell_rise | the 100 ps step bound: 0.09 % |
| fall_constraint | 3.79 ps | ucf_cfgchain_8 SI<-CLK setup_rising fall_constraint | as at tt |
| fall_power | 34.37 % | ucf_cfgchain_8 CLK<-- internal_power fall_power | as at tt |
| fall_transition | 2.95 ps | ucf_rmux8_1 X<-A7 combinational fall_transition | the 100 ps step bound: 0.52 % |
| rise_constraint | 0.50 ps | ucf_cfgchain_8 SI<-CLK hold_rising rise_constraint | the search's resolution |
| rise_power | 96.31 % | ucf_cfgchain_8 CLK<-- internal_power rise_power | as at tt |
| rise_transition | 3.00 ps | ucf_cfglat_1 Q<-EN rising_edge rise_transition | the 100 ps step bound: under 0.76 % |

ff:

| table | largest difference | where | why |
|---|---:|---|---|
| capacitance | 12.56 % | ucf_cfgchain_8 CLK capacitance | as at tt |
| cell_fall | 0.98 ps | ucf_rmux2_1 X<-A1 combinational cell_fall | as at tt |
| cell_leakage_power | 0.01 % | ucf_cfglat_1 cell cell_leakage_power | as at tt |
| cell_rise | 1.36 ps | ucf_rmux2_1 X<-A1 combinational cell_rise | the 100 ps step bound: 0.32 % |
| fall_constraint | 3.51 ps | ucf_cfgff_1 SI<-CLK setup_rising fall_constraint | as at tt |
| fall_power | 66.06 % | ucf_cfgchain_8 CLK<-- internal_power fall_power | as at tt |
| fall_transition | 3.33 ps | ucf_cfgff_1 Q<-CLK rising_edge fall_transition | the 100 ps step bound: under 0.55 % |
| rise_constraint | 1.00 ps | ucf_cfgff_1 CLK<-CLK min_pulse_width rise_constraint | the bisection's resolution |
| rise_power | 2520.99 % | ucf_cfgchain_8 CLK<-- internal_power rise_power | as at tt (a value near zero: the rising clock edge's own energy, without the bits' shifting) |
| rise_transition | 4.11 ps | ucf_cfglat_1 Q<-EN rising_edge rise_transition | the 100 ps step bound: 0.85 % |

Delays and transitions that moved by more than 1 ps moved by at most 0.85 % of their value. The SIM_VERSION 3
groups' changes against the benches before them: commit ddb6df2's reports/lib_timing.md.

## User commands

Command: `python -m ucfg.char.usertime` (`make time-commands`), 2026-12-18: a fresh clone of HEAD, `make setup`, then the commands in this order in it, as typed in a shell (make's UCFG_JOBS not passed on; the first signs off and extracts the cells the others use), wall time each; 8 cores, load average 1.1 at the end.

- `ucfg build ucf_cfgff_1 ucf_rmux4_1`: 0.6 min
- `ucfg char ucf_cfgff_1 --arcs clk_q,setup,hold --vdd 1.2`: 0.2 min
- `ucfg setup-drift ucf_cfgff_1 --fclk 100e6 --step 0.5p`: 0.6 min
- `ucfg compare ucf_cfgff_1 sg13g2_dfrbp_1`: 0.7 min
- `ucfg energy ucf_cfgchain_8 --alpha 0.1,1 --idle`: 4.0 min
