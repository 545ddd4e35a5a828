"""The cell's routing grid and the drawn sizes of everything on it (integer nm).

Slots run along x at the contacted gate half-pitch of the kit's generator (0.255 um): even slots are
source/drain contact columns, odd slots are gate columns, so two devices sharing a diffusion sit
one contact column apart. Rows are 0.48 um apart, far enough that any two shapes on neighbouring
rows keep the kit's spacing; only x-neighbours on Metal1 and GatPoly can clash, which the router
checks as a halo.
"""
from __future__ import annotations

from .. import kit

NM = 1000  # nm per um

SLOT = 255
X0 = 270                                   # slot 0 centre: pSD.c (0.18) around edge Activ
ROWS = [650, 1160, 1640, 2120, 2600, 3080]   # first and last hit the device contact pads
N_ACT_Y0 = 480     # NMOS Activ bottom: pSD.j (0.30) from the VSS tap pSD
P_ACT_Y1 = 3300    # PMOS Activ top: pSD.i (0.30) inside the PMOS pSD band

# drawn sizes
M1_W = 210         # wires and pads' short side: holds a Via1 (0.19 + 2*0.01)
M1_PAD = 290       # pads' long side: Via1 and Cont end-cap enclosure 0.05
PO_W = 130
PO_HEAD = 300      # Cont 0.16 + 2 * 0.07
CONT = 160
VIA = 190
M2_W = 240         # a two-via Metal2 strap of 0.80 x 0.24 meets Mn.d (0.144 um2)
M2_PAD = 290


def um(v: float) -> int:
    return round(v * NM)


def slot_x(i: int) -> int:
    return X0 + i * SLOT


def is_gate_slot(i: int) -> bool:
    return i % 2 == 1


def spacing() -> dict[str, int]:
    r = kit.rules()
    return {"Metal1": um(r["M1_b"]), "Metal2": um(r["Mn_b"]), "GatPoly": um(r["Gat_b"]),
            "Cont": um(r["Cnt_b"]), "Via1": um(r["V1_b"]), "Activ": um(r["Act_b"]),
            "GatPoly-Activ": um(r["Gat_d"])}
