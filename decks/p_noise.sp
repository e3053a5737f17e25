* mazarc p_noise {{cell}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temp}}
.options seed={{seed}} trtol={{trtol}}
.param vdd={{vdd}} hold={{hold}} delay={{delay}} edge={{edge}}

* every noise source takes a new value at delay plus a whole number of holds, and the related pins
* toggle half the delay before it, because trrandom sets no breakpoint and its step landing on the
* pulse's own breakpoint restarts the time step from femtoseconds (63 steps a hold on hd inv_8
* against 46 with the two apart, at ngspice's default trtol and a step bound of a tenth of the hold)
vground rail_ground 0 0
vsupply rail_power 0 {vdd}
vdrive drive 0 pulse(0 {vdd} {delay / 2} {edge} {edge} {hold - edge} {2 * hold})

{{copies}}

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{max_step}}
{{charges}}
linearize {{vectors}}
let instant = 0
while instant < {{instants}}
let index = (instant + 1) * {{divisions}}
{{reads}}
{{lines}}
let instant = instant + 1
end
.endc
.end
