# ucf_lut4_1 placement: the first-stage block (ucf_lq4: ucf_rmux4_1's row order, one inverter) is
# routed once in two variants and copied four times, mirrored right of the centre; the second
# stage sits in the centre so no block output runs further than over one block (ucfg/layout/tree.py).
TREE = "ucf_lq4"
UNIT_NROW = ". XL0.MN0 XL0.MN1 . . MN0 . . XL1.MN0 XL1.MN1 . . MN1 . . XL2.MN0 XL2.MN1 . . MN2"
UNIT_PROW = ". XL0.MP1 XL0.MP0 . . MP0 . . XL1.MP1 XL1.MP0 . . MP1 . . XL2.MP1 XL2.MP0 . . MP2"
TAIL_NROW = ". . XT0.MN0 XT0.MN1 . . . MN0 . . . XT2.MN0 XT2.MN1 . . . MN1 . . . XT1.MN1 XT1.MN0 . . . MN2"
TAIL_PROW = ". . XT0.MP1 XT0.MP0 . . . MP0 . . . XT2.MP1 XT2.MP0 . . . MP1 . . . XT1.MP0 XT1.MP1 . . . MP2"
ORDER = [("XQ0", "far", False), ("XQ1", "near", False), "TAIL", ("XQ2", "near", True), ("XQ3", "far", True)]
TRUNKS = {"S0": 1, "S1": 2}
OUT = ("Y", 3, 0)
TAIL_EXTRA = 4
UNIT_PASSES = 100
SEED = {"far": 5, "near": 12}
TAIL_SEED = 2
