* PARCEL whole circuit for the model bench

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0
Vclock cmp_clk 0 0

* rectifier through an ammeter, 50 uA for the trim prologue
Itrim 0 rect pwl(0 0 1u 0 1.1u {50u*trimming})
Vrect rect v1 0

* Tighten reltol for the start-up edges: at 1e-4 a run whose series limit sits near the 60 kOhm
* load's current can stop with 'timestep too small' at V1 in the trim prologue.
.option reltol=1e-5
