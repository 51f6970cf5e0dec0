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
Xcg g vss cap_cmim w=20u l=20u ; 0.6 pF, g rises at 0.8 of v1 while nothing conducts on a start

* stack detector
* Xpf also fires on a fast edge, because a lags v1 through Xrs, so the pull-down lets go of g
* within a 2 mA edge and stays on through a 50 uA start.
Xpf f a v1 v1 sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of Xpi
Xfs f b vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of the stack current, less than Xpf gives

* start pull-down enable
* e has no static pull-up. Xce lifts it with v1 and Xed empties it once the stack conducts. A PMOS
* holding e at v1 left the clamp_stability operating point without a solution at ss_cold.
Xed e f vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xce e v1 cap_cmim w=23u l=23u ; 0.78 pF, e at 0.95 of v1 against the gate of Xen

* start pull-down
Xen h e vss vss sg13_hv_nmos w=50u l=0.45u ng=1 as=17p ad=17p ps=100.68u pd=100.68u ; 11 uA from Xcc with v1 at 0.8 V, ss_cold
Xrp g h vss rppd w=0.5u l=58u ; 30 kOhm, g under 0.4 V on a start, 30 uA at most on an edge

.ends
