PARCEL power-up at the safe code, trim search, power loss and reload of the stored code
.include ../circuits/parcel.spice
.include rig.inc
.include tag_rig.inc
.param istep=2m
.param gap_length={rload > 100k ? 100u : 50u}

* rectifier: a step from an empty rail, a gap that takes V2 below the reset level, and the return;
* the memory is blank, so the first start runs the search
Irect 0 rect pwl(0 0 1u 0 1.1u {istep} 480u {istep} 480.1u 0 {480u+gap_length} 0 {480.1u+gap_length} {istep})

.control
set wr_singlescale
set wr_vecnames
save v(v2) i(vrect) v(t4) v(t3) v(t2) v(t1) v(t0) v(th) v(xdut.ref_ok) v(m5) v(m4) v(m3) v(m2) v(m1) v(m0)
tran 50n 780u
let iin = i(vrect)
wrdata power_cycle.txt v(v2) iin v(t4) v(t3) v(t2) v(t1) v(t0) v(th) v(m5) v(m4) v(m3) v(m2) v(m1) v(m0)
meas tran ref_ok_v min v(xdut.ref_ok) from=100u to=480u
if ref_ok_v lt 0.6
  echo "Error: power_cycle: the reference is not running"
end
.endc
