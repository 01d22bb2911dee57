direct_three_state {{cell}} {{pin}} {{edge}} with {{state}}
* one point, no table: the three-state output driven by the ideal ramp with the driver off,
* with a fixed fine step of its own, and the charge to the delay threshold with the gate
* current before the edge taken out
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
{{sides}}
vin {{pin}} 0 pwl(0 {{v_start}} {{t_start}} {{v_start}} {{t_end}} {{v_end}})
xdut {{connections}} {{cell}}

.control
tran {{step}} {{stop}} 0 {{step}}
meas tran base find i(vin) at={{t_base}}
meas tran charge integ i(vin) from={{t_start}} to={{t_threshold}}
.endc
.end
