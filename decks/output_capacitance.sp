* mazarc output_capacitance {{cell}} {{related_pin}} to {{pin}} {{when}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} level=0 vout=0

vsupply {{power}} 0 {vdd}
vnwell {{nwell}} 0 {vdd}
vground {{ground}} 0 0
vpwell {{pwell}} 0 0
{{side_sources}}
vin {{related_pin}} 0 {level}

* the output is held at the rail it drives, so only the small-signal current flows
vprobe {{pin}} 0 dc {vout} ac 1
xcell {{connections}} {{cell}}

.control
set num_threads=1
{{points}}
.endc
.end
