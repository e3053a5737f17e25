* leakage of sky130_fd_sc_hdll__inv_8 from the ground side, A low and A high
.lib {{models}} tt
.include {{netlist}}
.temp 25
.option gmin={{gmin}}

* A low, where the input source sinks the gate current at 0 V
vpower_low power_low 0 1.8
vnwell_low nwell_low 0 1.8
vground_low ground_low 0 0
vpwell_low pwell_low 0 0
vinput_low input_low 0 0
xlow input_low ground_low pwell_low nwell_low power_low output_low sky130_fd_sc_hdll__inv_8

* A high, where the input source draws from the rail like the supplies
vpower_high power_high 0 1.8
vnwell_high nwell_high 0 1.8
vground_high ground_high 0 0
vpwell_high pwell_high 0 0
vinput_high input_high 0 1.8
xhigh input_high ground_high pwell_high nwell_high power_high output_high sky130_fd_sc_hdll__inv_8

.control
set num_threads=1
op
let leakage_low = 1.8 * (i(vground_low) + i(vpwell_low) + i(vinput_low))
let leakage_high = 1.8 * (i(vground_high) + i(vpwell_high))
echo "point = 0 leakage = $&leakage_low" >> measure.txt
echo "point = 1 leakage = $&leakage_high" >> measure.txt
.endc
.end
