* mazarc disable {{cell}} {{related_pins}} to {{pin}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}}

vsupply {{power}} 0 {vdd}
vnwell {{nwell}} 0 {vdd}
vground {{ground}} 0 0
vpwell {{pwell}} 0 0
{{input_sources}}

xcell {{connections}} {{cell}}

* the output is held at the delay threshold, and vprobe carries the driver's current
vheld held 0 0
vprobe {{pin}} held 0

.control
set num_threads=1
{{points}}
.endc
.end
