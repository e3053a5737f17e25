* mazarc supply_flip {{cell}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} {{state_params}}

* the n-well is tied to VPWR, so supply noise moves both, as on the cell's own rail
vsupply {{power}} 0 {vdd}
vnwell {{nwell}} {{power}} 0
vground {{ground}} 0 0
vpwell {{pwell}} 0 0
{{input_sources}}

xcell {{connections}} {{cell}}

.control
set num_threads=1
{{points}}
.endc
.end
