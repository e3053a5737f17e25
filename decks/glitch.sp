* mazarc glitch {{cell}}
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
cload {{pin}} 0 1f

.control
set num_threads=1
{{points}}
.endc
.end
