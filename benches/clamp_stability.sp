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

* Sparse, not the sign-off's KLU, for this bench's operating points: KLU, which has no absolute
* pivot tolerance, reported singular matrices in the dynamic gmin stepping of these points (21
* warnings in the stability benches of the run of d13cc66, none with Sparse in the run of 8a6af34)
.option sparse

* The regulator also has a zero-current state: the operating point is steered to the live one.
.include live_point.inc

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
* Where Newton reaches no live point from any of them (the resistors of a drawn block add nodes
* that no nodeset names), the circuit is brought up from an empty rail in a 300 us transient, and
* every node's voltage at its end becomes a nodeset of a copy of this run's deck.
if $found eq 0
  echo "note: clamp_stability: no start point reached the live state, so Newton starts from every node at the end of a 300 us start from an empty rail"
  reset
  tran 200n 300u uic
  wrnodev live_nodes.ic
  shell sh $ROOT/benches/live_deck.sh run.sp live_nodes.ic live_circuit.sp
  source live_circuit.sp
  op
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
