direct_ramp {{cell}} {{pin}} {{edge}} with {{state}}
* charge over the ramp with a fixed fine step, one point per side state, no table
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
{{sides}}

vin {{pin}} 0 pwl(0 {{v_start}} {{t_start}} {{v_start}} {{t_end}} {{v_end}})
xdut {{connections}} {{cell}}
cload {{output}} 0 {{load}}

.control
*@point
{{side_levels}}
reset
tran {{step}} {{ramp_stop}} 0 {{step}}
meas tran base_{{index}} find i(vin) at={{t_base}}
meas tran charge_{{index}} integ i(vin) from={{t_start}} to={{t_end}}
*@end
.endc
.end
