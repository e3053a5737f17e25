* mazarc output_capacitance {{cell}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} vout=0 {{state_params}}

vsupply {{power}} 0 {vdd}
vnwell {{nwell}} 0 {vdd}
vground {{ground}} 0 0
vpwell {{pwell}} 0 0
{{input_sources}}

* the output is held at the rail it drives, so only the small-signal current flows
vprobe {{pin}} 0 dc {vout} ac 1
xcell {{connections}} {{cell}}

.control
set num_threads=1
{{points}}
.endc
.end
