c_three_state {{cell}} {{pin}} {{edge}} with {{state}}
* charge drawn by the three-state output from the start of its input ramp with the driver off,
* to the delay threshold and over the whole ramp; nothing but the ramp source drives the pin
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
{{sides}}
vin {{pin}} 0 pwl(0 {{v_start}} {{t_start}} {{v_start}} {{ramp_end}} {{v_end}})
xdut {{connections}} {{cell}}

.control
* each point alters the ramp and side levels and runs without reset, which would parse the
* netlist again and undo an alter of the pwl vector
*@point
alter @vin[pwl] = [ 0 {{v_start}} {{t_start}} {{v_start}} {{ramp_end}} {{v_end}} ]
{{side_levels}}
tran {{step}} {{stop}} 0 {{step}}
meas tran base_{{index}} find i(vin) at={{t_base}}
meas tran charge_{{index}} integ i(vin) from={{t_start}} to={{t_end}}
meas tran whole_{{index}} integ i(vin) from={{t_start}} to={{ramp_end}}
*@end
.endc
.end
