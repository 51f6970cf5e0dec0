* logic outputs as a reset leaves them, from a stored code
.param code=12
Bb4 b4 0 v={1.2*(floor(code/32)-2*floor(code/64))}
Bb3 b3 0 v={1.2*(floor(code/16)-2*floor(code/32))}
Bb2 b2 0 v={1.2*(floor(code/8)-2*floor(code/16))}
Bb1 b1 0 v={1.2*(floor(code/4)-2*floor(code/8))}
Bb0 b0 0 v={1.2*(floor(code/2)-2*floor(code/4))}
Bbh bh 0 v={1.2*(code-2*floor(code/2))}
Vfire fire 0 0

.control
* start from an empty rail at the safe code and the corner's temperature
alterparam code=12
reset
option temp=$corner_temperature
stop when v(v2) > 0.95
tran 50n 50u
meas tran probe_cross when v(v2)=0.9 rise=1
meas tran probe_input find i(vrect) when v(v2)=0.9 rise=1
let probe_delay = probe_cross - 1e-6
echo "probe_code = $trim_code"
echo "probe_delay = $&probe_delay"
echo "probe_input = $&probe_input"
.endc
.end
