PARCEL trimmed V2 over a staircase of input current
.include ../circuits/parcel.spice
.include rig.inc
.include code_pins.inc
.param lowest={rload > 100k ? 1 : 0}

Xdut v1 v2 0 vtarget cmp_clk cmp_out t0 t1 t2 t3 t4 th byp_clamp byp_shunt parcel
Vclamp v1 byp_clamp 0
Vshunt v2 byp_shunt 0
Vclock cmp_clk 0 0

* rectifier: 50 uA for the trim prologue, then a staircase from the load's lowest current
Itrim 0 rect pwl(0 0 1u 0 1.1u {50u*trimming})
Istairs600 0 rect pwl(0 0 1u 0
+ 1.1u {(1-trimming)*lowest*5u} 300u {(1-trimming)*lowest*5u}
+ 300.1u {(1-trimming)*lowest*10u} 360u {(1-trimming)*lowest*10u}
+ 360.1u {(1-trimming)*lowest*20u} 420u {(1-trimming)*lowest*20u}
+ 420.1u {(1-trimming)*lowest*50u} 480u {(1-trimming)*lowest*50u}
+ 480.1u {(1-trimming)*lowest*100u} 540u {(1-trimming)*lowest*100u}
+ 540.1u {(1-trimming)*lowest*200u} 600u {(1-trimming)*lowest*200u}
+ 600.1u {(1-trimming)*lowest*500u} 660u {(1-trimming)*lowest*500u}
+ 660.1u {(1-trimming)*lowest*1m} 720u {(1-trimming)*lowest*1m}
+ 720.1u {(1-trimming)*lowest*2m})
Istairs60 0 rect pwl(0 0 1u 0
+ 1.1u {(1-trimming)*(1-lowest)*30u} 300u {(1-trimming)*(1-lowest)*30u}
+ 300.1u {(1-trimming)*(1-lowest)*50u} 360u {(1-trimming)*(1-lowest)*50u}
+ 360.1u {(1-trimming)*(1-lowest)*100u} 420u {(1-trimming)*(1-lowest)*100u}
+ 420.1u {(1-trimming)*(1-lowest)*200u} 480u {(1-trimming)*(1-lowest)*200u}
+ 480.1u {(1-trimming)*(1-lowest)*500u} 540u {(1-trimming)*(1-lowest)*500u}
+ 540.1u {(1-trimming)*(1-lowest)*1m} 600u {(1-trimming)*(1-lowest)*1m}
+ 600.1u {(1-trimming)*(1-lowest)*2m})
Vrect rect v1 0

.include trim.inc

.control
save v(v2) i(vrect) v(xdut.xshunt.r2top)
tran 200n 780u
let iin = i(vrect)
let r2top = v(xdut.xshunt.r2top)
wrdata regulation.txt v(v2) iin r2top
.endc
