reference point of sg13g2_inv_1 driving four copies of itself
* two shaping stages give the dut a gate-driven edge; vsense carries the charge of the four loads
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
vin in 0 pwl(0 0 {{t_rise}} 0 {{t_rise_end}} {{vdd}} {{t_fall}} {{vdd}} {{t_fall_end}} 0)

xshape1 s1 in vdd vss sg13g2_inv_1
xdummy1a d1a s1 vdd vss sg13g2_inv_1
xdummy1b d1b s1 vdd vss sg13g2_inv_1
xdummy1c d1c s1 vdd vss sg13g2_inv_1
xshape2 s2 s1 vdd vss sg13g2_inv_1
xdummy2a d2a s2 vdd vss sg13g2_inv_1
xdummy2b d2b s2 vdd vss sg13g2_inv_1
xdummy2c d2c s2 vdd vss sg13g2_inv_1
xdut y s2 vdd vss sg13g2_inv_1
vsense y load 0
xload1 l1 load vdd vss sg13g2_inv_1
xload2 l2 load vdd vss sg13g2_inv_1
xload3 l3 load vdd vss sg13g2_inv_1
xload4 l4 load vdd vss sg13g2_inv_1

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
