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

* The regulator also has a zero-current state, so the operating point is steered to the live one,
* from the node voltages of a settled transient at tt, moved with the rail and the clamp level that
* each process gives. V1 sits at the clamp level at both inputs.
.param start_point=0
.param v2_level={start_point == 1 ? 1.12 : (start_point == 2 ? 1.28 : (start_point == 3 ? 1.11 : 1.21))}
.param v1_level={start_point == 1 ? 1.98 : (start_point == 2 ? 2.30 : (start_point == 3 ? 1.80 : 2.03))}
.nodeset v(v2)={v2_level} v(v1)={v1_level} v(xdut.ref_ok)={v2_level} v(xdut.gap)=0 v(xdut.iref)={v2_level - 0.06}
.nodeset v(xdut.xshunt.gp)={v2_level - 0.341} v(xdut.xshunt.gk)=0.361 v(xdut.xshunt.gn)=0.178 v(xdut.xshunt.sc)=0.193
.nodeset v(xdut.xshunt.sr)=0.061 v(xdut.xshunt.x)=0.002 v(xdut.xshunt.xh)=0.002 v(xdut.xshunt.xs)=0.175
.nodeset v(xdut.xshunt.yc)=0.431 v(xdut.xshunt.xc)=0.154 v(xdut.xshunt.gc)={v2_level - 0.338} v(xdut.xshunt.r2top)={v2_level - 0.379}
.nodeset v(xdut.xshunt.tap)={v2_level - 0.614} v(xdut.xshunt.s4)=0.161 v(xdut.xshunt.ns)=0.180 v(xdut.xshunt.nw)={v2_level - 0.218}
.nodeset v(xdut.xshunt.pc)={v2_level - 0.557} v(xdut.xshunt.kr)=0.198 v(xdut.xshunt.kg)=0.382 v(xdut.xshunt.d)=0.263
.nodeset v(xdut.xshunt.q)={v2_level - 0.007} v(xdut.xshunt.hp)={v2_level} v(xdut.xshunt.h)=0 v(xdut.xshunt.gapb)={v2_level}
.nodeset v(xdut.xseries.bias_high)=0.580 v(xdut.xseries.bias_low)=0.069 v(xdut.xseries.bias_ref)=0.507
.nodeset v(xdut.xseries.cascode)=0.638 v(xdut.xseries.edge)=0.064 v(xdut.xseries.gap_early)=0
.nodeset v(xdut.xseries.latched)=0 v(xdut.xseries.latched_bar)={v1_level} v(xdut.xseries.ready)={v2_level}
.nodeset v(xdut.xseries.ref_bar)=0 v(xdut.xseries.release)=0 v(xdut.xseries.sink_gate)=0.507
.nodeset v(xdut.xseries.mirror)={v1_level - 0.69} v(xdut.xseries.held)={v1_level - 0.69}
.nodeset v(xdut.xseries.limited)={v2_level + 0.151} v(xdut.xseries.sense)={v2_level + 0.144} v(xdut.xseries.switched)={v2_level + 0.059}
.nodeset v(xdut.xseries.start_off)={v1_level} v(xdut.xseries.well)={v1_level} v(xdut.xseries.switch_gate)=0
.nodeset v(xdut.xseries.quiet_sense)={v2_level + 0.143} v(xdut.xseries.high_sense)={v2_level + 0.140} v(xdut.xseries.armed)={v2_level}
.nodeset v(xdut.xseries.armed_quiet)={v2_level} v(xdut.xseries.ready_quiet)={v2_level} v(xdut.xseries.ready_supply)={v2_level}
.nodeset v(xdut.xseries.replica_low)=0 v(xdut.xseries.replica_high_bar)=0 v(xdut.xseries.boost_ref)=0.25
.nodeset v(xdut.xseries.iref_gate)={v2_level + 0.78} v(xdut.xseries.ramp)={v1_level - 0.3}
.nodeset v(xdut.xseries.start_gate)={v1_level} v(xdut.xseries.return_drain)={v1_level} v(xdut.xseries.collapsed_pull)={v2_level - 0.05}
.nodeset v(xdut.xseries.start_supply)=0 v(xdut.xseries.start_loop)=0 v(xdut.xseries.start_out)={v2_level}
.nodeset v(xdut.xclamp.f)={v1_level} v(xdut.xclamp.e)=0


.control
set wr_singlescale
set wr_vecnames

* operating point at the mid code, checked for a running reference and a conducting clamp
* Newton iteration needs more steps than the default from the nodesets to the live state.
* Try the rail and clamp levels of tt, ff_cold, ss and ff_hot in turn, and keep the first live operating point.
option itl1=2000
set found = 0
foreach point 0 1 2 3
  if $found eq 0
    alterparam start_point=$point
    reset
    op
    let live = (v(xdut.ref_ok) gt 0.6) * (-i(vprobe) gt 1e-6)
    if live gt 0.5
      set found = 1
    end
  end
end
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
