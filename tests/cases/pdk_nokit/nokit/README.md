A made-up kit folder for tests/test_cli.py::test_wrong_kit: PDK_ROOT points at tests/cases/pdk_nokit,
which holds this folder (`nokit`) and no `ihp-sg13g2`, so every command that needs the kit must stop
with one line naming PDK_ROOT and ihp-sg13g2 (exit code 2). This file only keeps the folder in git.
