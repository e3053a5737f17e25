# points where the noise_immunity groups of the written Liberty are read linearly against a fresh
# bisection, the same on every commit; widths in ns, loads in pF
#
# each lay in the middle (in width) of the first or second width interval of the tables of
# 2026-12-21, where linear interpolation in width missed by 7.6% to 12.7%
list \
    {corner tt_025C_1v80 lib hd cell inv_8 related_pin A pin Y when {} level low width 0.06326 load 0.05567} \
    {corner tt_025C_1v80 lib hdll cell inv_8 related_pin A pin Y when {} level low width 0.07124 load 0.06118} \
    {corner ff_100C_1v95 lib hd cell inv_8 related_pin A pin Y when {} level low width 0.05912 load 0.06020} \
    {corner ff_100C_1v95 lib hdll cell inv_8 related_pin A pin Y when {} level low width 0.06592 load 0.06561} \
    {corner ff_100C_1v95 lib hd cell inv_8 related_pin A pin Y when {} level high width 0.1162 load 0.06020} \
    {corner ff_100C_1v95 lib hd cell xnor2_1 related_pin B pin Y when !A level high width 0.2895 load 0.01265}
