# cells characterised afresh in CI, the same on every commit
dict create hd {inv_8} hdll {inv_8}
