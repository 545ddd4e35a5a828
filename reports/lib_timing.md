# `make lib` cost

Command: `ucfg lib --corner ss,ff ucf_cfgchain_8` (1 cells, the kit's full grids, bisection to 1 ps). This run took some results from the cache (build/CELL/sim), so its wall time says nothing; the table gives, per cell and corner, the ngspice seconds of every bench the Liberty uses, as measured when that bench ran (one corner's session runs its benches one after the other, so a cold corner's wall time is about its column's sum). The runs shared a 8-core machine with other ngspice processes, which stretches these seconds.

| cell | ss ngspice s | ff ngspice s |
|---|---:|---:|
| ucf_cfgchain_8 | 26587 | 42898 |
| sum | 26587 | 42898 |
