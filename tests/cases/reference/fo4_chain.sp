fo4 chain of sg13g2_inv_1, a second deck for the reference transitions
* three shaping stages each loaded by four gates, a finer fixed step than the reference deck,
* and the dut's transitions read at its own output
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option reltol=1e-4 num_threads=1

vdd vdd 0 1.2
vss vss 0 0
vin in 0 pwl(0 0 40p 0 70p 1.2 3n 1.2 3.03n 0)

x1 n1 in vdd vss sg13g2_inv_1
x1a a1 n1 vdd vss sg13g2_inv_1
x1b b1 n1 vdd vss sg13g2_inv_1
x1c c1 n1 vdd vss sg13g2_inv_1
x2 n2 n1 vdd vss sg13g2_inv_1
x2a a2 n2 vdd vss sg13g2_inv_1
x2b b2 n2 vdd vss sg13g2_inv_1
x2c c2 n2 vdd vss sg13g2_inv_1
x3 n3 n2 vdd vss sg13g2_inv_1
x3a a3 n3 vdd vss sg13g2_inv_1
x3b b3 n3 vdd vss sg13g2_inv_1
x3c c3 n3 vdd vss sg13g2_inv_1
xdut out n3 vdd vss sg13g2_inv_1
xl1 l1 out vdd vss sg13g2_inv_1
xl2 l2 out vdd vss sg13g2_inv_1
xl3 l3 out vdd vss sg13g2_inv_1
xl4 l4 out vdd vss sg13g2_inv_1

.control
tran 0.2p 6n 0 0.2p
meas tran out_rise trig v(out) val=0.24 rise=1 targ v(out) val=0.96 rise=1
meas tran out_fall trig v(out) val=0.96 fall=1 targ v(out) val=0.24 fall=1
.endc
.end
