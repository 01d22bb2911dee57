rc step response, 1k and 10f
r1 in out 1k
c1 out 0 10f
vin in 0 pulse(0 1.2 10p 1f 1f 1n 2n)
.control
tran 0.05p 100p
meas tran t_half trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1
meas tran v_late find v(out) at=40p
.endc
.end
