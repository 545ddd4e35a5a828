"""`make demo` block fill (demo/flow.py filler_macro): the kit's filler macros with the block
extent as fill region, and the Activ/GatPoly pattern kept in phase so that rule GFil.j (GatPoly
fill extends >= 0.18 um over an Activ fill edge it covers) holds by construction. The kit's filler
rule values are read from spec/limits.toml [fill]."""
from __future__ import annotations

import re
import sys

from ucfg import paths, spec

sys.path.insert(0, str(paths.REPO / "demo"))
import flow  # noqa: E402


def _num(text: str, name: str) -> float:
    m = re.search(rf"^\s*{name}\s*=\s*([^\n#]+)", text, re.M)
    expr = m.group(1).strip()
    env = {k: _num(text, k) for k in re.findall(r"[a-z_]+", expr)}
    return float(eval(expr, {}, env))  # noqa: S307 - a kit macro's arithmetic


def test_fill_region_is_block_extent():
    for area in ("ActGatP", "Metal", "TopMetal"):
        t = flow.filler_macro(area)
        assert "EdgeSeal.holes" not in t and "BLOCK_EXTENT" in t


def test_metal_fill_distance_respects_mnfil_b():
    t = flow.filler_macro("Metal")
    d = [float(x) for x in re.findall(r"'distance_m\d' => ([\d.]+)", t)]
    assert len(d) == 5 and all(x >= spec.limit("fill.metal_space_um") for x in d)     # MnFil.b


def test_activ_gatpoly_fill_in_phase():
    t = flow.filler_macro("ActGatP")
    w, h = _num(t, "width"), _num(t, "length")
    pa = _num(t, "spacing_v")                      # Activ fill row pitch
    stagger = _num(t, "offset_v")                  # column-to-column shift of the Activ rows
    gl, pp = _num(t, "gp_length"), _num(t, "gp_spacing_v")
    assert pa - h >= spec.limit("fill.activ_space_um")                  # AFil.b
    assert pp - gl >= spec.limit("fill.gatpoly_space_um")               # GFil.c
    # never above the global Activ maximum (AFil.g1); 5.0 um is the kit pattern's column pitch
    assert w * h / (5.0 * pa) <= spec.limit("fill.activ_density_max")
    cap = spec.limit("fill.gatpoly_endcap_um")                          # GFil.j
    # GatPoly rows start 1.0 um above an Activ row (pattern origins (0,-1) and (-0.8,0))
    for col in (0.0, stagger):
        edges = []
        for k in range(-2, 4):
            y0 = col + k * pa
            edges += [y0, y0 + h]
        for r in range(-4, 8):
            p0 = 1.0 + r * pp
            p1 = p0 + gl
            for e in edges:
                if p0 < e < p1:                   # an Activ edge under the GatPoly row
                    assert e - p0 >= cap - 1e-9 and p1 - e >= cap - 1e-9, (col, r, e)


def test_variant_follows_layouts():
    have = all((paths.REPO / "cells" / c / "layout.py").is_file() for c in ("ucf_cfgchain_8", "ucf_lut4_1"))
    if flow.os.environ.get("DEMO_TILE", "auto") == "auto":
        assert flow.TOPS[0] == ("ucfg_tile" if have else "ucfg_tile_v0")
