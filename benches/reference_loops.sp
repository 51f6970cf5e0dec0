PARCEL reference loops, ringing after charge pulses into yc and gp, 50 uA into 600 kOhm
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0
Vclock cmp_clk 0 0
Irect 0 rect pwl(0 0 1u 0 1.1u 50u)
Vrect rect v1 0

* charge pulses of 5 fC into the high-impedance node of each loop, 50 us apart
* The core is read as the source-gate voltage of mp1, because gp follows V2 as the shunt recovers.
* The sources reach into the shunt by its flattened node names, so a drawn shunt must label them.
Iyc 0 yc_pulse pwl(0 0 150u 0 150.02u 25n 150.22u 25n 150.24u 0)
Vyc yc_pulse xdut.xshunt.yc 0
Igp 0 gp_pulse pwl(0 0 200u 0 200.02u 25n 200.22u 25n 200.24u 0)
Vgp gp_pulse xdut.xshunt.gp 0

.control
set wr_singlescale
set wr_vecnames
save v(v2) v(xdut.ref_ok) v(xdut.xshunt.yc) v(xdut.xshunt.gp) v(xdut.xshunt.r2top) i(vyc) i(vgp)
tran 20n 250u 0 20n
meas tran ref_ok_v min v(xdut.ref_ok) from=100u to=250u
meas tran v2_v avg v(v2) from=130u to=150u
if ref_ok_v lt 0.6
  echo "Error: reference_loops: the reference is not running before the pulses"
end
let ctat_node = v(xdut.xshunt.yc)
let ctat_inject = i(vyc)
let core_node = v(v2) - v(xdut.xshunt.gp)
let core_inject = i(vgp)
wrdata loops.txt ctat_node ctat_inject core_node core_inject v(xdut.xshunt.r2top)
.endc
