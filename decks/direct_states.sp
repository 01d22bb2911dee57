direct_states {{cell}} {{pin}} {{edge}} with {{state}}
* one point per side state at the reference slew and load, no table: charge from the start of
* the ramp to the delay threshold with a fixed fine step, then charge to the window end, free
* and clamped, with a step of its own; the window takes the output transition each run measures
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
{{sides}}

vin {{pin}} 0 pwl(0 {{v_start}} {{t_start}} {{v_start}} {{t_end}} {{v_end}})
xfree {{free_ports}}
cload {{output}} 0 {{load}}

vin_held held_{{pin}} 0 pwl(0 {{v_start}} {{t_start}} {{v_start}} {{t_end}} {{v_end}})
xheld {{held_ports}}
cload_held held_{{output}} 0 {{load}}
{{held_clamps}}

.control
* each state alters the side levels and runs without reset; the clamps take the free copy's
* operating point of the state, which no clamp reaches
*@point
{{side_levels}}
op
{{held_levels}}
tran {{step}} {{ramp_stop}} 0 {{step}}
meas tran base_{{index}} find i(vin) at={{t_base}}
meas tran charge_{{index}} integ i(vin) from={{t_start}} to={{t_threshold}}
tran {{window_step}} {{stop}} 0 {{window_step}}
{{window}}
print window_end_{{index}}
meas tran base_total_{{index}} find i(vin) at={{t_base}}
meas tran charge_total_{{index}} integ i(vin) from={{t_start}} to=$&window_end_{{index}}
meas tran base_held_{{index}} find i(vin_held) at={{t_base}}
meas tran charge_held_{{index}} integ i(vin_held) from={{t_start}} to=$&window_end_{{index}}
*@end
.endc
.end
