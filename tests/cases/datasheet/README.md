# Datasheet cases

sg1_nand2_1.tt.json, sg2_nand2_1.tt.json and sky130_fd_sc_hd__nand2_1.tt.json are trimmed
copies of the tt results in build/char/tt/, written by `ibsplitvt char --all --corner tt
--corner ss` at commit 0eb426e with uncommitted changes.

tgmux2_1.tt.json and sky130_fd_sc_hd__mux2_1.tt.json were written by the characteriser
(`ibsplitvt.char.run.characterise`) at commit 35c3bcc with the tgmux2_1 and mux2_1 entries of
ibsplitvt/char/logic.py added, before tgmux2_1 had a layout. The mux2_1 netlist is the one
that `signoff extract signoff/ibsplitvt.toml sky130_fd_sc_hd__mux2_1` writes. The tgmux2_1
netlist is a stand-in made from cells/tgmux2_1.cdl, with ad = as = 0.1113 and pd = ps = 1.37
on every device and 0.5 fF from each of A0N, A1N, SN and M to VGND. It has no wiring on its
pins, so its pin capacitance is well under that of a drawn cell.

The `arcs`, `slews` and `loads` keys were removed from every file, because the datasheet does
not read them. Every other figure is unchanged.

The tests in tests/test_datasheet.py damage copies of them in memory to check that a
missing corner, key or number is refused.
