# DRAFT, not routable yet: the router leaves ~300 grid nodes shared (CLK and SE along the whole
# row on top of each bit's own wiring). Renamed from layout.py so `ucfg build --all` skips it.
# Even routed, this order gives 16.5 um per bit against ucf_cfgff_1's 15.84 um: the bits need to
# share more (one SE inverter, no gaps between bits) before the chain meets its area goal.
# ucf_cfgchain_8 placement: eight bits in one pair of diffusion rows, each in ucf_cfgff_1's row
# order, then the SO inverter. Rails, wells and the CLK and SE wiring are shared by the whole row.
_N = "MSN . MAN1 MAN2 MAN3 MAN4 . M4 M5C M5 M3 . M9 M10 M8 . M14 M15 M19 M18 . M21 M23"
_P = "MSP . MAP1 MAP2 MAP3 MAP4 . M1 M2 M6 M7 . M11 M12 M13 . M16 M17 . . . M20 M22"


def _bits(row):
    return " . ".join(" ".join(t if t == "." else f"XB{k}.{t}" for t in row.split()) for k in range(8))


NROW = f"{_bits(_N)} . MON"
PROW = f"{_bits(_P)} . MOP"

PASSES = 400   # a long row of bits with two full-width nets: negotiation needs more passes
