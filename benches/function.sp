PARCEL whole circuit with the trim search, 50 uA into 600 kOhm from an empty rail
.include ../circuits/parcel.spice
.include rig.inc

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0

* rectifier
Irect 0 rect pwl(0 0 1u 0 1.1u 50u)
Vrect rect v1 0

* bench clock at 50 kHz and the test controls, as digital sources
* Analog sources through bridges would make ngspice step back in time across each edge, which the
* Icarus co-simulation cannot follow.
Vcontrol control 0 0
Aclock control clock_d clock50k
.model clock50k d_osc(cntl_array=[0 1] freq_array=[50k 50k] duty_cycle=0.5 init_phase=180 rise_delay=1n fall_delay=1n)
Acontrols [reset_d start_d load_d s5_d s4_d s3_d s2_d s1_d s0_d] controls
.model controls d_source(input_file="$ROOT/tests/cases/function_controls.txt")
Acompare [cmp_out] [cmp_d] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n

* search logic
Alogic [clock_d reset_d start_d load_d s5_d s4_d s3_d s2_d s1_d s0_d cmp_d]
+ [b4_d b3_d b2_d b1_d b0_d bh_d fire_d done_d] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"]

* logic outputs through kit inverters on V2
Aout [b4_d b3_d b2_d b1_d b0_d bh_d fire_d done_d] [b4 b3 b2 b1 b0 bh fire done] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=10n t_fall=10n
Xdrive4 t4 b4 v2 0 sg13g2_inv_1
Xdrive3 t3 b3 v2 0 sg13g2_inv_1
Xdrive2 t2 b2 v2 0 sg13g2_inv_1
Xdrive1 t1 b1 v2 0 sg13g2_inv_1
Xdrive0 t0 b0 v2 0 sg13g2_inv_1
Xdriveh th bh v2 0 sg13g2_inv_1
Xfire1 fire_n fire v2 0 sg13g2_inv_1
Xfire2 cmp_clk fire_n v2 0 sg13g2_inv_1
Rdone done 0 1meg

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
