* Trim prologue
* The code is found at 27 C at 50 uA into 600 kOhm, as at wafer test, in one transient from an
* empty rail: V2 settled at the mid code gives the offset in half steps, V2 at that code gives the
* real step size, and V2 at the corrected code checks it. Each code is held 100 us, twice the
* time V2 takes to come within 0.1 mV after a code step at tt (the code step review run). The
* bench then runs at the corner's temperature. A deck that resets after this must set the
* temperature again.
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
stop when time > 200u
tran 200n 400u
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
let code_bit = 0
foreach bit 0 1 2 3 4
  let code_bit = floor(first_code/2^($bit + 1)) - 2*floor(first_code/2^($bit + 2))
  alter vcode$bit dc = $&code_bit
end
let code_bit = first_code - 2*floor(first_code/2)
alter vcodeh dc = $&code_bit
delete all
stop when time > 300u
resume
meas tran trim_first_v avg v(v2) from=290u to=300u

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
foreach bit 0 1 2 3 4
  let code_bit = floor(trim_code/2^($bit + 1)) - 2*floor(trim_code/2^($bit + 2))
  alter vcode$bit dc = $&code_bit
end
let code_bit = trim_code - 2*floor(trim_code/2)
alter vcodeh dc = $&code_bit
delete all
resume
meas tran trim_v avg v(v2) from=390u to=400u
let trim_error_mv = (trim_v - $trim_target)*1000
print trim_error_mv
if abs(trim_error_mv) gt 20
  echo "Error: trim prologue: the trimmed V2 is more than 20 mV from the target"
end

* hand over at the trimmed code and the corner's temperature
alterparam code=$trim_code
alterparam trimming=0
reset
option temp=$corner_temperature
.endc
