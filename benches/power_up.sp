PARCEL power-up of a trimmed part from an empty rail, safe code, then the stored code
.include ../circuits/parcel.spice
.include rig.inc
.include tag_rig.inc
.param istep=2m

* rectifier: one step from an empty rail; the probe below moves it to the worst clock phase
Irect 0 rect pwl(0 0 1u 0 1.1u {trimming*50u + (1-trimming)*istep})

.control
set wr_singlescale
set wr_vecnames

* find the stored code and the time to the reset level in a copy of this deck without the logic
* The copy runs as a second ngspice process, because Icarus runs once in a process and the logic
* must not see the probe's runs.
shell sh $ROOT/benches/power_up_probe.sh $ROOT run.sp
source probe_result.cir
setcirc 2

* program the memory with the code of the search at 27 C
let preset_bit = 0
foreach bit 5 4 3 2 1 0
  let preset_bit = floor(probe_code/2^$bit) - 2*floor(probe_code/2^($bit + 1))
  alter vpreset$bit dc = $&preset_bit
end
alter vpreset_valid dc = 1

* Step so that V2 reaches the reset level 0.2 us after an edge of the sampling clock (15 us and
* every 20 us after), which leaves the reset flop a whole period before it samples the level.
let lead = 15.2e-6 - probe_delay
let step_time = lead - 20e-6*floor((lead - 1e-6)/20e-6)
let step_end = step_time + 0.1e-6
alter @irect[pwl] = [ 0 0 $&step_time 0 $&step_end $&probe_input ]

save v(v2) i(vrect) v(t4) v(t3) v(t2) v(t1) v(t0) v(th) v(xdut.ref_ok) v(m5) v(m4) v(m3) v(m2) v(m1) v(m0) v(sample_view) v(reset_view)
tran 50n 115u
let iin = i(vrect)
wrdata power_up.txt v(v2) iin v(t4) v(t3) v(t2) v(t1) v(t0) v(th) v(m5) v(m4) v(m3) v(m2) v(m1) v(m0) v(sample_view) v(reset_view)
meas tran ref_ok_v min v(xdut.ref_ok) from=95u to=115u
if ref_ok_v lt 0.6
  echo "Error: power_up: the reference is not running"
end
.endc
