# DRAFT (not layout.py yet). Status: the unit engine (ucfg/layout/unit.py) builds the row and the
# 8 copies + tail came out DRC clean, but only while the router silently skipped the trunk drops
# (fixed in route.py: a trunk's Via1 drops are now routed). With the drops routed, one bit
# (58 slots = 14.79 um pitch, 123.12 um total = 15.39 um/bit) does not converge: seeds 1-10,
# LINK rows 2/3, 300-600 passes leave 13-47 shared nodes in the S2CFF core (net1, net1b, net2,
# QN) plus Q (the mux feedback runs the whole bit) and the trunk drops. The budget (< 15.84 um/bit)
# leaves no room for a wider pitch (60 slots + tail = 15.84 exactly).
# ucf_cfgchain_8: one bit (ucf_cfgbit: ucf_cfgff_1's row order without its SE inverter) placed and
# routed once, then copied flat eight times at a fixed pitch (ucfg/layout/unit.py); rails, wells,
# and the CLK / SE / SEB Metal2 trunks are drawn once over the whole row. Bit k's Q leaves on
# Metal1 at the bit's right edge column (row LINK[2]), where bit k+1's SI enters. The tail right
# of bit 7: the shared SE inverter and the SO buffer (Q7 enters it the same way).
UNIT = "ucf_cfgbit"
UNIT_NROW = ". MAN1 MAN2 MAN3 MAN4 . M4 M5C M5 M3 . M9 M10 M8 . M14 M15 M19 M18 . M21 M23"
UNIT_PROW = ". MAP1 MAP2 MAP3 MAP4 . M1 M2 M6 M7 . M11 M12 M13 . M16 M17 . . . M20 M22"
INSTANCES = [f"XB{k}" for k in range(8)]
LINK = ("Q", "SI", 3)
TRUNKS = {"CLK": 2, "SE": 3, "SEB": 1}
TAIL_NROW = ". MSN . MBN MON"
TAIL_PROW = ". MSP . MBP MOP"
TAIL_EXTRA = 2
TAIL_TERMS = {"CLK": ("M1", -1, 2)}     # the CLK pin: a Via1 drop at the right end
UNIT_PASSES = 200
SEED = 2
