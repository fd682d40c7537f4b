# Datasheet cases

These three files are trimmed copies of the tt results in build/char/tt/ (sg1_nand2_1.json,
sg2_nand2_1.json and sky130_fd_sc_hd__nand2_1.json), written by `ibsplitvt char --all
--corner tt --corner ss` at commit 0eb426e with uncommitted changes. The `arcs`, `slews` and
`loads` keys were removed because the datasheet does not read them. Every other figure is
unchanged.

The tests in tests/test_datasheet.py damage copies of them in memory to check that a
missing corner, key or number is refused.
