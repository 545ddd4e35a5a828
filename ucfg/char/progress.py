"""Progress lines of long characterization runs.

Complete lines, one set of units (ps, fF, fJ): the cell (k of N, when a Liberty run characterizes
several), the step, the corner and the point (n of N done) with an estimate of what is left. A run
is never silent for longer than spec/limits.toml [progress] heartbeat_s: a bisection probe or an
ngspice deck that outlasts it prints a line saying what still runs.
"""
from __future__ import annotations

import contextvars
import threading
import time

from .. import spec as S

# (k, N) of the cell this thread characterizes (set by liberty.write; sim.pmap carries it into workers)
CELL: contextvars.ContextVar = contextvars.ContextVar("ucfg_progress_cell", default=None)
_LOCK = threading.Lock()
_LAST = [time.monotonic()]


def say(text: str) -> None:
    with _LOCK:
        print(text, flush=True)
        _LAST[0] = time.monotonic()


def silent_for() -> float:
    return time.monotonic() - _LAST[0]


def heartbeat_s() -> float:
    return float(S.limit("progress.heartbeat_s"))


def who(cell: str) -> str:
    k = CELL.get()
    return f"{cell} (cell {k[0]} of {k[1]})" if k else cell


def line(cell: str, corner: str, step: str, what: str) -> None:
    say(f"[char] {who(cell)} {corner} {step}: {what}")


def heartbeat(cell: str, corner: str, step: str, what: str) -> None:
    """A line only when nothing was printed for heartbeat_s."""
    if silent_for() >= heartbeat_s():
        line(cell, corner, step, f"{what} (still running)")


def ps(t: float) -> str:
    return f"{t * 1e12:.0f} ps"


def ff(c: float) -> str:
    return f"{c * 1e15:.3g} fF"


class Series:
    """n of N points of one step, with the time left estimated from the points done so far."""

    def __init__(self, cell: str, corner: str, step: str, total: int):
        self.cell, self.corner, self.step, self.total = cell, corner, step, total
        self.t0, self.done = time.monotonic(), 0

    def eta(self) -> str:
        # the rate from the second point on: the first one's time includes the wait for the corner's
        # ngspice session, which other benches may hold for a long time
        if self.done < 2:
            return "time left not known yet"
        left = (time.monotonic() - self.t1) / (self.done - 1) * (self.total - self.done)
        return f"about {left / 60:.0f} min left" if left >= 90 else f"about {left:.0f} s left"

    def point(self, what: str) -> None:
        line(self.cell, self.corner, self.step,
             f"point {self.done + 1} of {self.total} ({what}); {self.done} done, {self.eta()}")

    def finished(self) -> None:
        self.done += 1
        if self.done == 1:
            self.t1 = time.monotonic()
