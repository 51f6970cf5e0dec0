* PARCEL function bench rig
.param clock_hz=50k

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0

* rectifier
Irect 0 rect pwl(0 0 1u 0 1.1u 50u)
Vrect rect v1 0

* bench clock and the test controls, as digital sources
* Analog sources through bridges would make ngspice step back in time across each edge, which the
* Icarus co-simulation cannot follow.
Vcontrol control 0 0
Aclock control clock_d bench_clock
.model bench_clock d_osc(cntl_array=[0 1] freq_array=[{clock_hz} {clock_hz}] duty_cycle=0.5 init_phase=180 rise_delay=1n fall_delay=1n)
Acontrols [reset_d start_d load_d s5_d s4_d s3_d s2_d s1_d s0_d] controls
* The comparator's output reaches the logic through a flop on a second clock a quarter period
* after the falling edge on which trim_sar fires the comparator and a quarter period before the
* rising edge on which it reads cmp, so the co-simulation sees cmp move only on that clock's edges,
* which are breakpoints of the analog solver; a bridge straight into the logic stopped the run
* with 'time reversal' when ngspice stepped back across the comparator's edge.
Acompare [cmp_out] [cmp_a_d] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n
Asample control sample_d sample_clock
.model sample_clock d_osc(cntl_array=[0 1] freq_array=[{clock_hz} {clock_hz}] duty_cycle=0.5 init_phase=270 rise_delay=1n fall_delay=1n)
Acmp_sample cmp_a_d sample_d null null cmp_d cmp_n_d cmp_sampler
.model cmp_sampler d_dff(ic=0 clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n)

* search logic
Alogic [clock_d reset_d start_d load_d s5_d s4_d s3_d s2_d s1_d s0_d cmp_d]
+ [b4_d b3_d b2_d b1_d b0_d bh_d fire_d done_d] trim_logic
* The logic's outputs leave 200 ns after their clock edge, more than the longest time step (the
* print step): an output due inside an accepted step would make d_cosim cut that step back to it,
* and a retry shorter still would ask Icarus, which cannot step back, for an earlier time.
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=200n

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
