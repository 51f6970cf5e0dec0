PARCEL V2 droop in a 5 us input gap into 600 kOhm
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc
.param iin=50u rload=600k

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0
Vclock cmp_clk 0 0

* rectifier: 50 uA for the trim prologue, then a 5 us gap at 200 us
Itrim 0 rect pwl(0 0 1u 0 1.1u {50u*trimming})
Igap 0 rect pwl(0 0 1u 0 1.1u {(1-trimming)*iin} 200u {(1-trimming)*iin} 200.1u 0 205u 0 205.1u {(1-trimming)*iin})
Vrect rect v1 0

* Tighten reltol for the gap detector's edges: at 1e-4 the solver accepts loose points while V1
* falls at the start of a gap and then stops with 'timestep too small' at V1.
.option reltol=1e-5

.include trim.inc

.control
save v(v2) i(vrect) i(vshunt) v(xdut.gap) v(xdut.xshunt.d) v(xdut.xshunt.r2top)
tran 20n 260u
let iin = i(vrect)
let r2top = v(xdut.xshunt.r2top)
wrdata gap.txt v(v2) iin i(vshunt) v(xdut.gap) v(xdut.xshunt.d) r2top
meas tran gap_before_v max v(xdut.gap) from=100u to=199u
.endc
