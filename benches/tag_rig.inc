* PARCEL tag rig for the power-up benches
.param clock_hz=50k

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0
Vrect rect v1 0

* bench clock and the tag's power-on reset: V2 at 0.9 V, synchronised by one flop
* The reset level sits below the V2 that the safe code gives at every corner. The analog crossings
* (the reset level and the comparator's output) reach the logic through flops on a second clock a
* quarter period after the falling edge on which trim_sar fires the comparator and a quarter
* period before the rising edge on which it reads cmp, so the co-simulation sees them move only on
* that clock's edges, which are breakpoints of the analog solver. The clock rises at 0, 20, 40 us
* and the sampling clock at 15, 35, 55 us.
Vcontrol control 0 0
Aclock control clock_d bench_clock
.model bench_clock d_osc(cntl_array=[0 1] freq_array=[{clock_hz} {clock_hz}] duty_cycle=0.5 init_phase=180 rise_delay=1n fall_delay=1n)
Asample control sample_d sample_clock
.model sample_clock d_osc(cntl_array=[0 1] freq_array=[{clock_hz} {clock_hz}] duty_cycle=0.5 init_phase=270 rise_delay=1n fall_delay=1n)
Bpor por 0 v=v(v2)
Areset [por] [por_a_d] reset_level
.model reset_level adc_bridge in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n
Async por_a_d sample_d null null por_sync_d por_sync_n_d sampler
.model sampler d_dff(ic=0 clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n)

* reset pulse with the rail still empty, so the logic leaves its unknown state before V2 moves
Apulse [pulse_d] pulse_source
.model pulse_source d_source(input_file="$ROOT/tests/cases/power_up_controls.txt")
Areset_gate [por_sync_d pulse_d] por_d reset_gate
.model reset_gate d_or(rise_delay=1n fall_delay=1n)
Acompare [cmp_out] [cmp_a_d] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n
Acmp_sample cmp_a_d sample_d null null cmp_d cmp_n_d sampler

* code memory preset, {trim, th} and its valid bit, each 0 or 1 V, set before the run
Vpreset5 p5 0 0
Vpreset4 p4 0 0
Vpreset3 p3 0 0
Vpreset2 p2 0 0
Vpreset1 p1 0 0
Vpreset0 p0 0 0
Vpreset_valid pv 0 0
Apreset [p5 p4 p3 p2 p1 p0 pv] [p5_d p4_d p3_d p2_d p1_d p0_d pv_d] preset_level
.model preset_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n

* tag: trim_sar, the code memory and the controller that searches once and loads after each reset
Alogic [clock_d por_d cmp_d p5_d p4_d p3_d p2_d p1_d p0_d pv_d]
+ [b4_d b3_d b2_d b1_d b0_d bh_d fire_d done_d start_d load_d m5_d m4_d m3_d m2_d m1_d m0_d] tag_logic
* The logic's outputs leave 200 ns after their clock edge, more than the longest time step (the
* print step): an output due inside an accepted step would make d_cosim cut that step back to it,
* and a retry shorter still would ask Icarus, which cannot step back, for an earlier time.
.model tag_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tag_power_up.vvp"] delay=200n

* logic outputs through kit inverters on V2
Aout [b4_d b3_d b2_d b1_d b0_d bh_d fire_d] [b4 b3 b2 b1 b0 bh fire] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=10n t_fall=10n
Xdrive4 t4 b4 v2 0 sg13g2_inv_1
Xdrive3 t3 b3 v2 0 sg13g2_inv_1
Xdrive2 t2 b2 v2 0 sg13g2_inv_1
Xdrive1 t1 b1 v2 0 sg13g2_inv_1
Xdrive0 t0 b0 v2 0 sg13g2_inv_1
Xdriveh th bh v2 0 sg13g2_inv_1
Xfire1 fire_n fire v2 0 sg13g2_inv_1
Xfire2 cmp_clk fire_n v2 0 sg13g2_inv_1

* views for the bench only: the code memory ({trim, th}, a bit high when set), the sampling
* clock and the logic's reset
Aview [m5_d m4_d m3_d m2_d m1_d m0_d sample_d por_d] [m5 m4 m3 m2 m1 m0 sample_view reset_view] view_out
.model view_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10n t_fall=10n
Rm5 m5 0 1meg
Rm4 m4 0 1meg
Rm3 m3 0 1meg
Rm2 m2 0 1meg
Rm1 m1 0 1meg
Rm0 m0 0 1meg
Rsample_view sample_view 0 1meg
Rreset_view reset_view 0 1meg
