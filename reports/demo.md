# Demonstrator: the ucfg eFPGA tile, placed, routed, signed off and simulated

Written by `make demo` (`demo/flow.py`, report step `demo/demo_report.py`) from the files under `build/demo/`. Tile architecture and bit map: `demo/tile/README.md`. Corner tt (mos_tt, 1.20 V, 25 C) for every simulation.

**Tile variant: `ucfg_tile_v0`** (`demo/tile/ucfg_tile_v0.v`, same ports, bit order and bitstreams as `ucfg_tile.v`): ucf_cfgchain_8 and ucf_lut4_1 have no layout yet, so its 26 chain bits are ucf_cfgff_1 and its LUT4 is a tree of ucf_rmux4_1; its rmux8 is ucf_rmux4_1 x 2 + ucf_rmux2_1 because ucf_rmux8_1's A3/A4 pins have no router access point (`[ERROR DRT-0073]`, reported to the cell owner). `make demo` switches to `ucfg_tile.v` when cells/ucf_cfgchain_8/layout.py and cells/ucf_lut4_1/layout.py exist. The kit-cell variant `ucfg_tile_v0_kit` differs only in its configuration memory (sg13g2_mux2_1 + sg13g2_dfrbp_1 per bit, sg13g2_dlhq_1 latches). `build/demo/ucfg_tile.gds` / `.v` are these blocks with the top cell / module renamed (step `publish`).

## Physical

Tiles routed: `ucfg_tile_v0` and `ucfg_tile_v0_kit` (`demo/tile/`; `demo/tile/README.md` says which variant `make demo` picks and why). Command for every number in this section: `.venv/bin/python demo/flow.py views orfs fill drc lvs report` (parsed from `build/demo/orfs/TOP/` logs, `build/demo/TOP.v` and the DRC/LVS run directories).

