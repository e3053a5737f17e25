# cells characterised afresh in CI, the same on every commit
dict create hd {inv_8 xnor2_1 nand3b_4 einvp_1} hdll {inv_8 xnor2_1 nand3b_4 einvp_1}
