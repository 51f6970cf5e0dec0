PARCEL clamp loop gain by Tian injection at the bypass drain
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc
.param iin=50u

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vshunt v2 byp_shunt 0
Vclock cmp_clk 0 0

* Tian probe, return side byp_clamp, forward side v1
Vprobe byp_clamp v1 dc 0 ac 1
Iprobe 0 v1 dc 0 ac 0

* rectifier
Irect 0 rect dc {iin} pwl(0 0 1u 0 1.1u {iin})
Vrect rect v1 0

* The regulator also has a zero-current state, so the operating point is steered to the live one.
.nodeset v(v2)=1.19 v(v1)={iin > 10u ? 2.0 : 1.23} v(xdut.ref_ok)=1.19 v(xdut.gap)=0 v(xdut.iref)=0.5
.nodeset v(xdut.xshunt.gp)=0.84 v(xdut.xshunt.gn)=0.2 v(xdut.xshunt.sr)=0.073 v(xdut.xshunt.x)=0
.nodeset v(xdut.xshunt.yc)=0.47 v(xdut.xshunt.xc)=0.21 v(xdut.xshunt.gc)=0.85 v(xdut.xshunt.r2top)=0.8
.nodeset v(xdut.xshunt.tap)=0.64 v(xdut.xshunt.ns)=0.19 v(xdut.xshunt.d)=0.25 v(xdut.xshunt.q)=1.18 v(xdut.xshunt.h)=0

.control
set wr_singlescale
set wr_vecnames

* operating point at the mid code, checked for a running reference and a conducting clamp
* Newton iteration needs more steps than the default from the nodesets to the live state.
option itl1=2000
op
let loop_v1_v = v(v1)
let loop_v2_v = v(v2)
let loop_ref_ok_v = v(xdut.ref_ok)
let loop_clamp_ua = -i(vprobe)*1e6
print loop_v1_v loop_v2_v loop_ref_ok_v loop_clamp_ua
if loop_ref_ok_v lt 0.6
  echo "Error: clamp_stability: the operating point has no running reference"
end
if loop_clamp_ua lt 1
  echo "Error: clamp_stability: the clamp's bypass device carries no current at the operating point"
end

* voltage and current injection
ac dec 20 10 1g
let y = v(byp_clamp)
let x = v(v1)
wrdata loop_v.txt y x
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 10 1g
wrdata loop_i.txt i(vprobe)
.endc
