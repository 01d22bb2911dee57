sg13_lv_nmos on-current from the kit models
.lib cornerMOSlv.lib mos_tt
xn d g 0 0 sg13_lv_nmos w=1u l=0.13u
vd d 0 1.2
vg g 0 1.2
.control
op
let i_on = -i(vd)
print i_on
.endc
.end
