rc with a bad vector expression
vin in 0 pulse(0 1 1n 10p 10p 5n 10n)
rdrive in out 1k
cload out 0 1p
.tran 10p 8n
.control
set num_threads=1
run
meas tran cell_rise trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
let spare = nosuchvector * 2
echo "point = 0 cell_rise = $&cell_rise" >> measure.txt
echo "point = 1 cell_rise = $&cell_rise" >> measure.txt
quit
.endc
.end
