* made-up combined library with two corner sections and one that includes the FET models twice
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_fet.spice
.include corners/tt.spice
.endl tt

.lib ss
.param corner_factor=1
.include continuous/parameters_fet_ss.spice
.include continuous/models_fet.spice
.include corners/ss.spice
.endl ss

.lib twice
.include continuous/models_fet.spice
.include continuous/models_fet.spice
.endl twice

.lib none
.include corners/tt.spice
.endl none
