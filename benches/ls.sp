quietrail ls: level shifters from DVDD to VDD, delay, static current and rest level
.include cells/qr_ls_h.spice
.include cells/qr_ls_l.spice

* first order: VDD ramps with DVDD at 0, then DVDD comes up, IN toggles, DVDD falls
vsh1 sh1 0 pwl(0 0 10u {vdd})
vdh1 dh1 0 pwl(0 0 20u 0 21u {dvdd} 40u {dvdd} 41u 0)
vsl1 sl1 0 pwl(0 0 10u {vdd})
vdl1 dl1 0 pwl(0 0 20u 0 21u {dvdd} 40u {dvdd} 41u 0)

* second order: DVDD first with IN away from rest, then VDD, then DVDD falls
vsh2 sh2 0 pwl(0 0 2u 0 12u {vdd})
vdh2 dh2 0 pwl(0 0 1u {dvdd} 20u {dvdd} 21u 0)
vsl2 sl2 0 pwl(0 0 2u 0 12u {vdd})
vdl2 dl2 0 pwl(0 0 1u {dvdd} 20u {dvdd} 21u 0)

* IN from a DVDD gate: logic times its own DVDD, 1 ns edges through 1 kOhm
vgh1 gh1 0 pwl(0 0 25u 0 25.001u 1 30u 1 30.001u 0)
vgl1 gl1 0 pwl(0 0 25u 0 25.001u 1 30u 1 30.001u 0 35u 0 35.001u 1)
vgl2 gl2 0 1
bh1 ih1 0 v = v(dh1)*v(gh1)
bl1 il1 0 v = v(dl1)*v(gl1)
vih2 ih2 0 0
bl2 il2 0 v = v(dl2)*v(gl2)
rh1 ih1 inh1 1k
rl1 il1 inl1 1k
rh2 ih2 inh2 1k
rl2 il2 inl2 1k

* each ground through its own source, which sees every static current of the cell
xh1 sh1 dh1 gh1x inh1 outh1 qr_ls_h
xl1 sl1 dl1 gl1x inl1 outl1 qr_ls_l
xh2 sh2 dh2 gh2x inh2 outh2 qr_ls_h
xl2 sl2 dl2 gl2x inl2 outl2 qr_ls_l
vgndh1 gh1x 0 0
vgndl1 gl1x 0 0
vgndh2 gh2x 0 0
vgndl2 gl2x 0 0

* loads: an hv inverter and 40 fF of route, on their own supply
vload load 0 {vdd}
xlph1 lh1 outh1 load load sg13_hv_pmos w=1u l=0.45u
xlnh1 lh1 outh1 0 0 sg13_hv_nmos w=0.5u l=0.45u
xwh1 outh1 0 cparasitic c=40f
xlpl1 ll1 outl1 load load sg13_hv_pmos w=1u l=0.45u
xlnl1 ll1 outl1 0 0 sg13_hv_nmos w=0.5u l=0.45u
xwl1 outl1 0 cparasitic c=40f
xlph2 lh2 outh2 load load sg13_hv_pmos w=1u l=0.45u
xlnh2 lh2 outh2 0 0 sg13_hv_nmos w=0.5u l=0.45u
xwh2 outh2 0 cparasitic c=40f
xlpl2 ll2 outl2 load load sg13_hv_pmos w=1u l=0.45u
xlnl2 ll2 outl2 0 0 sg13_hv_nmos w=0.5u l=0.45u
xwl2 outl2 0 cparasitic c=40f

.control
save v(sh1) v(dh1) v(inh1) v(inl1) v(outh1) v(outl1) v(outh2) v(outl2) i(vsh1) i(vdh1) i(vsl1) i(vdl1) i(vgndh1) i(vgndl1)
tran 5n 50u

meas tran supply find v(sh1) at=25u
meas tran digital find v(dh1) at=25u
let vhalf = supply/2
let dhalf = digital/2

* delays, IN at half DVDD to OUT at half VDD
meas tran h_rise trig v(inh1) val=$&dhalf rise=1 td=24u targ v(outh1) val=$&vhalf rise=1 td=24u
meas tran h_fall trig v(inh1) val=$&dhalf fall=1 td=24u targ v(outh1) val=$&vhalf fall=1 td=24u
meas tran l_rise trig v(inl1) val=$&dhalf rise=1 td=24u targ v(outl1) val=$&vhalf rise=1 td=24u
meas tran l_fall trig v(inl1) val=$&dhalf fall=1 td=24u targ v(outl1) val=$&vhalf fall=1 td=24u
let ls_h_rise_ns = h_rise*1e9
let ls_h_fall_ns = h_fall*1e9
let ls_l_rise_ns = l_rise*1e9
let ls_l_fall_ns = l_fall*1e9

