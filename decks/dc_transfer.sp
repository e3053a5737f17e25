* mazarc dc_transfer {{cell}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} {{state_params}}

vsupply {{power}} 0 {vdd}
vnwell {{nwell}} 0 {vdd}
vground {{ground}} 0 0
vpwell {{pwell}} 0 0
{{input_sources}}

xcell {{connections}} {{cell}}

.control
set num_threads=1
{{points}}
.endc
.end
