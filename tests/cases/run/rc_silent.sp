rc that writes no measure file
vin in 0 pulse(0 1 1n 10p 10p 5n 10n)
rdrive in out 1k
cload out 0 1p
.tran 10p 8n
.control
set num_threads=1
run
meas tran cell_rise trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
quit
.endc
.end
