reference point of sg13g2_inv_1 driving four copies of itself
* two shaping stages give the dut a gate-driven edge; vsense carries the charge of the four loads
* every receiver (the four loads and the three side loads of each shaping stage) drives four
* copies of sg13g2_inv_1, as a stage of a real chain does, so that no receiver switches unloaded
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
vin in 0 pwl(0 0 {{t_rise}} 0 {{t_rise_end}} {{vdd}} {{t_fall}} {{vdd}} {{t_fall_end}} 0)

xshape1 s1 in vdd vss sg13g2_inv_1
xdummy1a d1a s1 vdd vss sg13g2_inv_1
xd1af1 d1af1 d1a vdd vss sg13g2_inv_1
xd1af2 d1af2 d1a vdd vss sg13g2_inv_1
xd1af3 d1af3 d1a vdd vss sg13g2_inv_1
xd1af4 d1af4 d1a vdd vss sg13g2_inv_1
xdummy1b d1b s1 vdd vss sg13g2_inv_1
xd1bf1 d1bf1 d1b vdd vss sg13g2_inv_1
xd1bf2 d1bf2 d1b vdd vss sg13g2_inv_1
xd1bf3 d1bf3 d1b vdd vss sg13g2_inv_1
xd1bf4 d1bf4 d1b vdd vss sg13g2_inv_1
xdummy1c d1c s1 vdd vss sg13g2_inv_1
xd1cf1 d1cf1 d1c vdd vss sg13g2_inv_1
xd1cf2 d1cf2 d1c vdd vss sg13g2_inv_1
xd1cf3 d1cf3 d1c vdd vss sg13g2_inv_1
xd1cf4 d1cf4 d1c vdd vss sg13g2_inv_1
xshape2 s2 s1 vdd vss sg13g2_inv_1
xdummy2a d2a s2 vdd vss sg13g2_inv_1
xd2af1 d2af1 d2a vdd vss sg13g2_inv_1
xd2af2 d2af2 d2a vdd vss sg13g2_inv_1
xd2af3 d2af3 d2a vdd vss sg13g2_inv_1
xd2af4 d2af4 d2a vdd vss sg13g2_inv_1
xdummy2b d2b s2 vdd vss sg13g2_inv_1
xd2bf1 d2bf1 d2b vdd vss sg13g2_inv_1
xd2bf2 d2bf2 d2b vdd vss sg13g2_inv_1
xd2bf3 d2bf3 d2b vdd vss sg13g2_inv_1
xd2bf4 d2bf4 d2b vdd vss sg13g2_inv_1
xdummy2c d2c s2 vdd vss sg13g2_inv_1
xd2cf1 d2cf1 d2c vdd vss sg13g2_inv_1
xd2cf2 d2cf2 d2c vdd vss sg13g2_inv_1
xd2cf3 d2cf3 d2c vdd vss sg13g2_inv_1
xd2cf4 d2cf4 d2c vdd vss sg13g2_inv_1
xdut y s2 vdd vss sg13g2_inv_1
vsense y load 0
xload1 l1 load vdd vss sg13g2_inv_1
xl1f1 l1f1 l1 vdd vss sg13g2_inv_1
xl1f2 l1f2 l1 vdd vss sg13g2_inv_1
xl1f3 l1f3 l1 vdd vss sg13g2_inv_1
xl1f4 l1f4 l1 vdd vss sg13g2_inv_1
xload2 l2 load vdd vss sg13g2_inv_1
xl2f1 l2f1 l2 vdd vss sg13g2_inv_1
xl2f2 l2f2 l2 vdd vss sg13g2_inv_1
xl2f3 l2f3 l2 vdd vss sg13g2_inv_1
xl2f4 l2f4 l2 vdd vss sg13g2_inv_1
xload3 l3 load vdd vss sg13g2_inv_1
xl3f1 l3f1 l3 vdd vss sg13g2_inv_1
xl3f2 l3f2 l3 vdd vss sg13g2_inv_1
xl3f3 l3f3 l3 vdd vss sg13g2_inv_1
xl3f4 l3f4 l3 vdd vss sg13g2_inv_1
xload4 l4 load vdd vss sg13g2_inv_1
xl4f1 l4f1 l4 vdd vss sg13g2_inv_1
xl4f2 l4f2 l4 vdd vss sg13g2_inv_1
xl4f3 l4f3 l4 vdd vss sg13g2_inv_1
xl4f4 l4f4 l4 vdd vss sg13g2_inv_1

.control
tran {{step}} {{stop}} 0 {{step}}
* y falls after the input rises, and rises after it falls
meas tran fall_transition trig v(y) val={{fall_first}} fall=1 targ v(y) val={{fall_second}} fall=1
meas tran rise_transition trig v(y) val={{rise_first}} rise=1 targ v(y) val={{rise_second}} rise=1
meas tran base_fall find i(vsense) at={{t_rise}}
meas tran charge_fall integ i(vsense) from={{t_rise}} to={{t_fall}}
meas tran base_rise find i(vsense) at={{t_fall}}
meas tran charge_rise integ i(vsense) from={{t_fall}} to={{stop}}
{{waveform}}
.endc
.end
