# fixed positions on the log scale of each axis, slew then load, away from 0, 0.5 and 1
list {0.07 0.93} {0.21 0.38} {0.33 0.71} {0.46 0.12} {0.58 0.55} {0.69 0.86} {0.81 0.27} {0.94 0.64}
