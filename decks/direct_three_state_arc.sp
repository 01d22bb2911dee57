direct_three_state_arc {{cell}} {{pin}} to {{output}} {{kind}} {{edge}} with {{state}}
* one point, no table: the input edge as a PWL source through the shape's points at the slew,
* a fixed fine step, and the output on its load, held or pulled toward the other rail through
* the resistor of the sides; the delay ends at {{target_text}}
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
{{sides}}
vin {{pin}} 0 pwl({{edge_pwl}})
xdut {{connections}} {{cell}}
cload {{output}} 0 {{load}}

.control
tran {{step}} {{stop}} 0 {{step}}
meas tran level find v({{output}}) at={{t_start}}
let target = {{target}}
meas tran delay trig v({{pin}}) val={{v_input}} {{input_edge}}=1 targ v({{output}}) val=$&target {{output_edge}}=1
.endc
.end
