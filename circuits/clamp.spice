* Coarse clamp
.subckt clamp v1 byp vss

* sense stack
Xrs v1 a vss rhigh w=0.5u l=1000u ; 3.2 Mohm, 0.2 uA at the clamp level
Xp1 b b a a sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one Vthp, own well
Xn1 b b vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one Vthn

* starved inverter
Xpi g a v1 v1 sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; third Vth, set by the drop on Xrs
Xrl g vss vss rhigh w=0.5u l=1400u ; 4.5 Mohm, 0.2 uA at a full gate

* bypass and edge coupling
Xmb byp g vss vss sg13_hv_nmos w=200u l=0.45u ng=10 as=44p ad=38p ps=244.4u pd=203.8u ; 2 mA below 0.95 V of gate at ss_cold
Xcc g v1 cap_cmim w=45u l=45u ; 3 pF, bottom plate on the low-impedance v1

* wire loads
Xw1 v1 vss cparasitic c=20f
Xw2 byp vss cparasitic c=20f
Xw3 a vss cparasitic c=3f
Xw4 b vss cparasitic c=2f
Xw5 g vss cparasitic c=10f
.ends
