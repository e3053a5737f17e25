* mazarc p_hold {{cell}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}}

vground rail_ground 0 0
vsupply rail_power 0 {vdd}

{{copies}}

.control
set num_threads=1
tran {{step}} {{horizon}}
{{measures}}
.endc
.end
