RC step whose output never reaches one of its thresholds
* source and load
vin in 0 pwl(0 0 0.1n 0 0.2n 3.3)
r1 in out 1k
c1 out 0 1p

.control
set num_threads = 1
tran 10p 5n

* the midpoint is reached, a level above the supply never is
meas tran d0 trig v(in) val=1.65 rise=1 targ v(out) val=1.65 rise=1
meas tran d1 trig v(in) val=1.65 rise=1 targ v(out) val=5 rise=1
.endc
.end
