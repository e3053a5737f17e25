* mazarc three_state {{cell}} {{related_pins}} to {{pin}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} pull_resistance={{pull_resistance}}

vsupply {{power}} 0 {vdd}
vnwell {{nwell}} 0 {vdd}
vground {{ground}} 0 0
vpwell {{pwell}} 0 0
{{input_sources}}

xcell {{connections}} {{cell}}
cload {{pin}} 0 1f

* the bench's switch and pull hang on node bench, so that vbench measures the charge they draw
vbench {{pin}} bench 0

* enable precharge, held at the rail opposite the driven one until release
vprecharge precharge 0 0
vprecharge_control precharge_control 0 pwl(0 0 1n 0 2n 0)
sprecharge bench precharge precharge_control 0 hold

* disable pull towards the rail opposite the driven one
vpull pull 0 0
vpull_control pull_control 0 0
rpull bench pull_switch {pull_resistance}
spull pull_switch pull pull_control 0 hold

.model hold sw vt=0.5 vh=0 ron=1 roff=1e14

.control
set num_threads=1
{{points}}
.endc
.end
