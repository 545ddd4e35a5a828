"""ucfg-cellport: configuration-memory standard cells for IHP SG13G2."""
from __future__ import annotations


def build(cell: str, **kw):
    """Build and sign off one cell (see ucfg.flow.build)."""
    from .flow import build as _build
    return _build(cell, **kw)


def unmet(**kw):
    """The one list of what is unmet (see ucfg.unmet_list.unmet): a list of items, empty when all is met."""
    from .unmet_list import unmet as _unmet
    return _unmet(**kw)


__all__ = ["build", "unmet"]
