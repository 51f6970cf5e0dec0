* Trim prologue
* The code is found at 27 C at 50 uA into 600 kOhm, as at wafer test: a settled run at the mid
* code gives the offset in half steps, a run at that code gives the real step size, and a run at
* the corrected code checks it. The bench then runs at the corner's temperature. A deck that
* resets after this must set the temperature again.
.control
set wr_singlescale
set wr_vecnames

* read the corner's temperature
tran 1n 2n
let corner_temperature = v(temperature)[0]
set corner_temperature = $&corner_temperature

* settle at the mid code
alterparam trimming=1
alterparam code=32
reset
option temp=27
tran 200n 200u
meas tran trim_mid_v avg v(v2) from=190u to=200u
meas tran trim_target_v avg v(vtarget_source) from=190u to=200u
meas tran trim_mid_ref_ok min v(xdut.ref_ok) from=190u to=200u
set trim_target = $&trim_target_v
set trim_mid = $&trim_mid_v
if trim_mid_ref_ok lt 0.6
  echo "Error: trim prologue: the reference is not running at the mid code"
end

* round the offset to half steps of 5 mV
let first_code = 32 + floor((trim_target_v - trim_mid_v)/0.005 + 0.5)
if first_code lt 0
  let first_code = 0
end
if first_code gt 63
  let first_code = 63
end
set first_code = $&first_code
alterparam code=$first_code
reset
option temp=27
tran 200n 200u
meas tran trim_first_v avg v(v2) from=190u to=200u

* correct with the step size just seen
let half_step = 0.005
if $first_code ne 32
  let half_step = (trim_first_v - $trim_mid)/($first_code - 32)
end
let trim_code = $first_code + floor(($trim_target - trim_first_v)/half_step + 0.5)
if trim_code lt 0
  let trim_code = 0
end
if trim_code gt 63
  let trim_code = 63
end
set trim_code = $&trim_code
echo "trim_code = $trim_code"

* check the code
alterparam code=$trim_code
reset
option temp=27
tran 200n 200u
meas tran trim_v avg v(v2) from=190u to=200u
let trim_error_mv = (trim_v - $trim_target)*1000
print trim_error_mv
if abs(trim_error_mv) gt 20
  echo "Error: trim prologue: the trimmed V2 is more than 20 mV from the target"
end

* hand over at the corner's temperature
alterparam trimming=0
reset
option temp=$corner_temperature
.endc
