PARCEL shunt loop gain by Tian injection at the bypass drain
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc
.param iin=50u
.param tinject=400u vpulse=0 ipulse=0

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vclock cmp_clk 0 0

* Tian probe, return side byp_shunt, forward side v2, for AC and for pulses and steps
Vprobe byp_shunt v2 dc 0 ac 1 pwl(0 0 {tinject} 0 {tinject+50n} {vpulse} {tinject+250n} {vpulse} {tinject+300n} 0
+ {tinject+150u} 0 {tinject+150.05u} {vpulse})
Iprobe 0 injection dc 0 ac 0 pwl(0 0 {tinject} 0 {tinject+50n} {ipulse} {tinject+250n} {ipulse} {tinject+300n} 0
+ {tinject+150u} 0 {tinject+150.05u} {ipulse})
Vinjection injection v2 0

* rectifier: 50 uA for the trim prologue, iin for the loop
Itrim 0 rect pwl(0 0 1u 0 1.1u {50u*trimming})
Irect 0 rect dc {(1-trimming)*iin} pwl(0 0 1u 0 1.1u {(1-trimming)*iin})
Vrect rect v1 0

* Sparse, not the sign-off's KLU, for this bench's operating points: KLU, which has no absolute
* pivot tolerance, reported singular matrices in the dynamic gmin stepping of these points (21
* warnings in the stability benches of the run of d13cc66, none with Sparse in the run of 8a6af34)
.option sparse

* The regulator also has a zero-current state: the operating point is steered to the live one.
.include live_point.inc

.include trim.inc

.control
* The loop is measured in AC at the operating point of the trimmed code. An earlier bench took it
* from pulses on a rail brought up from empty; at 2 mA into 600 kOhm the loop leaves a residue of
* its DC step near 1e-10 A, below the solver's resolution, so the sign of the DC gain was lost.
* The margin at 5 uA, where no operating point stands, is a review run from pulses
* (benches/stability_low.sp, make stability-low).
* Newton iteration needs more steps than the default from the nodesets to the live state.
* Try the start points in turn, and keep the first live one.
option itl1=2000
set found = 0
foreach point 0 1 2 3
  if $found eq 0
    alterparam start_point=$point
    reset
    option temp=$corner_temperature
    op
    let live = (v(xdut.ref_ok) gt 0.6) * (-i(vprobe) gt 0.5e-6)
    if live gt 0.5
      set found = 1
    end
  end
end
* Where Newton reaches no live point from any of them (the resistors of a drawn block add nodes
* that no nodeset names), the circuit is brought up from an empty rail in a 300 us transient at the
* trimmed code, and every node's voltage at its end becomes a nodeset of a copy of this run's deck.
if $found eq 0
  echo "note: stability: no start point reached the live state, so Newton starts from every node at the end of a 300 us start from an empty rail"
  reset
  option temp=$corner_temperature
  tran 200n 300u uic
  wrnodev live_nodes.ic
  shell sh $ROOT/benches/live_deck.sh run.sp live_nodes.ic live_circuit.sp
  source live_circuit.sp
  alterparam code=$trim_code
  reset
  option temp=$corner_temperature
  op
  let live = (v(xdut.ref_ok) gt 0.6) * (-i(vprobe) gt 0.5e-6)
  if live gt 0.5
    set found = 1
  end
end
* Failing that too, the loop comes from pulses on a rail brought up from empty: a voltage pulse in
* series with the bypass drain, then a current pulse into V2, each in its own transient, and a
* step of the same size 150 us later for the loop gain at DC.
if $found eq 1
  let loop_v1_v = v(v1)
  let loop_v2_v = v(v2)
  let loop_ref_ok_v = v(xdut.ref_ok)
  let loop_bypass_ua = -i(vprobe)*1e6
  print loop_v1_v loop_v2_v loop_ref_ok_v loop_bypass_ua
  if loop_ref_ok_v lt 0.6
    echo "Error: stability: the loop's operating point has no running reference"
  end
  if loop_bypass_ua lt 0.5
    echo "Error: stability: the bypass device carries no current at the loop's operating point"
  end

  * voltage and current injection
  ac dec 20 10 1g
  let y = v(byp_shunt)
  let x = v(v2)
  wrdata loop_v.txt y x
  alter @vprobe[acmag]=0
  alter @iprobe[acmag]=1
  ac dec 20 10 1g
  wrdata loop_i.txt i(vprobe)
else
  echo "note: stability: no start point converged to a live state, so the loop comes from pulses on a rail brought up from empty"
  save v(byp_shunt) v(v2) i(vprobe) i(vinjection) v(xdut.ref_ok)
  alterparam vpulse=20m
  alterparam ipulse=0
  reset
  option temp=$corner_temperature
  tran 50n 750u 0 50n uic
  meas tran loop_v2_v avg v(v2) from=380u to=400u
  meas tran loop_ref_ok_v min v(xdut.ref_ok) from=380u to=400u
  meas tran loop_bypass_a avg i(vprobe) from=380u to=400u
  let loop_bypass_ua = -loop_bypass_a*1e6
  print loop_bypass_ua
  if loop_ref_ok_v lt 0.6
    echo "Error: stability: the loop's operating point has no running reference"
  end
  if loop_bypass_ua lt 0.5
    echo "Error: stability: the bypass device carries no current at the loop's operating point"
  end
  let y = v(byp_shunt)
  let x = v(v2)
  wrdata loop_v.txt y x
  alterparam vpulse=0
  alterparam ipulse=20u
  reset
  option temp=$corner_temperature
  tran 50n 750u 0 50n uic
  let probe = i(vprobe)
  let inject = i(vinjection)
  wrdata loop_i.txt probe inject
end
.endc
