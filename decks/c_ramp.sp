c_ramp {{cell}} {{pin}} {{edge}} with {{state}}
* charge drawn by the pin over its input ramp, output loaded and free
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}
.param ramp=100p load=1f

vdd vdd 0 {{vdd}}
vss vss 0 0
{{sides}}
vin {{pin}} 0 pwl(0 {{v_start}} {{t_start}} {{v_start}} '{{t_start}}+ramp' {{v_end}})
xdut {{connections}} {{cell}}
cload {{output}} 0 'load'

.control
*@point
alterparam ramp = {{ramp}}
alterparam load = {{load}}
{{side_levels}}
reset
tran {{step}} {{stop}} 0 {{step}}
meas tran base_{{index}} find i(vin) at={{t_base}}
meas tran charge_{{index}} integ i(vin) from={{t_start}} to={{t_end}}
*@end
.endc
.end
