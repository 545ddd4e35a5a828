# `make lib` wall time

Command: `UCFG_CACHE_NS=cold ucfg lib --corner tt,ss,ff` (9 cells, the kit's full grids: 7x7 delay/transition/power, 4x4 setup/hold, 4 min_pulse_width, bisection to 1 ps). One ngspice session (one `ngspice -p` process) per corner, 3 corners at a time (UCFG_JOBS=3, at most nproc//2 = 4), 8 cores, shared machine. Total wall time **1928 s** (cache namespace 'cold': nothing was cached, every bench ran).

Inside a corner's session the decks of all its cells run one after the other (the cells' Python threads queue for it), so a corner's wall time is about the sum of its cells' ngspice times. Constraint and pulse-width bisections load their one-copy circuit once per cell and corner and `alter` the CLK/D sources per probe (no parse or model set-up per probe).

| corner | wall s |
|---|---:|
| tt | 1910 |
| ss | 1908 |
| ff | 1928 |

Per cell and corner: ngspice seconds of its benches in this run (its share of the corner's session; every bench ran, none came from the cache).

| cell | tt ngspice s | ss ngspice s | ff ngspice s |
|---|---:|---:|---:|
| ucf_cfgff_1 | 842 | 828 | 860 |
| ucf_cfglat_1 | 102 | 120 | 99 |
| ucf_rbuf_1 | 5 | 4 | 4 |
| ucf_rbuf_4 | 7 | 5 | 4 |
| ucf_rmux2_1 | 16 | 13 | 11 |
| ucf_rmux4_1 | 44 | 46 | 36 |
| ucf_rmux8_1 | 202 | 224 | 225 |
| ucf_s2cff_1 | 334 | 320 | 328 |
| ucf_s2cff_2 | 355 | 344 | 355 |
| sum | 1907 | 1904 | 1922 |
