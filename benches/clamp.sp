PARCEL V1 at 2 mA input from an empty rail, from 5 uA and after a gap
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0
Vclock cmp_clk 0 0

* rectifier: 2 mA from an empty rail, 5 uA, 2 mA, a 5 us gap, 2 mA
Isteps 0 rect pwl(0 0 1u 0 1.1u 2m 60u 2m 60.1u 5u 210u 5u 210.1u 2m 270u 2m 270.1u 0 275u 0 275.1u 2m)
Vrect rect v1 0

* Tighten reltol for the gap detector's edges: at 1e-4 the solver accepts loose points while V1
* falls at the start of a gap and then stops with 'timestep too small' at V1.
.option reltol=1e-5

.control
save v(v1) v(v2)
tran 100n 335u
meas tran v1_max_v max v(v1)
meas tran v1_settled_v avg v(v1) from=50u to=60u
meas tran v1_low_v avg v(v1) from=200u to=210u
meas tran v1_from_low_v max v(v1) from=210u to=270u
meas tran v1_after_gap_v max v(v1) from=275u to=335u
.endc
