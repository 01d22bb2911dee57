direct_cv {{cell}} {{pin}} with {{state}} at {{bias}} V
* one bias point, no grid: small-signal input capacitance of a free cell and of copies clamped
* at the levels before a rising and before a falling edge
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

vin_rise rise_{{pin}} 0 dc {{bias}} ac 1
xrise {{rise_ports}}
cload_rise rise_{{output}} 0 {{load}}
{{rise_clamps}}

vin_fall fall_{{pin}} 0 dc {{bias}} ac 1
xfall {{fall_ports}}
cload_fall fall_{{output}} 0 {{load}}
{{fall_clamps}}

.control
alter vin dc = 0
op
{{rise_levels}}
alter vin dc = {{vdd}}
op
{{fall_levels}}
alter vin dc = {{bias}}
ac lin 1 {{frequency}} {{frequency}}
let free = -imag(i(vin)) / (2 * pi * {{frequency}})
let rise = -imag(i(vin_rise)) / (2 * pi * {{frequency}})
let fall = -imag(i(vin_fall)) / (2 * pi * {{frequency}})
print free rise fall
.endc
.end
