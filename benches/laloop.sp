quietrail laloop: loop gain of qr_ldo_la_open, probe between FBO and FBI
.include cells/qr_ldo_la_open.spice
.param iload=6m

vdd vdd 0 {vdd}
vref vr 0 1.0
rsrc vr vref 10k
ren vdd en 1k
xdut vdd 0 vref en out fbo fbi qr_ldo_la_open

* sink that cannot pull below ground, 1 V on iset is 1 A
vload iset 0 {iload}
bload out 0 i=v(iset)*tanh(v(out)/0.1)
cl out 0 200p

* junction temperature in kelvin, for v(rs) per kelvin
bkelvin kelvin 0 v=temper+273.15

* reference filter charged, output in regulation
.nodeset v(xdut.reff)=1.0 v(out)=1.2 v(xdut.hold)=0

* middlebrook double injection: voltage run, then current run
vprobe fbi fbo dc 0 ac 1
iprobe 0 fbo dc 0 ac 0

.control
* a failed op falls back to a transient long enough to charge the reference filter
optran 1 1 1 1u 2m 0

* operating point held, so a dead bias cannot pass as a quiet output
op
let vop = v(out)
let tail = v(xdut.xcore.tail)
let vrs = v(xdut.xcore.rs)*1000
let vrsk = v(xdut.xcore.rs)/v(kelvin)*1e6
echo "vout_op_v = $&vop"
echo "tail_v = $&tail"
echo "vrs_mv = $&vrs"
echo "vrs_uv_k = $&vrsk"

save v(fbo) v(fbi) i(vprobe)
ac dec 40 100 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 1g

* tv = -v(a)/v(b), ti = i(a)/i(b); a is the divider side, b the pair input
let tv = -ac1.v(fbo)/ac1.v(fbi)
let ib = -ac2.i(vprobe)
let ti = (1 - ib)/ib
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
* the curve for doc/plots.py, in this run's folder
wrdata laloop.dat tdb tph
meas ac ugf when tdb=0 fall=1
meas ac phase_ugf find tph when tdb=0 fall=1
meas ac tlow find tdb at=100
meas ac ph180 when tph=-180 fall=1
meas ac gm180 find tdb at=ph180
let pm = 180 + phase_ugf
let gmar = -gm180
echo "pm_deg = $&pm"
let ugfm = ugf/1e6
echo "ugf_mhz = $&ugfm"
echo "tdc_db = $&tlow"
echo "gain_margin_db = $&gmar"
.endc
.end
