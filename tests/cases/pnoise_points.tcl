# tested points of the p check against transient noise, the same on every commit
#
# each set applies to every combinational arc state of the cells checked, at its Vdd, with sigma of
# input and output coupling, and sigma and sigma_p of supply coupling, off the p tables' grids and
# unequal; sample sets run on the noise CI sample, full sets under make on the twelve cells
#
# the supply points beside the first of each set hold sigma_p at 0.75 to 0.92 of Vdd, where a share
# of the supply samples passes V_mp and the terms of a flipped output decide p; their sigma and
# sigma_p lie at a third of a base interval, which no split at midpoints comes within a tenth of
#
# the set at 0.3167 V holds supply points of sigma 0.0667 V to 0.1167 V and sigma_p 0.1667 V to
# 0.2667 V, where a fall of VPWR leaves the cell near threshold with its inputs at the nominal
# levels, and the terms of an output under a fallen supply decide p
#
# linear_sum_fault lies near sigma = sigma_p and Vdd = 3 sigma, where sigma_p and sigma added
# linearly inside Eq. (26) move p the most, and carries eight copies (16000 samples); it sits on
# hdll inv_8, whose netlist holds two devices of eight fingers where hd inv_8 holds sixteen, because
# the hd inv_8 deck with the fault's eight copies in it took 564 s on one core and the hdll one with
# five copies 26 s
dict create \
    copies 2 \
    sets {
        {vdd 0.837 input 0.433 output 0.362 supply {{0.313 0.347} {0.1833 0.6333} {0.1167 0.7667}} modes {sample full}}
        {vdd 0.537 input 0.277 output 0.233 supply {{0.188 0.221} {0.315 0.4333}} modes {full}}
        {vdd 0.3167 input 0.1633 output 0.1333 supply {{0.0667 0.1667} {0.0833 0.2333} {0.1167 0.2667}} modes {sample full}}
    } \
    extra {
        {name linear_sum_fault lib hdll cell inv_8 related_pin A pin Y when {} coupling supply vdd 0.837 sigma 0.283 sigma_p 0.274 copies 8}
    } \
    crosscheck {lib hdll cell inv_8 vdd 0.837}
