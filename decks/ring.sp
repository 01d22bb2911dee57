ring of {{stages}} {{cell}} through {{pin}}{{tied}}, {{segment}} F of metal on every stage output
* the stages close on net n0; the nodes start from alternating rails so that the ring leaves
* its metastable point at once, and v(n0) is written for the period
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}
.option reltol=1e-4 num_threads=1

{{subckt}}

vdd vdd 0 {{vdd}}
vss vss 0 0
{{ties}}
{{instances}}
.ic {{start}}

.control
tran {{step}} {{stop}} 0 {{step}}
wrdata {{waveform}} v(n0)
.endc
.end
