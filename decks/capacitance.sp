* mazarc capacitance {{cell}} {{related_pin}} {{when}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} ramp=10p load=1f t1=20p t2=1n

vsupply {{power}} 0 {vdd}
vnwell {{nwell}} 0 {vdd}
vground {{ground}} 0 0
vpwell {{pwell}} 0 0
{{side_sources}}
vin {{related_pin}} 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)

xcell {{connections}} {{cell}}
{{loads}}

.control
set num_threads=1
{{points}}
.endc
.end
