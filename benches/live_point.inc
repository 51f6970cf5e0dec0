* PARCEL live operating point
* The regulator also has a zero-current state, so an operating point is steered to the live one
* from the node voltages of a settled transient at tt, moved with the rail and the clamp level that
* each process gives (start_point 0 to 3: tt, ff_cold, ss, ff_hot). V1 sits at the clamp level at
* 50 uA and at 2 mA. At 5 uA the series path does not limit, V1 sits near V2 and the cascode gate
* of the limit mirror's reference (xseries.iref_gate) holds only the charge of the last limiting
* input, so no operating point stands for that input.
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
.nodeset v(xdut.xseries.at_limit)={v1_level} v(xdut.xseries.at_limit_bar)=0 v(xdut.xseries.armed_limit)={v2_level}
.nodeset v(xdut.xclamp.f)={v1_level} v(xdut.xclamp.e)=0
