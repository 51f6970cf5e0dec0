PARCEL V2 after a trim code step of 8 LSB, 50 uA into 600 kOhm
.include ../circuits/parcel.spice
.include rig.inc
.param first=32 second=48

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0
Vclock cmp_clk 0 0
Irect 0 rect pwl(0 0 1u 0 1.1u 50u)
Vrect rect v1 0

* code pins: first code, the second from 200 us, the first again from 400 us
Bswitch code_now 0 v={first} + ({second}-{first})*(time >= 200u)*(time < 400u)
Rswitch code_now 0 1meg
Bcode4 c4 0 v=v(v2)*(floor(v(code_now)/32+1e-6)-2*floor(v(code_now)/64+1e-6))
Bcode3 c3 0 v=v(v2)*(floor(v(code_now)/16+1e-6)-2*floor(v(code_now)/32+1e-6))
Bcode2 c2 0 v=v(v2)*(floor(v(code_now)/8+1e-6)-2*floor(v(code_now)/16+1e-6))
Bcode1 c1 0 v=v(v2)*(floor(v(code_now)/4+1e-6)-2*floor(v(code_now)/8+1e-6))
Bcode0 c0 0 v=v(v2)*(floor(v(code_now)/2+1e-6)-2*floor(v(code_now)/4+1e-6))
Bcodeh ch 0 v=v(v2)*(floor(v(code_now)+1e-6)-2*floor(v(code_now)/2+1e-6))
Xdrive4 t4 c4 v2 0 sg13g2_inv_1
Xdrive3 t3 c3 v2 0 sg13g2_inv_1
Xdrive2 t2 c2 v2 0 sg13g2_inv_1
Xdrive1 t1 c1 v2 0 sg13g2_inv_1
Xdrive0 t0 c0 v2 0 sg13g2_inv_1
Xdriveh th ch v2 0 sg13g2_inv_1

.control
save v(v2)
tran 100n 600u
meas tran v2_before_up avg v(v2) from=190u to=200u
meas tran v2_up_10us find v(v2) at=210u
meas tran v2_up_30us find v(v2) at=230u
meas tran v2_up_55us find v(v2) at=255u
meas tran v2_up_final avg v(v2) from=390u to=400u
meas tran v2_down_10us find v(v2) at=410u
meas tran v2_down_30us find v(v2) at=430u
meas tran v2_down_55us find v(v2) at=455u
meas tran v2_down_final avg v(v2) from=590u to=600u
let step_mv = (v2_up_final - v2_before_up)*1000
let up_lag_10us_mv = (v2_up_final - v2_up_10us)*1000
let up_lag_30us_mv = (v2_up_final - v2_up_30us)*1000
let up_lag_55us_mv = (v2_up_final - v2_up_55us)*1000
let down_lag_10us_mv = (v2_down_10us - v2_down_final)*1000
let down_lag_30us_mv = (v2_down_30us - v2_down_final)*1000
let down_lag_55us_mv = (v2_down_55us - v2_down_final)*1000
print step_mv up_lag_10us_mv up_lag_30us_mv up_lag_55us_mv down_lag_10us_mv down_lag_30us_mv down_lag_55us_mv
.endc
