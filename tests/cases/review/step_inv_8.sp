Time step probe, sky130_fd_sc_hd__inv_8 A to Y delay and slew with the tool's step and with a step set by the slower edge, against a 0.05 ps step
.lib {{models}} tt
.include {{fixtures}}/sky130_fd_sc_hd__inv_8.spice
.temp 25
.param vdd=1.8 ramp=10p load=1f t1=20p t2=1n

* bench of the delay template
vsupply vpwr 0 {vdd}
vnwell vpb 0 {vdd}
vground vgnd 0 0
vpwell vnb 0 0
vin a 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)

xcell a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_8
cload y 0 {load}

.control
set num_threads=1
define larger(first, second) (first + second + abs(first - second)) / 2
define smaller(first, second) (first + second - abs(first - second)) / 2
compose slews values 5e-12 5e-12 1e-10 1.5e-9 1.5e-9
compose loads values 5e-16 1e-12 5e-14 5e-16 1e-12

* output drive as the load search finds it
* the search runs before any transition is known, so it assumes 20 ns, which
* gives a 16.67 ps step and an 80 ns window at its 100 ps slew
alterparam ramp = 1.66667e-10
alterparam t2 = 8.02867e-08
set probe_loads = ( 5e-14 5e-13 )
foreach index 1 2
  alterparam load = $probe_loads[$index]
  reset
  tran 1.66667e-11 1.60553e-07 0 1.66667e-11
  meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
  meas tran fall_transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
  set rise_transition_$index = $&rise_transition
  set fall_transition_$index = $&fall_transition
  destroy all
end
let slope = larger(($rise_transition_2 - $rise_transition_1) / 4.5e-13, ($fall_transition_2 - $fall_transition_1) / 4.5e-13)
let intercept = larger($rise_transition_1 - ($rise_transition_2 - $rise_transition_1) / 9, $fall_transition_1 - ($fall_transition_2 - $fall_transition_1) / 9)
echo drive intercept = $&intercept slope = $&slope
set intercept = $&intercept
set slope = $&slope

* the reference step, then the tool's step and the slower-edge step at each point
foreach point 0 1 2 3 4
  let slew = slews[$point]
  let point_load = loads[$point]
  let ramp = slew / 0.6
  let transition = larger($intercept + $slope * point_load, 5e-12)
  let window = ramp + 4 * transition + 1e-10
  let t2 = 2e-11 + window
  let stop = t2 + window
  let step_tool = larger(smaller(ramp, transition) / 10, 1e-12)
  let step_slower = larger(larger(ramp, transition) / 10, 1e-12)
  echo point $point slew = $&slew load = $&point_load transition = $&transition step_tool = $&step_tool step_slower = $&step_slower
  set stop = $&stop
  set steps = ( $&step_tool $&step_slower )
  alterparam ramp = $&ramp
  alterparam load = $&point_load
  alterparam t2 = $&t2
  reset

  tran 5e-14 $stop 0 5e-14
  meas tran cell_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
  meas tran fall_transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
  meas tran cell_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
  meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
  set reference_cell_fall = $&cell_fall
  set reference_fall_transition = $&fall_transition
  set reference_cell_rise = $&cell_rise
  set reference_rise_transition = $&rise_transition
  destroy all

  set rules = ( tool slower )
  foreach index 1 2
    tran $steps[$index] $stop 0 $steps[$index]
    meas tran cell_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
    meas tran fall_transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
    meas tran cell_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
    meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
    let miss_fall = larger(abs(cell_fall - $reference_cell_fall), abs(fall_transition - $reference_fall_transition))
    let miss_rise = larger(abs(cell_rise - $reference_cell_rise), abs(rise_transition - $reference_rise_transition))
    let worst_ps = 1e12 * larger(miss_fall, miss_rise)
    echo point $point step $rules[$index] worst miss = $&worst_ps ps
    destroy all
  end
end
.endc
.end
