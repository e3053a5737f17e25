* mazarc path {{top}}
.lib {{models}} {{section}}
{{includes}}
.temp {{temp}}
.param vdd={{vdd}} ramp={{ramp}} t1={{t1}} t2=1n {{input_params}}

vsupply vpwr 0 {vdd}
vground vgnd 0 0
{{input_sources}}

{{design}}
{{loads}}

.control
set num_threads=1
{{points}}
.endc
.end
