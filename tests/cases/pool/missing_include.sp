rc step response whose load model file is absent
.include nothere_load.lib
r1 in out 1k
vin in 0 pulse(0 1.2 10p 1f 1f 1n 2n)
.control
tran 0.05p 100p
meas tran v_late find v(out) at=40p
.endc
.end
