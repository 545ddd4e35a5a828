# ucfg-cellport

Configuration-memory standard cells for the IHP SG13G2 open PDK, built from a hand-written CDL by
a Python layout generator and signed off with the kit's own tools (KLayout DRC/LVS, Magic PEX).

## Set-up

```sh
make cells
make test
```

Each runs `make setup` first (a `.venv` with this package and its PyPI dependencies). The machine
must provide the kit under `$PDK_ROOT/ihp-sg13g2`, magic, ngspice, klayout and `$PYTHON_EXE`
(a Python with the `klayout` module, used for the kit's `run_drc.py` / `run_lvs.py`).

## Use

```sh
.venv/bin/ucfg build ucf_s2cff_1          # GDS, DRC, LVS, PEX, LEF, report
.venv/bin/ucfg build --all --corner tt,ss
```

```python
import ucfg
ucfg.build("ucf_s2cff_1")
```

`ucfg build CELL` writes

| output | what |
|---|---|
| `build/CELL/CELL.gds` | layout, top cell CELL |
| `build/CELL/drc/`, `build/CELL/lvs/` | kit DRC (`--no_density`, extra rules on) and LVS (deep) runs |
| `build/CELL/CELL.pex.spice` | Magic extraction with parasitic C |
| `views/lef/CELL.lef` | LEF macro (CLASS CORE, SITE CoreSite) |
| `reports/CELL.md` | width, area, device count, DRC/LVS verdicts |

It exits with code 2 and one line on stderr on bad input (unknown cell or corner, no `PDK_ROOT`,
missing tool) or when DRC or LVS fails. Nothing under `build/` is tracked by git.

## Layout of the repository

* `cells/CELL/` — the hand CDL and the cell's placement data
* `ucfg/` — kit facts (`kit.py`), paths, layout generator, flow steps (`drc.py`, `lvs.py`,
  `pex.py`, `lef.py`, `report.py`, `flow.py`), CLI (`cli.py`; one module per subcommand)
* `tests/` — pytest: kit DRC/LVS sign-off, transistor counts, abutment with kit cells, CLI errors
