# DRAFT, not routable yet: ~50-100 grid nodes stay shared (I0..I2 run the whole cell over the
# tree's own wiring). Renamed from layout.py so `ucfg build --all` skips it.
# ucf_lut4_1 placement: each half of the tree in the order that routes ucf_rmux8_1 (four level-1
# nodes, two level-2, one level-3, with that half's select inverters among them), the second half
# mirrored, and the last node, its select inverter and the output between the halves.
_NODE = ("MN1 MN2 MN3 MN4", "MP1 MP2 MP3 MP4")
_HALF = ["XA0", "I0", "XA1", "XB0", "XA2", "I1", "XA3", "XB1", "I2", "XC0"]
_SEP = " . . . . "


def _names(item, half, k):
    if item.startswith("I"):
        return ("MN", "MP")[k] + item[1] + half
    idx = int(item[2]) + (0 if half == "A" else {"A": 4, "B": 2, "C": 1}[item[1]])
    return " ".join(f"{item[:2]}{idx}.{d}" for d in _NODE[k].split())


def _row(k):
    a = [_names(it, "A", k) for it in _HALF]
    b = [_names(it, "B", k) for it in reversed(_HALF)]
    mid = [("MN3", "MP3")[k], " ".join(f"XD0.{d}" for d in _NODE[k].split()), ("MN4! MN5", "MP4! MP5")[k]]
    return _SEP.join(a + mid + b)


NROW = _row(0)
PROW = _row(1)

PASSES = 400
