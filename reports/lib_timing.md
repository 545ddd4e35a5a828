# `make lib` cost

Command: `ucfg lib --corner tt,ss,ff` (11 cells, the kit's full grids: 7x7 delay/transition/power, 4x4 setup/hold, 4 min_pulse_width, searches to 1 ps). One ngspice session (one `ngspice -p` process, one thread) per corner, 3 corners at a time (UCFG_JOBS=3), 8 cores, load average 1.5 at the end. Whole run **4442 s**; benches cached from earlier runs are not counted below.

Inside a corner's session the decks of all its cells run one after the other, so a corner's wall time is about the sum of its cells' ngspice times.

Slowest corner wall time: **74.0 min**

| corner | wall s | transients |
|---|---:|---:|
| tt | 4442 | 3029 |
| ss | 4024 | 2919 |
| ff | 4397 | 3073 |

Per cell and corner: ngspice CPU seconds of its benches in this run.

| cell | tt CPU s | ss CPU s | ff CPU s |
|---|---:|---:|---:|
| ucf_cfgchain_8 | 2908 | 2692 | 2978 |
| ucf_cfgff_1 | 577 | 472 | 486 |
| ucf_cfglat_1 | 70 | 74 | 80 |
| ucf_lut4_1 | 172 | 176 | 193 |
| ucf_rbuf_1 | 4 | 5 | 4 |
| ucf_rbuf_4 | 7 | 6 | 8 |
| ucf_rmux2_1 | 13 | 13 | 13 |
| ucf_rmux4_1 | 41 | 41 | 47 |
| ucf_rmux8_1 | 262 | 236 | 252 |
| ucf_s2cff_1 | 166 | 151 | 149 |
| ucf_s2cff_2 | 213 | 149 | 180 |
| sum | 4433 | 4015 | 4390 |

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

## Changes in the committed Liberty

Command: `python -m ucfg.char.libdiff 347d1d1:views/lib/FILE.lib views/lib/FILE.lib` per corner: the groups of the former benches (commit 347d1d1) against these, the largest difference of each table kind over all cells (ps for times, fJ for internal power, % of the former value otherwise), with the cell and table where it is, and why. Every group now records its inputs key (SIM_VERSION 3).

tt:

| table | largest difference | where | why |
|---|---:|---|---|
| capacitance | 1.79 % | ucf_rmux8_1 A4 capacitance | pin charge from charge meters; the falling clock edge measured a cycle after the capture |
| cell_fall | 187.65 ps | ucf_cfglat_1 Q<-D combinational cell_fall | settled edges: the former 10 kOhm windows cut off slow edges (ucf_cfglat_1 D->Q at 300 fF was not monotonic in slew); numerics |
| cell_leakage_power | 66.71 % | ucf_cfgchain_8 cell cell_leakage_power | leakage held 20 us (the former read ~100 ns after the last edge: 1.4-4x high) |
| cell_rise | 15.26 ps | ucf_rmux8_1 X<-A0 combinational cell_rise | numerics (the former gear benches: ~1 % on delays) and settled edges at large loads |
| fall_constraint | 4.24 ps | ucf_cfglat_1 D<-EN hold_falling fall_constraint | as rise_constraint |
| fall_power | 15.43 fJ | ucf_cfgchain_8 Q7<-CLK internal_power fall_power | as rise_power |
| fall_transition | 7.01 ps | ucf_s2cff_1 Q<-CLK rising_edge fall_transition | numerics: as rise_transition |
| rise_constraint | 5.02 ps | ucf_cfgchain_8 SI<-CLK setup_rising rise_constraint | numerics (the former setup ~2 ps early at fast slews, up to 1 % at the slowest) and each search's 0.5-1 ps resolution |
| rise_power | 40.96 fJ | ucf_cfglat_1 Q<-D internal_power rise_power | settled edges (a 300 fF edge's last charge was cut off), charge meters |
| rise_transition | 8.17 ps | ucf_cfgchain_8 SO<-CLK rising_edge rise_transition | numerics: the former gear benches read fast edges up to 22 % off (1 fF) |

ss:

| table | largest difference | where | why |
|---|---:|---|---|
| capacitance | 1.87 % | ucf_rmux8_1 A2 capacitance | pin charge from charge meters; the falling clock edge measured a cycle after the capture |
| cell_fall | 644.81 ps | ucf_cfglat_1 Q<-D combinational cell_fall | settled edges: the former 10 kOhm windows cut off slow edges (ucf_cfglat_1 D->Q at 300 fF was not monotonic in slew); numerics |
| cell_leakage_power | 26.69 % | ucf_cfgchain_8 cell cell_leakage_power | leakage held 20 us (the former read ~100 ns after the last edge: 1.4-4x high) |
| cell_rise | 28.74 ps | ucf_rmux8_1 X<-A0 combinational cell_rise | numerics (the former gear benches: ~1 % on delays) and settled edges at large loads |
| fall_constraint | 3.72 ps | ucf_cfglat_1 D<-EN setup_falling fall_constraint | as rise_constraint |
| fall_power | 40.67 fJ | ucf_cfglat_1 Q<-D internal_power fall_power | as rise_power |
| fall_transition | 13.53 ps | ucf_lut4_1 X<-I1 combinational fall_transition | numerics: as rise_transition |
| rise_constraint | 2.95 ps | ucf_cfgff_1 SI<-CLK setup_rising rise_constraint | numerics (the former setup ~2 ps early at fast slews, up to 1 % at the slowest) and each search's 0.5-1 ps resolution |
| rise_power | 90.15 fJ | ucf_cfglat_1 Q<-D internal_power rise_power | settled edges (a 300 fF edge's last charge was cut off), charge meters |
| rise_transition | 32.29 ps | ucf_lut4_1 X<-I1 combinational rise_transition | numerics: the former gear benches read fast edges up to 22 % off (1 fF) |

ff:

| table | largest difference | where | why |
|---|---:|---|---|
| capacitance | 2.07 % | ucf_lut4_1 C2 capacitance | pin charge from charge meters; the falling clock edge measured a cycle after the capture |
| cell_fall | 14.60 ps | ucf_cfglat_1 Q<-D combinational cell_fall | settled edges: the former 10 kOhm windows cut off slow edges (ucf_cfglat_1 D->Q at 300 fF was not monotonic in slew); numerics |
| cell_leakage_power | 44.22 % | ucf_cfgchain_8 cell cell_leakage_power | leakage held 20 us (the former read ~100 ns after the last edge: 1.4-4x high) |
| cell_rise | 8.78 ps | ucf_rmux8_1 X<-A0 combinational cell_rise | numerics (the former gear benches: ~1 % on delays) and settled edges at large loads |
| fall_constraint | 6.60 ps | ucf_cfgff_1 SI<-CLK setup_rising fall_constraint | as rise_constraint |
| fall_power | 19.69 fJ | ucf_cfgchain_8 CLK<-- internal_power fall_power | as rise_power |
| fall_transition | 5.63 ps | ucf_cfglat_1 Q<-EN rising_edge fall_transition | numerics: as rise_transition |
| rise_constraint | 10.93 ps | ucf_cfglat_1 D<-EN setup_falling rise_constraint | numerics (the former setup ~2 ps early at fast slews, up to 1 % at the slowest) and each search's 0.5-1 ps resolution |
| rise_power | 6.12 fJ | ucf_cfglat_1 Q<-D internal_power rise_power | settled edges (a 300 fF edge's last charge was cut off), charge meters |
| rise_transition | 5.04 ps | ucf_cfgchain_8 SO<-CLK rising_edge rise_transition | numerics: the former gear benches read fast edges up to 22 % off (1 fF) |

## User commands

Command: `python -m ucfg.char.usertime` (`make time-commands`), 2026-12-17: a fresh clone of HEAD, `make setup`, then the commands in this order in it (the first signs off and extracts the cells the others use), wall time each; 8 cores, load average 2.0 at the end.

- `ucfg build ucf_cfgff_1 ucf_rmux4_1`: 0.8 min
- `ucfg char ucf_cfgff_1 --arcs clk_q,setup,hold --vdd 1.2`: 0.3 min
- `ucfg setup-drift ucf_cfgff_1 --fclk 100e6 --step 0.5p`: 21.6 min
- `ucfg compare ucf_cfgff_1 sg13g2_dfrbp_1`: 0.8 min
- `ucfg energy ucf_cfgchain_8 --alpha 0.1,1 --idle`: 4.6 min
