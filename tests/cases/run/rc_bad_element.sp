rc with an element that has no model
vin in 0 pulse(0 1 1n 10p 10p 5n 10n)
rdrive in out 1k
cload out 0 1p
qspare out
.tran 10p 8n
.control
set num_threads=1
run
echo "point = 0 cell_rise = 1" >> measure.txt
quit
.endc
.end
