# OpenROAD-flow-scripts configuration of the demonstrator tile (ihp-sg13g2).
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
export VERILOG_FILES = $(DEMO_TILE_DIR)/$(DEMO_TOP).v
export SDC_FILE      = $(DEMO_SRC)/orfs/constraint.sdc

export ADDITIONAL_LEFS     = $(DEMO_LEFS)
export ADDITIONAL_GDS      = $(DEMO_GDS)
export ADDITIONAL_LIBS     = $(DEMO_LIB)
export ADDITIONAL_TYP_LIBS = $(DEMO_LIB)

# the tile is hand-instanced; the synthesizer must not map logic onto the ucfg cells
export DONT_USE_CELLS += ucf_*

# The platform's power ring needs a core of about 100 um; the tile's cells take a small part of
# it, so placement is kept dense around the middle.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.60

# fill cells only: the decap cells break rule M1.b in the kit DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# flow metal fill, then the kit's filler macros on the block (demo/flow.py fill)
export USE_FILL = 1

export TNS_END_PERCENT = 100
