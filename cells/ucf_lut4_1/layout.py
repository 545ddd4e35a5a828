# ucf_lut4_1 placement (ucfg/layout/tree.py): the first-stage block (ucf_lq4: ucf_rmux4_1's row
# order with one inverter) is routed once in two variants and copied four times, mirrored right
# of the centre; the second stage sits in the centre so no block output runs over more than one
# block. I0/I1 are Metal2 trunks on rows 1 and 2, far outputs run on row 0 (over the N pads).
# A single gap before the block's inverter is the tightest block that still routes (removing
# any other gap: no seed converged); the centre part needs triple gaps: its four inputs enter at
# its edges and each crosses to both diffusion rows.
TREE = "ucf_lq4"
UNIT_NROW = ". XL0.MN0 XL0.MN1 . . MN0 . . XL1.MN0 XL1.MN1 . . MN1 . . XL2.MN0 XL2.MN1 . MN2"
UNIT_PROW = ". XL0.MP1 XL0.MP0 . . MP0 . . XL1.MP1 XL1.MP0 . . MP1 . . XL2.MP1 XL2.MP0 . MP2"
TAIL_NROW = ". XT0.MN0 XT0.MN1 . . . MN0 . . . XT2.MN0 XT2.MN1 . . . MN1 . . . XT1.MN1 XT1.MN0 . . . MN2"
TAIL_PROW = ". XT0.MP1 XT0.MP0 . . . MP0 . . . XT2.MP1 XT2.MP0 . . . MP1 . . . XT1.MP0 XT1.MP1 . . . MP2"
ORDER = [("XQ0", "far", False), ("XQ1", "near", False), "TAIL", ("XQ2", "near", True), ("XQ3", "far", True)]
TRUNKS = {"S0": 1, "S1": 2}
OUT = ("Y", 3, 0)
TAIL_EXTRA = 4     # Y2 enters on Metal1 row 3 at the right edge, clear of MP2's tall pad
UNIT_PASSES = 100
SEED = {"far": 10, "near": 10}
TAIL_SEED = 1   # seed 2 also routes clean, but leaves I3 without an OpenROAD pin access point
