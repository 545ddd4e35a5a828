# `make lib` cost

Command: `ucfg lib --corner tt,ss,ff` (11 cells, the kit's full grids, bisection to 1 ps). This run took some results from the cache (build/CELL/sim), so its wall time says nothing; the table gives, per cell and corner, the ngspice seconds of every bench the Liberty uses, as measured when that bench ran (one corner's session runs its benches one after the other, so a cold corner's wall time is about its column's sum). The runs shared a 8-core machine with other ngspice processes, which stretches these seconds.

| cell | tt ngspice s | ss ngspice s | ff ngspice s |
|---|---:|---:|---:|
| ucf_cfgchain_8 | 15118 | 26587 | 42898 |
| ucf_cfgff_1 | 16225 | 2995 | 2637 |
| ucf_cfglat_1 | 247 | 314 | 291 |
| ucf_lut4_1 | 782 | 626 | 269 |
| ucf_rbuf_1 | 4 | 4 | 4 |
| ucf_rbuf_4 | 10 | 11 | 11 |
| ucf_rmux2_1 | 15 | 61 | 41 |
| ucf_rmux4_1 | 59 | 282 | 64 |
| ucf_rmux8_1 | 1073 | 987 | 352 |
| ucf_s2cff_1 | 2057 | 659 | 592 |
| ucf_s2cff_2 | 6665 | 1215 | 1019 |
| sum | 42256 | 33741 | 48179 |

## Benchmark (`make bench-lib`)

Command: `ucfg lib --bench --corner tt ucf_cfgff_1 ucf_rmux4_1` (2026-12-17): the cells characterized cold (cache namespace bench20261217154009, nothing reused) at tt with the kit's full grids, one ngspice session, one thread. Wall time of the whole run **484 s** on 8 cores (load average 3.6 at the start). Transients and simulated time are the figures to compare; CPU and wall seconds depend on the machine's load.

| cell | bench | transients | simulated ns | ngspice CPU s | ngspice wall s |
|---|---|---:|---:|---:|---:|
| ucf_cfgff_1 | delay tables | 7 | 1098 | 30.9 | 30.9 |
| ucf_cfgff_1 | constraints | 821 | 33216 | 367.5 | 367.7 |
| ucf_cfgff_1 | min pulse width | 57 | 966 | 24.0 | 24.0 |
| ucf_cfgff_1 | leakage | 1 | 20010 | 6.1 | 6.1 |
| ucf_cfgff_1 | pin caps | 15 | 1815 | 19.5 | 19.5 |
| ucf_rmux4_1 | delay tables | 28 | 1569 | 31.2 | 31.2 |
| ucf_rmux4_1 | leakage, static pin caps | 1 | 20014 | 2.3 | 2.3 |
| total | | 930 | 78688 | 481.6 | 481.9 |

Against the session-8 benches (below, the same command): ngspice CPU 2953 -> 482 s (0.16x; 0.12x of the
bisection's 3880 s). Constraints 1086 -> 821 transients and 2276 -> 368 CPU s: a probe costs 0.45 s instead of
2.1 s (trapezoidal integration, a 200 ps step bound instead of 20 ps); delay tables 143 -> 31 s (a deck per load,
the slews in turn); the energy deck (156 s), which the Liberty used only for its leakage, became a leakage deck
(6 s); pin caps 147 -> 20 s (a deck per slew). Simulated time grew (the leakage deck holds each state 20 us, at
steps of up to 50 ns). Values: the numerics moved the tables (reports/characterizer.md, "Numerics"); the new
decks against the former ones at the same numerics: `tests/test_char_equal.py`.

### Before: the session-8 benches (commit 5ba9d04, false-position search, gear numerics)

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
