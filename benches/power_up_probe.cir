* logic outputs as a reset leaves them, from a stored code, each bit a source of its own that the
* trim prologue alters during its run
.param code=12
Vcode4 code_bit4 0 {floor(code/32)-2*floor(code/64)}
Vcode3 code_bit3 0 {floor(code/16)-2*floor(code/32)}
Vcode2 code_bit2 0 {floor(code/8)-2*floor(code/16)}
Vcode1 code_bit1 0 {floor(code/4)-2*floor(code/8)}
Vcode0 code_bit0 0 {floor(code/2)-2*floor(code/4)}
Vcodeh code_bith 0 {code-2*floor(code/2)}
Bb4 b4 0 v=1.2*v(code_bit4)
Bb3 b3 0 v=1.2*v(code_bit3)
Bb2 b2 0 v=1.2*v(code_bit2)
Bb1 b1 0 v=1.2*v(code_bit1)
Bb0 b0 0 v=1.2*v(code_bit0)
Bbh bh 0 v=1.2*v(code_bith)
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
