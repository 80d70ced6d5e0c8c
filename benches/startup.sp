quietrail startup: 10 us supply ramp from 0 V, no load
.include cells/qr_ldo.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vref vr 0 pwl(0 0 10u 1.0)
rsrc vr vref 10k
ren vdd en 1k
xdut vdd 0 vref en out qr_ldo
cl out 0 100p

* junction temperature in kelvin, for v(rs) per kelvin
bkelvin kelvin 0 v=temper+273.15

.control
save v(out) i(vdd) v(kelvin) v(xdut.xopen.reff) v(xdut.xopen.xcore.tail) v(xdut.xopen.xcore.rs)
tran 0.1u 1m 0 1u uic
let vrs = v(xdut.xopen.xcore.rs)
let reff = v(xdut.xopen.reff)
* the curves for doc/plots.py, in this run's folder
wrdata startup.dat v(out) reff

meas tran vout_end find v(out) at=1m
meas tran idd_end avg i(vdd) from=950u to=1m
meas tran tail_end find v(xdut.xopen.xcore.tail) at=1m
meas tran vrs_20u find vrs at=20u
meas tran vrs_end find vrs at=1m
let vrs_90 = 0.9*vrs_end
meas tran bias_start when vrs=vrs_90 rise=1
meas tran reff_63 when reff=0.6321 rise=1
meas tran reff_86 when reff=0.8647 rise=1

let iq = -idd_end*1e6
let tau = (reff_86 - reff_63)*1e6
let tbias = bias_start*1e6
meas tran kelvin find v(kelvin) at=1m
let vrs20k = vrs_20u/kelvin*1e6
let vrs1mk = vrs_end/kelvin*1e6
let vrsmv = vrs_end*1000
echo "vout_v = $&vout_end"
echo "iq_ua = $&iq"
echo "tail_v = $&tail_end"
echo "vrs_mv = $&vrsmv"
echo "vrs20u_uv_k = $&vrs20k"
echo "vrs1m_uv_k = $&vrs1mk"
echo "bias_start_us = $&tbias"
echo "filter_tau_us = $&tau"
.endc
.end
