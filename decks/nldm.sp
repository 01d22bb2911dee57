nldm {{cell}} {{pin}} to {{output}} {{edge}} with {{state}}
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
{{sides}}
vin {{pin}} 0 pwl(0 {{v_start}} {{t_start}} {{v_start}} {{ramp_end}} {{v_end}})
xdut {{connections}} {{cell}}
cload {{output}} 0 {{load}}

.control
* each point alters the ramp, load and side levels and runs without reset, which would parse
* the netlist again and undo an alter of the pwl vector
*@point
alter @vin[pwl] = [ 0 {{v_start}} {{t_start}} {{v_start}} {{ramp_end}} {{v_end}} ]
alter cload = {{load}}
{{side_levels}}
tran {{step}} {{stop}} 0 {{step}}
meas tran delay_{{index}} trig v({{pin}}) val={{v_input}} {{input_edge}}=1 targ v({{output}}) val={{v_output}} {{output_edge}}=1
meas tran transition_{{index}} trig v({{output}}) val={{v_slew_first}} {{output_edge}}=1 targ v({{output}}) val={{v_slew_second}} {{output_edge}}=1
*@end
.endc
.end
