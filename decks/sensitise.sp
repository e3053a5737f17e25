* mazarc sensitise {{cell}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} {{state_params}}

vsupply {{power}} 0 {vdd}
vnwell {{nwell}} 0 {vdd}
vground {{ground}} 0 0
vpwell {{pwell}} 0 0
{{input_sources}}

* one copy with its outputs open for the levels, one with them held at vdd/2 for the drive
xopen {{open_connections}} {{cell}}
xforced {{forced_connections}} {{cell}}
{{force_sources}}

.control
set num_threads=1
{{points}}
.endc
.end
