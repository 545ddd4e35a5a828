# ucf_rmux4_1 placement: each select inverter sits next to the tree nodes it drives; tree nodes
# have their PMOS mirrored so each gate column carries one select net straight through. The
# double gaps hold the crossings of each node's two inputs and the pins' access runs.
NROW = "XL0.MN0 XL0.MN1 . . MN0 . . XL1.MN0 XL1.MN1 . . MN1 . . XL2.MN0 XL2.MN1 . . MN2! MN3"
PROW = "XL0.MP1 XL0.MP0 . . MP0 . . XL1.MP1 XL1.MP0 . . MP1 . . XL2.MP1 XL2.MP0 . . MP2! MP3"
SEED = 3   # router restart order that converges for this placement
