PARCEL shunt loop gain at 5 uA into 600 kOhm by Tian injection at the bypass drain, in the time domain
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc
.param iin=5u
.param tinject=400u vpulse=0 ipulse=0

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vclock cmp_clk 0 0

* Tian probe, return side byp_shunt, forward side v2, pulsed and then stepped once the rail has settled
Vprobe byp_shunt v2 pwl(0 0 {tinject} 0 {tinject+50n} {vpulse} {tinject+250n} {vpulse} {tinject+300n} 0
+ {tinject+150u} 0 {tinject+150.05u} {vpulse})
Iprobe 0 injection pwl(0 0 {tinject} 0 {tinject+50n} {ipulse} {tinject+250n} {ipulse} {tinject+300n} 0
+ {tinject+150u} 0 {tinject+150.05u} {ipulse})
Vinjection injection v2 0

* rectifier: 50 uA for the trim prologue, iin for the loop
Itrim 0 rect pwl(0 0 1u 0 1.1u {50u*trimming})
Irect 0 rect pwl(0 0 1u 0 1.1u {(1-trimming)*iin})
Vrect rect v1 0

.include trim.inc

.control
* At 5 uA the series path does not limit and no operating point stands for the input (the limit
* mirror's cascode gate holds only charge), so the loop is measured from pulses on a rail brought up from empty: a voltage pulse in series with
* the bypass drain, then a current pulse into V2, each in its own transient. A step of the same
* size 150 us after each pulse gives the loop gain at DC. The loop leaves only a residue of that
* step, of a few nanoamperes at 600 kOhm, so the step is given 200 us to settle.
save v(byp_shunt) v(v2) i(vprobe) i(vinjection) v(xdut.ref_ok)

* 5 uA into 600 kOhm
alterparam vpulse=20m
alterparam ipulse=0
reset
option temp=$corner_temperature
tran 50n 750u 0 50n
meas tran low_v2_v avg v(v2) from=380u to=400u
meas tran low_ref_ok_v min v(xdut.ref_ok) from=380u to=400u
meas tran low_bypass_a avg i(vprobe) from=380u to=400u
let low_bypass_ua = -low_bypass_a*1e6
print low_bypass_ua
if low_ref_ok_v lt 0.6
  echo "Error: stability_low: the reference is not running before the pulses"
end
if low_bypass_ua lt 0.5
  echo "Error: stability_low: the bypass device carries no current before the pulses"
end
let y = v(byp_shunt)
let x = v(v2)
wrdata low_v.txt y x
alterparam vpulse=0
alterparam ipulse=20u
reset
option temp=$corner_temperature
tran 50n 750u 0 50n
let probe = i(vprobe)
let inject = i(vinjection)
wrdata low_i.txt probe inject
.endc
