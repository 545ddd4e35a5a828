# `make cells` on a fresh clone

Command: `python -m ucfg.char.usertime --make-cells` (`make time-commands`), 2026-12-18: a fresh clone of HEAD, `make setup`, then `make cells` (sign-off of every cell, the summary benches, the library views; Liberty groups whose inputs key is unchanged are kept), 8 cores, load average 1.0 at the end.

make cells wall time: 6.9 min
