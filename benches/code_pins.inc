* PARCEL trim pins from a stored code
.param code=32

* trim pins through kit inverters on V2
* The sources stand for the tag's code memory, whose outputs follow V2.
Bcode4 c4 0 v=v(v2)*({floor(code/32)-2*floor(code/64)})
Bcode3 c3 0 v=v(v2)*({floor(code/16)-2*floor(code/32)})
Bcode2 c2 0 v=v(v2)*({floor(code/8)-2*floor(code/16)})
Bcode1 c1 0 v=v(v2)*({floor(code/4)-2*floor(code/8)})
Bcode0 c0 0 v=v(v2)*({floor(code/2)-2*floor(code/4)})
Bcodeh ch 0 v=v(v2)*({code-2*floor(code/2)})
Xdrive4 t4 c4 v2 0 sg13g2_inv_1
Xdrive3 t3 c3 v2 0 sg13g2_inv_1
Xdrive2 t2 c2 v2 0 sg13g2_inv_1
Xdrive1 t1 c1 v2 0 sg13g2_inv_1
Xdrive0 t0 c0 v2 0 sg13g2_inv_1
Xdriveh th ch v2 0 sg13g2_inv_1
