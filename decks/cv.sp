cv {{cell}} {{pin}} with {{state}}
* small-signal input capacitance against DC bias at {{frequency}} Hz: a free cell, and copies
* clamped at the levels before a rising and before a falling edge
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
{{sides}}

vin {{pin}} 0 dc 0 ac 1
xfree {{free_ports}}
cload {{output}} 0 {{load}}

vin_rise rise_{{pin}} 0 dc 0 ac 1
xrise {{rise_ports}}
cload_rise rise_{{output}} 0 {{load}}
{{rise_clamps}}

vin_fall fall_{{pin}} 0 dc 0 ac 1
xfall {{fall_ports}}
cload_fall fall_{{output}} 0 {{load}}
{{fall_clamps}}

.control
* clamp levels from the free cell's operating point with the pin low, then high
alter vin dc = 0
op
{{rise_levels}}
alter vin dc = {{vdd}}
op
{{fall_levels}}
*@point
alter vin dc = {{bias}}
alter vin_rise dc = {{bias}}
alter vin_fall dc = {{bias}}
ac lin 1 {{frequency}} {{frequency}}
let free_{{index}} = -imag(i(vin)) / (2 * pi * {{frequency}})
let rise_{{index}} = -imag(i(vin_rise)) / (2 * pi * {{frequency}})
let fall_{{index}} = -imag(i(vin_fall)) / (2 * pi * {{frequency}})
print free_{{index}} rise_{{index}} fall_{{index}}
*@end
.endc
.end
