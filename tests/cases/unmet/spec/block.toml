design = "ucx_tile"
sdc = "demo/orfs/constraint.sdc"
config = "demo/orfs/config.mk"
corners = ["tt"]
asynchronous = []
derates = []
clock = []
io_delay = []

[flow]
PLATFORM = "ihp-sg13g2"