| | ucfg_tile_v0 | ucfg_tile_v0_kit |
|---|---|---|
| die (6_final.def DIEAREA; the block's GDS extent) | 114.58 x 114.58 um = 13127 um² | 118.69 x 118.69 um = 14086 um² |
| core (placement rows; the rest of the die is the fill margin) | 63.84 x 60.48 um = 3861 um² | 68.16 x 64.26 um = 4380 um² |
| cell area (netlist instances x LEF size) | 2523.8 um² | 2962.9 um² |
| config memory cell area (26 bits + 2 latches) | 1607.6 um² | 1901.5 um² |
| instances (no fill) | 71 | 122 |
| routed wire length | 2693.0 um | 2977.0 um |
| vias | 614 | 645 |
| detailed-route violations (OpenROAD) | 0 | 0 |
| kit DRC (run_drc.py, density on) | clean | clean |
| kit LVS (run_lvs.py deep) | match | match |

### Global densities after fill (kit DRC density log, chip area = the block's extent)

| layer | ucfg_tile_v0 | ucfg_tile_v0_kit | kit minimum |
|---|---|---|---|
| Activ | 36.34 % | 40.45 % | 35 % |
| GatPoly | 22.52 % | 23.73 % | 15 % |
| Metal1 | 45.70 % | 45.38 % | 35 % |
| Metal2 | 40.84 % | 39.91 % | 35 % |
| Metal3 | 40.69 % | 39.00 % | 35 % |
| Metal4 | 43.85 % | 45.50 % | 35 % |
| Metal5 | 46.86 % | 45.69 % | 35 % |
| TopMetal1 | 30.54 % | 29.48 % | 25 % |
| TopMetal2 | 30.03 % | 33.36 % | 25 % |

### Cell count by type

| cell | ucfg_tile_v0 | ucfg_tile_v0_kit |
|---|---|---|
| sg13g2_buf_1 | 19 | 18 |
| sg13g2_buf_2 | 8 | 8 |
| sg13g2_buf_8 | 2 | 0 |
| sg13g2_dfrbp_1 | 0 | 26 |
| sg13g2_dlhq_1 | 0 | 2 |
| sg13g2_inv_1 | 0 | 2 |
| sg13g2_mux2_1 | 0 | 26 |
| sg13g2_tiehi | 0 | 26 |
| ucf_cfgff_1 | 26 | 0 |
| ucf_cfglat_1 | 2 | 0 |
| ucf_rmux2_1 | 2 | 2 |
| ucf_rmux4_1 | 10 | 10 |
| ucf_s2cff_1 | 1 | 1 |
| ucf_s2cff_2 | 1 | 1 |

## Bitstream tests

Every configuration in `tests/cases/` is shifted in through the configuration chain (CSE = 1, 26 CCLK cycles), the output selects are loaded (CLOAD), then 24 user-clock vectors are checked against the reference model in `ucfg/bitstream.py` while CCLK keeps running with CSE = 0 (the chain must hold).

In ngspice the schedule is shortened (`demo/flow.py` SPICE_PERIOD, SPICE_NVEC): the whole 26-bit shift, CLOAD and the CSO check, then the first 16 vectors, at a 5 ns clock. Command: `.venv/bin/python demo/flow.py icarus pex spice`.

| case | Icarus, RTL tiles (make test) | Icarus, routed ucfg_tile_v0.v | Icarus, routed ucfg_tile_v0_kit.v | ngspice, extracted ucfg_tile_v0 | ngspice time simulated / wall |
|---|---|---|---|---|---|
| and4_comb | pass (`make test`) | pass (49 checks) | pass (49 checks) | pass (33 checks) | 222 ns / 248 s |
| mux_pipe2 | pass (`make test`) | pass (48 checks) | pass (48 checks) | pass (32 checks) | 222 ns / 282 s |
| route_i3 | pass (`make test`) | pass (49 checks) | pass (49 checks) | pass (33 checks) | 222 ns / 296 s |
| xor4_reg | pass (`make test`) | pass (49 checks) | pass (49 checks) | pass (33 checks) | 222 ns / 308 s |

## Configuration-chain clock energy

Extracted tile (Magic, parasitic C) in ngspice at tt; the chain holds (CSE = 0), every input but CCLK is static at 0, CCLK runs at 100 MHz for 10 measured cycles. CCLK is driven by a bench driver (two inverters of sg13g2_buf_1's sizes) on its own supply VCLKDRV, the other inputs by the same driver on VDRV. Energy per cycle = (supply energy with CCLK running - the same with CCLK stopped) / cycles, so leakage is taken out; the tile's own supply includes the clock tree the flow built (CTS buffers). Per bit = / 26 chain bits.

Command: `.venv/bin/python demo/flow.py pex energy` (decks and logs in `build/demo/spice/`).

| per CCLK cycle | ucfg_tile_v0 | ucfg_tile_v0_kit | ours / kit |
|---|---|---|---|
| tile supply VDD (cells + clock tree) | 714.27 fJ | 1165.89 fJ | 0.61 |
| CCLK pin (driver supply) | 22.82 fJ | 23.84 fJ | 0.96 |
| total | 737.09 fJ | 1189.73 fJ | 0.62 |
| **total per configuration bit** | 28.35 fJ | 45.76 fJ | 0.62 |
| static power, whole tile (CCLK stopped) | 18.10 nW | 28.14 nW | 0.64 |

## Commands

```sh
make demo                               # all steps below, in order
.venv/bin/python demo/flow.py views orfs fill drc lvs icarus pex spice energy report publish
```

| step | what | wall time (s) |
|---|---|---|
| views | cell LEF/GDS/Liberty for the flow (`ucfg build` for a cell without views) | 0.0 |
| orfs | `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=demo/orfs/config.mk` for both tiles | 413.3 |
| fill | the kit's filler macros on the routed block (Activ/GatPoly, Metal1-5, TopMetal1-2) | 10.5 |
| drc | `$PYTHON_EXE run_drc.py --path=build/demo/TOP.gds --topcell=TOP --mp=N` (density on) | 127.0 |
| lvs | `$PYTHON_EXE run_lvs.py --layout=... --netlist=build/demo/lvs/TOP.cdl --run_mode=deep` | 24.8 |
| icarus | bitstream benches on the routed netlists `build/demo/TOP.v` | 0.6 |
| pex | Magic `extract all`, `ext2spice` with C (ucfg/pex.py), routed block before fill | 118.2 |
| spice | ngspice bitstream run per case on the extracted ucfg_tile | 590.3 |
| energy | ngspice clock-energy runs, both tiles | 117.1 |
| report | this file | 0.0 |
| publish | build/demo/ucfg_tile.gds / .v (and _kit): the signed-off blocks under the tile's name | 0.2 |

Sum of the step times of the last run: 23.4 min on 4 cores.

DRC command (ucfg_tile_v0): `/opt/eda/bin/python3 /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=/work/main/build/demo/ucfg_tile_v0.gds --topcell=ucfg_tile_v0 --run_dir=/work/main/build/demo/drc/ucfg_tile_v0 --mp=4`  
LVS command (ucfg_tile_v0): `/opt/eda/bin/python3 /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=/work/main/build/demo/ucfg_tile_v0.gds --netlist=/work/main/build/demo/lvs/ucfg_tile_v0.cdl --topcell=ucfg_tile_v0 --run_mode=deep --run_dir=/work/main/build/demo/lvs/ucfg_tile_v0`  
DRC command (ucfg_tile_v0_kit): `/opt/eda/bin/python3 /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=/work/main/build/demo/ucfg_tile_v0_kit.gds --topcell=ucfg_tile_v0_kit --run_dir=/work/main/build/demo/drc/ucfg_tile_v0_kit --mp=4`  
LVS command (ucfg_tile_v0_kit): `/opt/eda/bin/python3 /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=/work/main/build/demo/ucfg_tile_v0_kit.gds --netlist=/work/main/build/demo/lvs/ucfg_tile_v0_kit.cdl --topcell=ucfg_tile_v0_kit --run_mode=deep --run_dir=/work/main/build/demo/lvs/ucfg_tile_v0_kit`  

