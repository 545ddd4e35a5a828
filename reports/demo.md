# Demonstrator: the ucfg eFPGA tile, placed, routed, signed off and simulated

Written by `make demo` (`demo/flow.py`, report step `demo/demo_report.py`) from the files under `build/demo/`. Tile architecture and bit map: `demo/tile/README.md`. Corner tt (mos_tt, 1.20 V, 25 C) for every simulation.

## Physical

Tiles routed: `ucfg_tile` and `ucfg_tile_kit` (`demo/tile/`; `demo/tile/README.md` says which variant `make demo` picks and why). Command for every number in this section: `.venv/bin/python demo/flow.py views orfs fill drc lvs report` (parsed from `build/demo/orfs/TOP/` logs, `build/demo/TOP.v` and the DRC/LVS run directories).

| | ucfg_tile | ucfg_tile_kit |
|---|---|---|
| die (6_final.def DIEAREA; the block's GDS extent) | 178.33 x 82.08 um = 14637 um² | 187.60 x 84.40 um = 15834 um² |
| core (placement rows; the rest of the die is the fill margin) | 127.68 x 30.24 um = 3861 um² | 136.80 x 30.24 um = 4137 um² |
| cell area (netlist instances x LEF size) | 2467.6 um² | 3022.8 um² |
| config memory cell area (26 bits + 2 latches) | 1569.5 um² | 1901.5 um² |
| instances (no fill) | 37 | 117 |
| routed wire length | 2886.0 um | 3326.0 um |
| vias | 392 | 722 |
| detailed-route violations (OpenROAD) | 0 | 0 |
| kit DRC (run_drc.py, density on) | clean | clean |
| kit LVS (run_lvs.py deep) | match | match |

### Global densities after fill (kit DRC density log, chip area = the block's extent)

| layer | ucfg_tile | ucfg_tile_kit | kit minimum |
|---|---|---|---|
| Activ | 38.17 % | 40.78 % | 35 % |
| GatPoly | 23.85 % | 23.80 % | 15 % |
| Metal1 | 46.19 % | 46.95 % | 35 % |
| Metal2 | 42.80 % | 41.72 % | 35 % |
| Metal3 | 42.35 % | 42.82 % | 35 % |
| Metal4 | 44.66 % | 46.06 % | 35 % |
| Metal5 | 46.88 % | 47.47 % | 35 % |
| TopMetal1 | 27.94 % | 26.89 % | 25 % |
| TopMetal2 | 32.40 % | 31.28 % | 25 % |

### Cell count by type

| cell | ucfg_tile | ucfg_tile_kit |
|---|---|---|
| sg13g2_buf_1 | 15 | 19 |
| sg13g2_buf_4 | 6 | 8 |
| sg13g2_dfrbp_1 | 0 | 26 |
| sg13g2_dlhq_1 | 0 | 2 |
| sg13g2_inv_1 | 0 | 2 |
| sg13g2_inv_16 | 1 | 0 |
| sg13g2_mux2_1 | 0 | 26 |
| sg13g2_tiehi | 0 | 26 |
| ucf_cfgchain_8 | 3 | 0 |
| ucf_cfgff_1 | 2 | 0 |
| ucf_cfglat_1 | 2 | 0 |
| ucf_lut4_1 | 1 | 1 |
| ucf_rmux2_1 | 1 | 1 |
| ucf_rmux4_1 | 3 | 3 |
| ucf_rmux8_1 | 1 | 1 |
| ucf_s2cff_1 | 1 | 1 |
| ucf_s2cff_2 | 1 | 1 |

## Bitstream tests

Every configuration in `tests/cases/` is shifted in through the configuration chain (CSE = 1, 26 CCLK cycles), the output selects are loaded (CLOAD), then 24 user-clock vectors are checked against the reference model in `ucfg/bitstream.py` while CCLK keeps running with CSE = 0 (the chain must hold).

In ngspice the schedule is shortened (`demo/flow.py` SPICE_PERIOD, SPICE_NVEC): the whole 26-bit shift, CLOAD and the CSO check, then the first 16 vectors, at a 5 ns clock. Command: `.venv/bin/python demo/flow.py icarus pex spice`.

| case | Icarus, RTL tiles (make test) | Icarus, routed ucfg_tile.v | Icarus, routed ucfg_tile_kit.v | ngspice, extracted ucfg_tile | ngspice time simulated / wall |
|---|---|---|---|---|---|
| and4_comb | pass (`make test`) | pass (49 checks) | pass (49 checks) | pass (33 checks) | 222 ns / 220 s |
| mux_pipe2 | pass (`make test`) | pass (48 checks) | pass (48 checks) | pass (32 checks) | 222 ns / 242 s |
| route_i3 | pass (`make test`) | pass (49 checks) | pass (49 checks) | pass (33 checks) | 222 ns / 217 s |
| xor4_reg | pass (`make test`) | pass (49 checks) | pass (49 checks) | pass (33 checks) | 222 ns / 217 s |

## Configuration-chain clock energy

Extracted tile (Magic, parasitic C) in ngspice at tt; the chain holds (CSE = 0), every input but CCLK is static at 0, CCLK runs at 100 MHz for 10 measured cycles. CCLK is driven by a bench driver (two inverters of sg13g2_buf_1's sizes) on its own supply VCLKDRV, the other inputs by the same driver on VDRV. Energy per cycle = (supply energy with CCLK running - the same with CCLK stopped) / cycles, so leakage is taken out; the tile's own supply includes the clock tree the flow built (CTS buffers). Per bit = / 26 chain bits.

Command: `.venv/bin/python demo/flow.py pex energy` (decks and logs in `build/demo/spice/`).

| per CCLK cycle | ucfg_tile | ucfg_tile_kit | ours / kit |
|---|---|---|---|
| tile supply VDD (cells + clock tree) | 728.01 fJ | 1304.83 fJ | 0.56 |
| CCLK pin (driver supply) | 21.09 fJ | 29.81 fJ | 0.71 |
| total | 749.10 fJ | 1334.64 fJ | 0.56 |
| **total per configuration bit** | 28.81 fJ | 51.33 fJ | 0.56 |
| static power, whole tile (CCLK stopped) | 16.10 nW | 29.32 nW | 0.55 |

## Commands

```sh
make demo                               # all steps below, in order
.venv/bin/python demo/flow.py views orfs fill drc lvs icarus pex spice energy report publish
```

| step | what | wall time (s) |
|---|---|---|
| views | cell LEF/GDS/Liberty for the flow (`ucfg build` for a cell without views) | 0.0 |
| orfs | `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=demo/orfs/config.mk` for both tiles | 955.9 |
| fill | the kit's filler macros on the routed block (Activ/GatPoly, Metal1-5, TopMetal1-2) | 7.9 |
| drc | `$PYTHON_EXE run_drc.py --path=build/demo/TOP.gds --topcell=TOP --mp=N` (density on) | 103.6 |
| lvs | `$PYTHON_EXE run_lvs.py --layout=... --netlist=build/demo/lvs/TOP.cdl --run_mode=deep` | 21.7 |
| icarus | bitstream benches on the routed netlists `build/demo/TOP.v` | 0.5 |
| pex | Magic `extract all`, `ext2spice` with C (ucfg/pex.py), routed block before fill | 76.6 |
| spice | ngspice bitstream run per case on the extracted ucfg_tile | 458.4 |
| energy | ngspice clock-energy runs, both tiles | 64.4 |
| report | this file | 0.0 |
| publish | build/demo/ucfg_tile.gds / .v (and _kit): the signed-off blocks under the tile's name | 0.1 |

Sum of the step times of the last run: 28.2 min on 4 cores.

DRC command (ucfg_tile): `/opt/eda/bin/python3 /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=/work/main/build/demo/ucfg_tile.gds --topcell=ucfg_tile --run_dir=/work/main/build/demo/drc/ucfg_tile --mp=4`  
LVS command (ucfg_tile): `/opt/eda/bin/python3 /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=/work/main/build/demo/ucfg_tile.gds --netlist=/work/main/build/demo/lvs/ucfg_tile.cdl --topcell=ucfg_tile --run_mode=deep --run_dir=/work/main/build/demo/lvs/ucfg_tile`  
DRC command (ucfg_tile_kit): `/opt/eda/bin/python3 /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=/work/main/build/demo/ucfg_tile_kit.gds --topcell=ucfg_tile_kit --run_dir=/work/main/build/demo/drc/ucfg_tile_kit --mp=4`  
LVS command (ucfg_tile_kit): `/opt/eda/bin/python3 /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=/work/main/build/demo/ucfg_tile_kit.gds --netlist=/work/main/build/demo/lvs/ucfg_tile_kit.cdl --topcell=ucfg_tile_kit --run_mode=deep --run_dir=/work/main/build/demo/lvs/ucfg_tile_kit`  

