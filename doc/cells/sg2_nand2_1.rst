sg2_nand2_1
