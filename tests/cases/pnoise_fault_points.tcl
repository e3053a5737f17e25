# the point of the linear_sigma_sum fault alone, so that the fault's run of the p check simulates its
# eight copies and nothing else; the same point is judged among the others of pnoise_points.tcl
dict create \
    copies 2 \
    sets {} \
    extra {
        {name linear_sum_fault lib hdll cell inv_8 related_pin A pin Y when {} coupling supply vdd 0.837 sigma 0.283 sigma_p 0.274 copies 8}
    }
