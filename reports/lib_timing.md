# `make lib` cost

Command: `ucfg lib --corner ss,ff ucf_cfgff_1 ucf_cfglat_1 ucf_lut4_1 ucf_rbuf_1 ucf_rbuf_4 ucf_rmux2_1 ucf_rmux4_1 ucf_rmux8_1 ucf_s2cff_1 ucf_s2cff_2` (10 cells, the kit's full grids, bisection to 1 ps). This run took some results from the cache (build/CELL/sim), so its wall time says nothing; the table gives, per cell and corner, the ngspice seconds of every bench the Liberty uses, as measured when that bench ran (one corner's session runs its benches one after the other, so a cold corner's wall time is about its column's sum). The runs shared a 8-core machine with other ngspice processes, which stretches these seconds.

| cell | ss ngspice s | ff ngspice s |
|---|---:|---:|
| ucf_cfgff_1 | 2995 | 2637 |
| ucf_cfglat_1 | 314 | 291 |
| ucf_lut4_1 | 626 | 269 |
| ucf_rbuf_1 | 4 | 4 |
| ucf_rbuf_4 | 11 | 11 |
| ucf_rmux2_1 | 61 | 41 |
| ucf_rmux4_1 | 282 | 64 |
| ucf_rmux8_1 | 987 | 352 |
| ucf_s2cff_1 | 659 | 592 |
| ucf_s2cff_2 | 1215 | 1019 |
| sum | 7154 | 5281 |
