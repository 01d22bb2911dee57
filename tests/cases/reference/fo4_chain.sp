fo4 chain of sg13g2_inv_1, a second deck for the reference transitions
* three shaping stages each loaded by four gates, every receiver driving four gates of its own as
* in decks/reference.sp, a finer fixed step than the reference deck,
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
xa1f1 a1f1 a1 vdd vss sg13g2_inv_1
xa1f2 a1f2 a1 vdd vss sg13g2_inv_1
xa1f3 a1f3 a1 vdd vss sg13g2_inv_1
xa1f4 a1f4 a1 vdd vss sg13g2_inv_1
x1b b1 n1 vdd vss sg13g2_inv_1
xb1f1 b1f1 b1 vdd vss sg13g2_inv_1
xb1f2 b1f2 b1 vdd vss sg13g2_inv_1
xb1f3 b1f3 b1 vdd vss sg13g2_inv_1
xb1f4 b1f4 b1 vdd vss sg13g2_inv_1
x1c c1 n1 vdd vss sg13g2_inv_1
xc1f1 c1f1 c1 vdd vss sg13g2_inv_1
xc1f2 c1f2 c1 vdd vss sg13g2_inv_1
xc1f3 c1f3 c1 vdd vss sg13g2_inv_1
xc1f4 c1f4 c1 vdd vss sg13g2_inv_1
x2 n2 n1 vdd vss sg13g2_inv_1
x2a a2 n2 vdd vss sg13g2_inv_1
xa2f1 a2f1 a2 vdd vss sg13g2_inv_1
xa2f2 a2f2 a2 vdd vss sg13g2_inv_1
xa2f3 a2f3 a2 vdd vss sg13g2_inv_1
xa2f4 a2f4 a2 vdd vss sg13g2_inv_1
x2b b2 n2 vdd vss sg13g2_inv_1
xb2f1 b2f1 b2 vdd vss sg13g2_inv_1
xb2f2 b2f2 b2 vdd vss sg13g2_inv_1
xb2f3 b2f3 b2 vdd vss sg13g2_inv_1
xb2f4 b2f4 b2 vdd vss sg13g2_inv_1
x2c c2 n2 vdd vss sg13g2_inv_1
xc2f1 c2f1 c2 vdd vss sg13g2_inv_1
xc2f2 c2f2 c2 vdd vss sg13g2_inv_1
xc2f3 c2f3 c2 vdd vss sg13g2_inv_1
xc2f4 c2f4 c2 vdd vss sg13g2_inv_1
x3 n3 n2 vdd vss sg13g2_inv_1
x3a a3 n3 vdd vss sg13g2_inv_1
xa3f1 a3f1 a3 vdd vss sg13g2_inv_1
xa3f2 a3f2 a3 vdd vss sg13g2_inv_1
xa3f3 a3f3 a3 vdd vss sg13g2_inv_1
xa3f4 a3f4 a3 vdd vss sg13g2_inv_1
x3b b3 n3 vdd vss sg13g2_inv_1
xb3f1 b3f1 b3 vdd vss sg13g2_inv_1
xb3f2 b3f2 b3 vdd vss sg13g2_inv_1
xb3f3 b3f3 b3 vdd vss sg13g2_inv_1
xb3f4 b3f4 b3 vdd vss sg13g2_inv_1
x3c c3 n3 vdd vss sg13g2_inv_1
xc3f1 c3f1 c3 vdd vss sg13g2_inv_1
xc3f2 c3f2 c3 vdd vss sg13g2_inv_1
xc3f3 c3f3 c3 vdd vss sg13g2_inv_1
xc3f4 c3f4 c3 vdd vss sg13g2_inv_1
xdut out n3 vdd vss sg13g2_inv_1
xl1 l1 out vdd vss sg13g2_inv_1
xl1f1 l1f1 l1 vdd vss sg13g2_inv_1
xl1f2 l1f2 l1 vdd vss sg13g2_inv_1
xl1f3 l1f3 l1 vdd vss sg13g2_inv_1
xl1f4 l1f4 l1 vdd vss sg13g2_inv_1
xl2 l2 out vdd vss sg13g2_inv_1
xl2f1 l2f1 l2 vdd vss sg13g2_inv_1
xl2f2 l2f2 l2 vdd vss sg13g2_inv_1
xl2f3 l2f3 l2 vdd vss sg13g2_inv_1
xl2f4 l2f4 l2 vdd vss sg13g2_inv_1
xl3 l3 out vdd vss sg13g2_inv_1
xl3f1 l3f1 l3 vdd vss sg13g2_inv_1
xl3f2 l3f2 l3 vdd vss sg13g2_inv_1
xl3f3 l3f3 l3 vdd vss sg13g2_inv_1
xl3f4 l3f4 l3 vdd vss sg13g2_inv_1
xl4 l4 out vdd vss sg13g2_inv_1
xl4f1 l4f1 l4 vdd vss sg13g2_inv_1
xl4f2 l4f2 l4 vdd vss sg13g2_inv_1
xl4f3 l4f3 l4 vdd vss sg13g2_inv_1
xl4f4 l4f4 l4 vdd vss sg13g2_inv_1

.control
tran 0.2p 6n 0 0.2p
meas tran out_rise trig v(out) val=0.24 rise=1 targ v(out) val=0.96 rise=1
meas tran out_fall trig v(out) val=0.96 fall=1 targ v(out) val=0.24 fall=1
.endc
.end
