# fixed positions as {slew share fraction} {load share fraction}, the same on every commit
# the share picks an interval by its place among the axis' intervals, the fraction places the point inside it
list \
    {{0.07 0.30} {0.93 0.65}} \
    {{0.21 0.70} {0.38 0.35}} \
    {{0.33 0.40} {0.71 0.75}} \
    {{0.46 0.60} {0.12 0.25}} \
    {{0.58 0.25} {0.55 0.60}} \
    {{0.69 0.75} {0.80 0.40}} \
    {{0.81 0.35} {0.27 0.70}} \
    {{0.94 0.65} {0.64 0.30}}
