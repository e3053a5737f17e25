* mazarc vm_bisection {{cell}} {{related_pin}} to {{pin}} {{when}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} level=0

vsupply {{power}} 0 {vdd}
vnwell {{nwell}} 0 {vdd}
vground {{ground}} 0 0
vpwell {{pwell}} 0 0
{{side_sources}}
vin {{related_pin}} 0 {level}

xcell {{connections}} {{cell}}

.control
set num_threads=1
{{points}}
.endc
.end
