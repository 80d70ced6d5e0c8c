.subckt qr_bias VDD VSS EN NB RS

* enable, inverse made here
xeni enb EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xenn enb EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* beta multiplier, K = 8
* every multiplier nmos is one unit 60/6 (ng=6) in moderate inversion, vdsat 0.12 V at ss_cold.
* the first-stage tail repeats this unit four times and must stay saturated at a 0.2 V drain.
xm1 NB NB VSS VSS sg13_hv_nmos w=60u l=6u ng=6
xm2a pb NB RS VSS sg13_hv_nmos w=60u l=6u ng=6
xm2b pb NB RS VSS sg13_hv_nmos w=60u l=6u ng=6
xm2c pb NB RS VSS sg13_hv_nmos w=60u l=6u ng=6
xm2d pb NB RS VSS sg13_hv_nmos w=60u l=6u ng=6
xm2e pb NB RS VSS sg13_hv_nmos w=60u l=6u ng=6
xm2f pb NB RS VSS sg13_hv_nmos w=60u l=6u ng=6
xm2g pb NB RS VSS sg13_hv_nmos w=60u l=6u ng=6
xm2h pb NB RS VSS sg13_hv_nmos w=60u l=6u ng=6
* 67 squares over four bends plus two 35 Ohm heads (17.4 kOhm) set 5 uA at tt
xrs RS VSS VSS rppd w=1u l=12.45u b=4

* pmos mirror, long for 0.3 % branch change over the supply range
xm3 pb pb VDD VDD sg13_hv_pmos w=20u l=6u ng=2
xm4 NB pb VDD VDD sg13_hv_pmos w=20u l=6u ng=2

* start-up
* weak pull-up, 0.24 uA at tt and 0.38 uA at ff_cold, off with EN low
xpullup sense enb VDD VDD sg13_hv_pmos w=0.5u l=40u
* two unit fingers outrun the pull-up several times over once the branch runs
xsense sense NB VSS VSS sg13_hv_nmos w=20u l=6u ng=2
* pulls pb low only while sense is high
xinject pb sense VSS VSS sg13_hv_nmos w=2u l=1u

* off state: NB and sense held at VSS, the mirror's gates at VDD
xoffn NB enb VSS VSS sg13_hv_nmos w=1u l=0.45u
xoffs sense enb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xoffp pb EN VDD VDD sg13_hv_pmos w=1u l=0.45u

.ends
