rc delay over drive resistance
.include {{load}}
.param rdrive=1k
vin in 0 pulse(0 1 1n 10p 10p 20n 40n)
rdrive in out {rdrive}
.tran 10p 30n
.control
set num_threads=1
let point = 0
foreach resistance {{resistances}}
  alterparam rdrive = $resistance
  reset
  run
  meas tran cell_rise trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
  meas tran rise_transition trig v(out) val=0.2 rise=1 targ v(out) val=0.8 rise=1
  echo "point = $&point cell_rise = $&cell_rise rise_transition = $&rise_transition" >> measure.txt
  let point = point + 1
end
quit
.endc
.end
