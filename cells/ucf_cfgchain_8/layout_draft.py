# DRAFT, not routable yet (so still not layout.py). With the shared SE inverter this order is
# 120.9 um, 15.11 um per bit (< ucf_cfgff_1's 15.84). CLK, SE and SEB are Metal2 trunks (TRUNKS)
# and the row is routed in WINDOWS (one per bit, left to right): a 1-bit cut of this row routes
# (80 passes); 2 and 8 bits still leave ~20-40 nodes shared in the bits' S2CFF cores (net1, net1b, b1, QN)
# after 300 passes; the cores need a placement with more room, not more passes.
# ucf_cfgchain_8 placement: the shared SE inverter, then eight bits in one pair of diffusion rows,
# each in ucf_cfgff_1's row order (without its SE inverter), then the SO inverter. Rails, wells
# and the CLK, SE and SEB wiring are shared by the whole row: the three run as Metal2 trunks
# (TRUNKS: net -> routing row) with Via1 drops, routed before the bits' own nets negotiate.
_N = "MAN1 MAN2 MAN3 MAN4 . M4 M5C M5 M3 . M9 M10 M8 . M14 M15 M19 M18 . M21 M23"
_P = "MAP1 MAP2 MAP3 MAP4 . M1 M2 M6 M7 . M11 M12 M13 . M16 M17 . . . M20 M22"
SEP = " . "


def _bits(row):
    return SEP.join(" ".join(t if t == "." else f"XB{k}.{t}" for t in row.split()) for k in range(8))


NROW = f"MSN . {_bits(_N)} . MON"
PROW = f"MSP . {_bits(_P)} . MOP"

TRUNKS = {"CLK": 2, "SE": 3, "SEB": 1}
WINDOWS = 8
PASSES = 300
