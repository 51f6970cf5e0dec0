* PARCEL bench rig
.param trimming=0 rload=600k target_offset=0

* rectifier node and load
Xcv1 v1 0 cap_cmim w=81.6u l=81.6u
Rload v2 0 {trimming*600k + (1-trimming)*rload}
Xcload v2 0 cap_cmim w=447.2u l=447.2u

* target pin through 1 kOhm
Vtarget vtarget_source 0 {vdd+target_offset}
Rtarget vtarget_source vtarget 1k

* temperature probe for the trim prologue
Btemperature temperature 0 v=temper
Rtemperature temperature 0 1meg