* supply currents with IN high and IN low
meas tran h_vdd_hi avg i(vsh1) from=28u to=30u
meas tran h_dvdd_hi avg i(vdh1) from=28u to=30u
meas tran h_vdd_lo avg i(vsh1) from=33u to=35u
meas tran h_dvdd_lo avg i(vdh1) from=33u to=35u
meas tran l_vdd_hi avg i(vsl1) from=28u to=30u
meas tran l_dvdd_hi avg i(vdl1) from=28u to=30u
meas tran l_vdd_lo avg i(vsl1) from=33u to=35u
meas tran l_dvdd_lo avg i(vdl1) from=33u to=35u
let ls_h_ivdd_hi_na = -h_vdd_hi*1e9
let ls_h_idvdd_hi_na = -h_dvdd_hi*1e9
let ls_h_ivdd_lo_na = -h_vdd_lo*1e9
let ls_h_idvdd_lo_na = -h_dvdd_lo*1e9
let ls_l_ivdd_hi_na = -l_vdd_hi*1e9
let ls_l_idvdd_hi_na = -l_dvdd_hi*1e9
let ls_l_ivdd_lo_na = -l_vdd_lo*1e9
let ls_l_idvdd_lo_na = -l_dvdd_lo*1e9

* static current into VSS, IN high, IN low, DVDD absent after power-up and after its fall
* the supplies trade picoamperes of gate and junction leakage, so the total is read at ground
meas tran h_gnd_hi avg i(vgndh1) from=28u to=30u
meas tran h_gnd_lo avg i(vgndh1) from=33u to=35u
meas tran h_gnd_up avg i(vgndh1) from=18u to=20u
meas tran h_gnd_off avg i(vgndh1) from=48u to=50u
meas tran l_gnd_hi avg i(vgndl1) from=28u to=30u
meas tran l_gnd_lo avg i(vgndl1) from=33u to=35u
meas tran l_gnd_up avg i(vgndl1) from=18u to=20u
meas tran l_gnd_off avg i(vgndl1) from=48u to=50u
let h_iq = vector(4)
let h_iq[0] = h_gnd_hi
let h_iq[1] = h_gnd_lo
let h_iq[2] = h_gnd_up
let h_iq[3] = h_gnd_off
let l_iq = vector(4)
let l_iq[0] = l_gnd_hi
let l_iq[1] = l_gnd_lo
let l_iq[2] = l_gnd_up
let l_iq[3] = l_gnd_off
let ls_h_iq_na = maximum(h_iq)*1e9
let ls_l_iq_na = maximum(l_iq)*1e9

* distance from the rest rail while DVDD is absent
meas tran h_up find v(outh1) at=20u
meas tran h_off find v(outh1) at=50u
meas tran h_late find v(outh2) at=30u
meas tran l_up find v(outl1) at=20u
meas tran l_off find v(outl1) at=50u
meas tran l_late find v(outl2) at=30u
let h_rest = vector(3)
let h_rest[0] = abs(supply - h_up)
let h_rest[1] = abs(supply - h_off)
let h_rest[2] = abs(supply - h_late)
let l_rest = vector(3)
let l_rest[0] = abs(l_up)
let l_rest[1] = abs(l_off)
let l_rest[2] = abs(l_late)
let ls_h_rest_v = maximum(h_rest)
let ls_l_rest_v = maximum(l_rest)

* DVDD first: OUT away from rest follows IN once VDD is up
meas tran h_follow find v(outh2) at=19u
meas tran l_follow find v(outl2) at=19u
let ls_h_follow_v = abs(h_follow)
let ls_l_follow_v = abs(supply - l_follow)

echo "ls_h_rise_ns = $&ls_h_rise_ns"
echo "ls_h_fall_ns = $&ls_h_fall_ns"
echo "ls_l_rise_ns = $&ls_l_rise_ns"
echo "ls_l_fall_ns = $&ls_l_fall_ns"
echo "ls_h_ivdd_hi_na = $&ls_h_ivdd_hi_na"
echo "ls_h_idvdd_hi_na = $&ls_h_idvdd_hi_na"
echo "ls_h_ivdd_lo_na = $&ls_h_ivdd_lo_na"
echo "ls_h_idvdd_lo_na = $&ls_h_idvdd_lo_na"
echo "ls_l_ivdd_hi_na = $&ls_l_ivdd_hi_na"
echo "ls_l_idvdd_hi_na = $&ls_l_idvdd_hi_na"
echo "ls_l_ivdd_lo_na = $&ls_l_ivdd_lo_na"
echo "ls_l_idvdd_lo_na = $&ls_l_idvdd_lo_na"
echo "ls_h_iq_na = $&ls_h_iq_na"
echo "ls_l_iq_na = $&ls_l_iq_na"
echo "ls_h_rest_v = $&ls_h_rest_v"
echo "ls_l_rest_v = $&ls_l_rest_v"
echo "ls_h_follow_v = $&ls_h_follow_v"
echo "ls_l_follow_v = $&ls_l_follow_v"
.endc
.end
