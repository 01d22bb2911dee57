c_after {{cell}} {{pin}} {{edge}} with {{state}}
* charge drawn by the pin up to the delay threshold after the opposite edge: the input starts
* at the level the measured edge ends at, makes the opposite edge at the reference slew, holds,
* and then makes the measured edge; output loaded and free
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
{{sides}}
vin {{pin}} 0 pwl({{history}} {{t_start}} {{v_start}} {{ramp_end}} {{v_end}})
xdut {{connections}} {{cell}}
cload {{output}} 0 {{load}}

.control
* each point alters the measured ramp, load and side levels and runs without reset, as the
* c_ramp decks do; the output level just before the measured edge shows that the hold settled;
* the gate current before the edge is a mean over the last steps, because the trapezoidal rule
* leaves a current that alternates from step to step after the opposite edge
*@point
alter @vin[pwl] = [ {{history}} {{t_start}} {{v_start}} {{ramp_end}} {{v_end}} ]
alter cload = {{load}}
{{side_levels}}
tran {{step}} {{stop}} 0 {{step}}
meas tran base_{{index}} avg i(vin) from={{t_base}} to={{t_start}}
meas tran charge_{{index}} integ i(vin) from={{t_start}} to={{t_end}}
meas tran settled_{{index}} find v({{output}}) at={{t_base}}
*@end
.endc
.end
