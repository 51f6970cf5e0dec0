PARCEL reference start-up from an empty rail, 50 uA into 600 kOhm at the mid code
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0
Vclock cmp_clk 0 0
Irect 0 rect pwl(0 0 1u 0 1.1u 50u)
Vrect rect v1 0

.control
set wr_singlescale
set wr_vecnames
save v(v2) v(xdut.ref_ok) v(xdut.xshunt.gn) v(xdut.xshunt.gk) v(xdut.xshunt.gp) v(xdut.xshunt.yc) v(xdut.xshunt.x)
tran 20n 120u 0 20n
let ref_ok = v(xdut.ref_ok)
let gn = v(xdut.xshunt.gn)
let gk = v(xdut.xshunt.gk)
let mp1_vsg = v(v2) - v(xdut.xshunt.gp)
let yc = v(xdut.xshunt.yc)
let x = v(xdut.xshunt.x)
wrdata start.txt v(v2) ref_ok gn gk mp1_vsg yc x
.endc
