light chain of sg13g2_inv_1, every stage driving one copy of itself and a wire
* two shaping stages give the dut a gate-driven edge, and the stages after its receiver give
* the receiver a gate and a wire to drive as well. xend closes the chain and drives its wire alone
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
vin in 0 pwl(0 0 {{t_rise}} 0 {{t_rise_end}} {{vdd}} {{t_fall}} {{vdd}} {{t_fall_end}} 0)

xshape1 s1 in vdd vss sg13g2_inv_1
cs1 s1 0 {{wire}}
xshape2 s2 s1 vdd vss sg13g2_inv_1
cs2 s2 0 {{wire}}
xdut y s2 vdd vss sg13g2_inv_1
cy y 0 {{wire}}
xload r1 y vdd vss sg13g2_inv_1
cr1 r1 0 {{wire}}
xnext r2 r1 vdd vss sg13g2_inv_1
cr2 r2 0 {{wire}}
xend r3 r2 vdd vss sg13g2_inv_1
cr3 r3 0 {{wire}}

.control
tran {{step}} {{stop}} 0 {{step}}
* y falls after the input rises, and rises after it falls
meas tran fall_transition trig v(y) val={{fall_first}} fall=1 targ v(y) val={{fall_second}} fall=1
meas tran rise_transition trig v(y) val={{rise_first}} rise=1 targ v(y) val={{rise_second}} rise=1
{{waveform}}
.endc
.end
