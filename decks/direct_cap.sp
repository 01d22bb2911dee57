direct_cap {{cell}} {{pin}} {{edge}} with {{state}}
* one point, fixed step, no table: the independent run behind pincap verify
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
{{sides}}
vin {{pin}} 0 pwl(0 {{v_start}} {{t_start}} {{v_start}} {{t_end}} {{v_end}})
xdut {{connections}} {{cell}}
cload {{output}} 0 {{load}}

.control
tran {{step}} {{stop}} 0 {{step}}
meas tran base find i(vin) at={{t_base}}
meas tran charge integ i(vin) from={{t_start}} to={{t_end}}
.endc
.end
