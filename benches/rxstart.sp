quietrail rxstart: both outputs from a 10 us and a 1 ms supply ramp, VREF pin selected
.include cells/qr_rx_analog.spice
.param ramp=10u

* supply pin of the receiver, through its rail; the VREF pin is already present
vdd vpin 0 pwl(0 0 {ramp} {vdd})
rpin vpin vdd 0.5
cpin vdd 0 1n
vref vr 0 1.0
rsrc vr vref 10k

* both channels on, VREF pin, code 32: pins tied through 1 kOhm
ren vdd en 1k
renla vdd enla 1k
rsel refsel 0 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
rt5 vdd t5 1k
xdut vdd 0 vref en enla refsel t0 t1 t2 t3 t4 t5 out outla qr_rx_analog
cl out 0 100p
cla outla 0 200p

.control
save v(out) v(outla) v(vdd) v(xdut.xtia.xopen.xcore.rs) v(xdut.xla.xopen.xcore.rs)

* trapezoidal steps; on the slow ramp at ff_cold, steps of 1 us stop on 'timestep too
* small' in the bandgap's pnps near 0.8 V, where the start-up lifts node a, and steps of
* 0.5 us run through, so the slow ramp takes 0.25 us
option reltol=1e-4 method=trap

* fast ramp, then 1 ms after it
tran 0.1u 1m 0 1u uic
wrdata rxstart_fast.dat v(out) v(outla) v(vdd)
meas tran vout_end find v(out) at=1m
meas tran voutla_end find v(outla) at=1m
meas tran peak_fast max v(out)
meas tran peakla_fast max v(outla)
meas tran rs_end find v(xdut.xtia.xopen.xcore.rs) at=1m
meas tran rsla_end find v(xdut.xla.xopen.xcore.rs) at=1m
let rsmv = rs_end*1000
let rslamv = rsla_end*1000
echo "vout_v = $&vout_end"
echo "vout_la_v = $&voutla_end"
echo "peak_fast_v = $&peak_fast"
echo "peak_la_fast_v = $&peakla_fast"
echo "vrs_mv = $&rsmv"
echo "vrs_la_mv = $&rslamv"

* slow ramp: the first stage regulates only from about 1.3 V, so until the hold
* releases OUT would follow the supply
alterparam ramp=1m
reset
tran 0.1u 1.6m 0 0.25u uic
wrdata rxstart_slow.dat v(out) v(outla) v(vdd)
meas tran peak_slow max v(out)
meas tran peakla_slow max v(outla)
meas tran vout_slow find v(out) at=1.6m
meas tran voutla_slow find v(outla) at=1.6m
echo "peak_slow_v = $&peak_slow"
echo "peak_la_slow_v = $&peakla_slow"
echo "vout_slow_v = $&vout_slow"
echo "vout_la_slow_v = $&voutla_slow"
.endc
.end
