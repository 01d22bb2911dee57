three_state_disable {{cell}} {{pin}} to {{output}} {{edge}} with {{state}}
* the input edge as in nldm.sp turns the driver off, and the output drifts from its driven level
* toward the other rail through the pull resistor of the hold source; the delay ends where it has
* moved {{move_share}} of the supply from its level just before the edge, the transition is its
* drift between the slew thresholds
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
{{sides}}
vscale edge_scale 0 dc {{scale}}
bin {{pin}} 0 v = {{v_start}} + ({{v_end}} - {{v_start}}) * pwl(min(max((time * 1e9 - {{t_start_ns}}) / max(v(edge_scale), 1e-6), 0), {{edge_end}}),
+ {{edge_points}})
xdut {{connections}} {{cell}}
cload {{output}} 0 {{load}}

.control
* each point alters the scale, load and side levels and runs without reset, which would parse
* the netlist again and undo every alter
*@point
alter vscale dc = {{scale}}
alter cload = {{load}}
{{side_levels}}
tran {{step}} {{stop}} 0 {{step}}
meas tran level_{{index}} find v({{output}}) at={{t_start}}
let target_{{index}} = level_{{index}} {{toward}} {{move}}
meas tran delay_{{index}} trig v({{pin}}) val={{v_input}} {{input_edge}}=1 targ v({{output}}) val=$&target_{{index}} {{output_edge}}=1
meas tran transition_{{index}} trig v({{output}}) val={{v_slew_first}} {{output_edge}}=1 targ v({{output}}) val={{v_slew_second}} {{output_edge}}=1
*@end
.endc
.end
