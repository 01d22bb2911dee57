direct_cap {{cell}} {{pin}} {{edge}} with {{state}}
* one point, no table: charge from the start of the ramp to the delay threshold with a fixed
* fine step, then charge to the window
* end, free and clamped, with a step of its own; the window takes the output transition this
* run measures, so no table under test sets it
* the gate current before the edge is a mean over the last steps, because after the opposite
* edge the trapezoidal rule leaves a current that alternates from step to step
* in the two-edge form the input first makes the opposite edge and holds, and only the charge
* to the threshold is read: the operating point is that of the opposite level, so
* the clamps would hold the wrong levels, and the window analysis is not run
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
{{sides}}

vin {{pin}} 0 pwl({{history}} {{t_start}} {{v_start}} {{t_end}} {{v_end}})
xfree {{free_ports}}
cload {{output}} 0 {{load}}

vin_held held_{{pin}} 0 pwl({{history}} {{t_start}} {{v_start}} {{t_end}} {{v_end}})
xheld {{held_ports}}
cload_held held_{{output}} 0 {{load}}
{{held_clamps}}

.control
op
{{held_levels}}
tran {{step}} {{ramp_stop}} 0 {{step}}
meas tran base avg i(vin) from={{t_base}} to={{t_start}}
meas tran charge integ i(vin) from={{t_start}} to={{t_threshold}}
if {{windowed}}
tran {{window_step}} {{stop}} 0 {{window_step}}
{{window}}
print window_end
meas tran base_total find i(vin) at={{t_base}}
meas tran charge_total integ i(vin) from={{t_start}} to=$&window_end
meas tran base_held find i(vin_held) at={{t_base}}
meas tran charge_held integ i(vin_held) from={{t_start}} to=$&window_end
end
.endc
.end
