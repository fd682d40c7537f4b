sg1_nand2_1
