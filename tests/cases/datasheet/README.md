# Datasheet cases

The `*.tt.json` files are trimmed copies of characterised results at tt, written by
`python3 tests/cases/datasheet/make_cases.py`: the library cells' from build/char/tt/ after
`ibsplitvt char --all --corner tt --corner ss`, and the kit cells' from the committed
reference data in doc/cells/reference/tt/, or with `--kit-from build/char` from the results
of `ibsplitvt char --reference` before `make views` has copied them. Each file names its source and commits in its
first line. The `arcs`, `slews`, `loads` and `ends` keys and the digests are left out,
because the datasheet does not read them. Every other figure is unchanged.

The tests in tests/test_datasheet.py damage copies of them in memory to check that a
missing corner, key or number is refused.

gdi_f1_1.cdl is a copy of cells/gdi_f1_1.cdl with P buffered, kept so that the datasheet's
description of the GDI cell is tested on a schematic that does not change with the cell.

tgmux2_1_thresholds.csv is a threshold study table of tgmux2_1, as
`python3 -m ibsplitvt.char.thresholds` writes it.
