* Written by hand for tests/test_block_stagecheck.py: stand-in cell, ports only
.subckt xo A B VGND VNB VPB VPWR X
R0 A X 1k
.ends xo
