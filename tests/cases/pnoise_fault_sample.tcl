# the cell of the linear_sum_fault point, whose decks the p check of the noise CI sample has run
dict create hdll {inv_8}
