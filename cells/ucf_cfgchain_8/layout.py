# ucf_cfgchain_8: one bit (ucf_cfgbit: ucf_cfgff_1's row order without its SE inverter) placed and
# routed once as an ordinary cell (ucfg/layout/unit.py), then copied flat eight times at a fixed
# pitch; rails, wells and taps are drawn once over the whole row. The bit's CLK, SE, SEB pins end
# on Metal1 runs on their TRUNKS rows, Q and SI on the LINK row; the cell lifts each run to Metal3
# (Via1, Metal2 strap, Via2) and joins them there: one straight Metal3 run per trunk over the
# whole chain, one short run from bit k's Q to bit k+1's SI. The tail right of bit 7: the shared
# SE inverter (SE in, SEB out onto the trunks) and the SO buffer (Q7 in on the link row).
UNIT = "ucf_cfgbit"
UNIT_NROW = ". MAN1 MAN2 MAN3 MAN4 . M4 M5C M5 M3 . M9 M10 M8 . M14 M15 M19 M18 . M21 M23"
UNIT_PROW = ". MAP1 MAP2 MAP3 MAP4 . M1 M2 M6 M7 . M11 M12 M13 . M16 M17 . . . M20 M22"
PITCH = 58
INSTANCES = [f"XB{k}" for k in range(8)]
LINK = ("Q", "SI", 4)
TRUNKS = {"CLK": 2, "SE": 3, "SEB": 1}
LABEL = {"CLK": "XB7", "SE": "tail"}
TAIL_NROW = ". MSN . . MBN MON"
TAIL_PROW = ". MSP . . MBP MOP"
TAIL_EXTRA = 2
UNIT_PASSES = 200
SEED = 1
