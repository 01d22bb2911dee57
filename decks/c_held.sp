c_held {{cell}} {{pin}} {{edge}} with {{state}}
* charge to a fixed window end, drawn by a free cell and by a copy whose nets reached by the
* pin's drains and sources are clamped at their starting levels
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
{{sides}}

vin {{pin}} 0 pwl(0 {{v_start}} {{t_start}} {{v_start}} {{ramp_end}} {{v_end}})
xfree {{free_ports}}
cload {{output}} 0 {{load}}

vin_held held_{{pin}} 0 pwl(0 {{v_start}} {{t_start}} {{v_start}} {{ramp_end}} {{v_end}})
xheld {{held_ports}}
cload_held held_{{output}} 0 {{load}}
{{held_clamps}}

.control
* each point alters both ramps, both loads and the side levels and runs without reset; the
* clamps take the free copy's operating point of the point, which no clamp reaches
*@point
alter @vin[pwl] = [ 0 {{v_start}} {{t_start}} {{v_start}} {{ramp_end}} {{v_end}} ]
alter @vin_held[pwl] = [ 0 {{v_start}} {{t_start}} {{v_start}} {{ramp_end}} {{v_end}} ]
alter cload = {{load}}
alter cload_held = {{load}}
{{side_levels}}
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
