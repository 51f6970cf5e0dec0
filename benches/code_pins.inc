* PARCEL trim pins from a stored code
.param code=32

* trim pins through kit inverters on V2
* The sources stand for the tag's code memory, whose outputs follow V2. Each bit is a source of
* its own (1 or 0) that a control section can alter during a run.
Vcode4 code_bit4 0 {floor(code/32)-2*floor(code/64)}
Vcode3 code_bit3 0 {floor(code/16)-2*floor(code/32)}
Vcode2 code_bit2 0 {floor(code/8)-2*floor(code/16)}
Vcode1 code_bit1 0 {floor(code/4)-2*floor(code/8)}
Vcode0 code_bit0 0 {floor(code/2)-2*floor(code/4)}
Vcodeh code_bith 0 {code-2*floor(code/2)}
Bcode4 c4 0 v=v(v2)*v(code_bit4)
Bcode3 c3 0 v=v(v2)*v(code_bit3)
Bcode2 c2 0 v=v(v2)*v(code_bit2)
Bcode1 c1 0 v=v(v2)*v(code_bit1)
Bcode0 c0 0 v=v(v2)*v(code_bit0)
Bcodeh ch 0 v=v(v2)*v(code_bith)
Xdrive4 t4 c4 v2 0 sg13g2_inv_1
Xdrive3 t3 c3 v2 0 sg13g2_inv_1
Xdrive2 t2 c2 v2 0 sg13g2_inv_1
Xdrive1 t1 c1 v2 0 sg13g2_inv_1
Xdrive0 t0 c0 v2 0 sg13g2_inv_1
Xdriveh th ch v2 0 sg13g2_inv_1
