PARCEL whole circuit with the trim search on a 5 kHz clock, 50 uA into 600 kOhm
.include ../circuits/parcel.spice
.include rig.inc
.include function_rig.inc
.param clock_hz=5k
.model controls d_source(input_file="$ROOT/tests/cases/function_controls_5k.txt")

.control
save v(v2) v(vtarget_source) v(done) v(xdut.ref_ok) v(t4) v(t3) v(t2) v(t1) v(t0) v(th)
tran 200n 4200u
meas tran v2_search_v avg v(v2) from=4100u to=4200u
meas tran target_v avg v(vtarget_source) from=4100u to=4200u
meas tran done_v min v(done) from=4100u to=4200u
meas tran ref_ok_v min v(xdut.ref_ok) from=300u to=4200u
if ref_ok_v lt 0.6
  echo "Error: function: the reference is not running"
end
if done_v lt 0.6
  echo "Error: function: the search has not ended"
end

* read the code back from the trim pins
foreach pin t4 t3 t2 t1 t0 th
  meas tran pin_$pin avg v($pin) from=4100u to=4200u
end
let code_found = 32*(pin_t4 lt 0.6) + 16*(pin_t3 lt 0.6) + 8*(pin_t2 lt 0.6) + 4*(pin_t1 lt 0.6) + 2*(pin_t0 lt 0.6) + (pin_th lt 0.6)
let v2_error_mv = (v2_search_v - target_v)*1000
print code_found v2_error_mv
.endc
