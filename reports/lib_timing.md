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
