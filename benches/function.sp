PARCEL whole circuit with the trim search, 50 uA into 600 kOhm from an empty rail
.include ../circuits/parcel.spice
.include rig.inc
.include function_rig.inc
.model controls d_source(input_file="$ROOT/tests/cases/function_controls.txt")

.control
save v(v2) v(vtarget_source) v(done) v(xdut.ref_ok) v(t4) v(t3) v(t2) v(t1) v(t0) v(th)
tran 100n 560u
meas tran v2_search_v avg v(v2) from=540u to=560u
meas tran target_v avg v(vtarget_source) from=540u to=560u
meas tran done_v min v(done) from=540u to=560u
meas tran ref_ok_v min v(xdut.ref_ok) from=100u to=560u
if ref_ok_v lt 0.6
  echo "Error: function: the reference is not running"
end
if done_v lt 0.6
  echo "Error: function: the search has not ended"
end

* read the code back from the trim pins
foreach pin t4 t3 t2 t1 t0 th
  meas tran pin_$pin avg v($pin) from=540u to=560u
end
let code_found = 32*(pin_t4 lt 0.6) + 16*(pin_t3 lt 0.6) + 8*(pin_t2 lt 0.6) + 4*(pin_t1 lt 0.6) + 2*(pin_t0 lt 0.6) + (pin_th lt 0.6)
let v2_error_mv = (v2_search_v - target_v)*1000
print code_found v2_error_mv
.endc
