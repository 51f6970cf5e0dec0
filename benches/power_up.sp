PARCEL power-up at the safe code, trim search, power loss and reload of the stored code
.include ../circuits/parcel.spice
.include rig.inc
.param istep=2m clock_hz=50k
.param gap_length={rload > 100k ? 100u : 50u}

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0

* rectifier: a step from an empty rail, a gap that takes V2 below the reset level, and the return
Irect 0 rect pwl(0 0 1u 0 1.1u {istep} 560u {istep} 560.1u 0 {560u+gap_length} 0 {560.1u+gap_length} {istep})
Vrect rect v1 0

* bench clock and the tag's power-on reset, which follows V2 at 0.9 V through a synchroniser
* The reset level sits below the V2 that the safe code gives at every corner. The analog crossings
* (the reset level and the comparator's output) reach the logic through flops on a second clock a
* quarter period after the falling edge on which trim_sar fires the comparator and a quarter
* period before the rising edge on which it reads cmp, so the co-simulation sees them move only on
* that clock's edges, which are breakpoints of the analog solver.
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

* tag: trim_sar, the code memory and the controller that searches once and loads after each reset
Alogic [clock_d por_d cmp_d] [b4_d b3_d b2_d b1_d b0_d bh_d fire_d done_d start_d load_d m5_d m4_d m3_d m2_d m1_d m0_d] tag_logic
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

* the code memory's contents, for the bench only ({trim, th}, a bit high when set)
Amemory [m5_d m4_d m3_d m2_d m1_d m0_d] [m5 m4 m3 m2 m1 m0] memory_out
.model memory_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10n t_fall=10n
Rm5 m5 0 1meg
Rm4 m4 0 1meg
Rm3 m3 0 1meg
Rm2 m2 0 1meg
Rm1 m1 0 1meg
Rm0 m0 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(v2) i(vrect) v(t4) v(t3) v(t2) v(t1) v(t0) v(th) v(xdut.ref_ok) v(m5) v(m4) v(m3) v(m2) v(m1) v(m0)
tran 50n 860u
let iin = i(vrect)
wrdata power_up.txt v(v2) iin v(t4) v(t3) v(t2) v(t1) v(t0) v(th) v(m5) v(m4) v(m3) v(m2) v(m1) v(m0)
meas tran ref_ok_v min v(xdut.ref_ok) from=100u to=560u
if ref_ok_v lt 0.6
  echo "Error: power_up: the reference is not running"
end
.endc
