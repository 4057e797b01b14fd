Measure that cannot succeed
Vramp ramp 0 PWL(0 0 1n 1.2)
Rload ramp 0 1k
.control
tran 10p 1n
meas tran never_reached when v(ramp)=5 rise=1
meas tran half_way when v(ramp)=0.6 rise=1
.endc
.end
