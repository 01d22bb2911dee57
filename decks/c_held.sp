c_held {{cell}} {{pin}} {{edge}} with {{state}}
* charge to a fixed window end, drawn by a free cell and by a copy whose nets reached by the
* pin's drains and sources are clamped at their starting levels
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}
.param ramp=100p load=1f

vdd vdd 0 {{vdd}}
vss vss 0 0
{{sides}}

vin {{pin}} 0 pwl(0 {{v_start}} {{t_start}} {{v_start}} '{{t_start}}+ramp' {{v_end}})
xfree {{free_ports}}
cload {{output}} 0 'load'

vin_held held_{{pin}} 0 pwl(0 {{v_start}} {{t_start}} {{v_start}} '{{t_start}}+ramp' {{v_end}})
xheld {{held_ports}}
cload_held held_{{output}} 0 'load'
{{held_clamps}}

.control
*@point
alterparam ramp = {{ramp}}
alterparam load = {{load}}
{{side_levels}}
reset
* reset drops every alter, so the clamps take the free cell's operating point again
op
{{held_levels}}
tran {{step}} {{stop}} 0 {{step}}
meas tran base_free_{{index}} find i(vin) at={{t_base}}
meas tran charge_free_{{index}} integ i(vin) from={{t_start}} to={{stop}}
meas tran base_held_{{index}} find i(vin_held) at={{t_base}}
meas tran charge_held_{{index}} integ i(vin_held) from={{t_start}} to={{stop}}
*@end
.endc
.end
