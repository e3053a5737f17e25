Seed probe, trnoise and trrandom type 2 (50 mV, 1 ns samples) under a fixed rndseed, value at 10.5 ns
.options rndseed=7

vtrnoise trnoise 0 dc 0 trnoise(0.05 1n 0 0)
vtrrandom trrandom 0 dc 0 trrandom(2 1n 0 0.05 0)

.control
set num_threads=1
tran 0.1n 20n
meas tran trnoise_at find v(trnoise) at=10.5n
meas tran trrandom_at find v(trrandom) at=10.5n
.endc
.end
