quietrail rxstep: LA load 0.6 to 6 mA in 1 us, OUT at 3 mA on the same supply pin
.include cells/qr_rx_analog.spice

* supply pin of the receiver, through its rail, ramped from 0 V: the operating point of
* the whole receiver supply fails at ss_cold with ENLA low and at ff_cold with ENLA high, so the
* run starts from a 10 us ramp and steps after 1.2 ms, ten filter time constants later
vdd vpin 0 pwl(0 0 10u {vdd})
rpin vpin vdd 0.5
cpin vdd 0 1n
vref vr 0 1.0
rsrc vr vref 10k

* both channels on the VREF pin, code 32: pins tied through 1 kOhm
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

* sinks that cannot pull below ground, 1 V on iset is 1 A
vload iset 0 3m
bload out 0 i=v(iset)*tanh(v(out)/0.1)
cl out 0 100p
vloadla isetla 0 pwl(0 0.6m 1200u 0.6m 1201u 6m 1240u 6m 1241u 0.6m)
bloadla outla 0 i=v(isetla)*tanh(v(outla)/0.1)
cla outla 0 200p

.control
save v(out) v(outla) v(vdd)
* trapezoidal steps of at most 1 us, as rxstart's fast ramp; on 0.1 us steps the figures
* agree within 0.3 mV at every corner
option reltol=1e-4 method=trap
tran 0.1u 1280u 0 1u uic
* the curves for doc/plots.py, in this run's folder
wrdata rxstep.dat v(outla) v(out) v(vdd)
meas tran vlight avg v(outla) from=1195u to=1200u
meas tran vdip min v(outla) from=1200u to=1240u
meas tran vpeak max v(outla) from=1240u to=1280u
meas tran vheavy avg v(outla) from=1235u to=1240u
meas tran vout_rest avg v(out) from=1195u to=1200u
meas tran vout_low min v(out) from=1200u to=1280u
meas tran vout_high max v(out) from=1200u to=1280u
meas tran vdd_low min v(vdd) from=1200u to=1280u
meas tran vdd_rest avg v(vdd) from=1195u to=1200u
let under = (vlight - vdip)*1000
let over = (vpeak - vheavy)*1000
let below = vout_rest - vout_low
let above = vout_high - vout_rest
let outdev = (below + above + abs(below - above))/2*1000
let dip = (vdd_rest - vdd_low)*1000
echo "undershoot_la_mv = $&under"
echo "overshoot_la_mv = $&over"
echo "out_deviation_mv = $&outdev"
echo "vdd_dip_mv = $&dip"
.endc
.end
