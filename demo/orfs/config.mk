# OpenROAD-flow-scripts configuration of the demonstrator tile (ihp-sg13g2).
# Its limits and settings are spec/block.toml's (tests/test_block_constraints.py compares them).
# Run by demo/flow.py (`make demo`), which sets:
#   DEMO_TOP   ucfg_tile or ucfg_tile_kit
#   DEMO_SRC   demo/ (Verilog in demo/tile, this file and constraint.sdc in demo/orfs)
#   DEMO_TILE_DIR  where $(DEMO_TOP).v is (default demo/tile)
#   DEMO_LEFS  the ucfg cells' LEF files (views/lef/CELL.lef)
#   DEMO_GDS   the ucfg cells' GDS files (build/CELL/CELL.gds, written by `ucfg build`)
#   DEMO_LIB   the ucfg cells' Liberty (views/lib/ucfg_typ_1p20V_25C.lib)
export DESIGN_NAME     = $(DEMO_TOP)
export DESIGN_NICKNAME = $(DEMO_TOP)
export PLATFORM        = ihp-sg13g2

export DEMO_TILE_DIR ?= $(DEMO_SRC)/tile
export VERILOG_FILES = $(DEMO_TILE_DIR)/$(DEMO_TOP).v $(DEMO_EXTRA_V)
export SDC_FILE      = $(DEMO_SRC)/orfs/constraint.sdc

export ADDITIONAL_LEFS     = $(DEMO_LEFS)
export ADDITIONAL_GDS      = $(DEMO_GDS)
export ADDITIONAL_LIBS     = $(DEMO_LIB)
export ADDITIONAL_TYP_LIBS = $(DEMO_LIB)

# the tile is hand-instanced; the synthesizer must not map logic onto the ucfg cells
export DONT_USE_CELLS += ucf_*

# Die sized to the tile: no power ring (the platform's ring wants a core of 100 um or more), a
# PDN of stripes only (pdn.tcl), the core at CORE_UTILIZATION. The die keeps a cell-free band of
# DEMO_CORE_MARGIN around the core: the kit's fill patterns (Activ 3.4 um squares at 5 um pitch,
# GatPoly 5 x 1.4 um, metal, TopMetal 5 x 10 um) fit there and not between the cells, and the
# block's global densities (Activ >= 35 %, GatPoly >= 15 %, metals >= 35 %, TopMetal >= 25 %) are
# taken over the whole die (demo/flow.py fill, drc).
export CORE_UTILIZATION ?= 55
# wide and low: one ucf_cfgchain_8 is 123.36 um long (a 1:1 core of this area is 64 um wide)
export CORE_ASPECT_RATIO ?= 0.25
export DEMO_CORE_MARGIN ?= 25
export CORE_MARGIN = $(DEMO_CORE_MARGIN)
export PDN_TCL = $(DEMO_SRC)/orfs/pdn.tcl
export DEMO_PDN_PITCH ?= 20
export DEMO_PDN_OFFSET ?= 5

# fill cells only: the decap cells break rule M1.b in the kit DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# flow metal fill, then the kit's filler macros on the block (demo/flow.py fill)
export USE_FILL = 1

export TNS_END_PERCENT = 100

# fixed seed: OR_SEED is the flow's only seed (detailed route), so a rerun routes the same block
export OR_SEED = 1
# the block's RC corner: the platform ships one (OpenRCX rules and setRC.tcl), and spec/corners.toml
# pairs every corner's Liberty with it; stated here so that tests/test_block_constraints.py sees it
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
