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

gdi_f1_1.tt.json and sky130_fd_sc_hd__and2b_1.tt.json were written by the characteriser
(`ibsplitvt.char.run.characterise`) at commit 80b0949 with the gdi_f1_1 and and2b_1 entries
of ibsplitvt/char/logic.py added, before gdi_f1_1 had a layout. The and2b_1 netlist is the
one that `signoff extract signoff/ibsplitvt.toml sky130_fd_sc_hd__and2b_1` writes. The
gdi_f1_1 netlist is a stand-in made from gdi_f1_1.cdl here (a draft of cells/gdi_f1_1.cdl),
with ad = as = 0.265 um times W and pd = ps = 2 (W + 0.265 um) on every device, 2 fF on N,
1.5 fF on NB and 1 fF on each of I1 and I2. It has no wiring on its pins. Its P entry under
`capacitance` names the state it reports (`side`) and keeps both states of G (`states`).
The tests use it with the nand2_1 case above, which is of an older run.
