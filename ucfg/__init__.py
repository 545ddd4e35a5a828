"""ucfg-cellport: configuration-memory standard cells for IHP SG13G2."""
from __future__ import annotations


def build(cell: str, **kw):
    """Build and sign off one cell (see ucfg.flow.build)."""
    from .flow import build as _build
    return _build(cell, **kw)


__all__ = ["build"]
