PARCEL gap signal at the lowest inputs, mid code
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc
.param iin=5u rload=600k

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0
Vclock cmp_clk 0 0
Irect 0 rect pwl(0 0 1u 0 1.1u {iin})
Vrect rect v1 0

* Tighten reltol for the gap detector's edges: at 1e-4 the solver accepts loose points while V1
* falls at the start of a gap and then stops with 'timestep too small' at V1.
.option reltol=1e-5

.control
save v(v2) v(xdut.gap)
tran 200n 600u
meas tran v2_settled_v avg v(v2) from=500u to=600u
meas tran gap_settled_max_v max v(xdut.gap) from=500u to=600u
.endc
