quietrail bgrloop: loop gain of qr_bgr_open, probe between AMP and MG

vdd vdd 0 {vdd}
ren vdd en 1k

* the trim string is the real load of IBG; code pins at VDD levels through 1 kOhm
.param code=32
vt0 t0s 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vt1 t1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt5 t5s 0 {vdd*(floor(code/32) - 2*floor(code/64))}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
xdut vdd 0 en ibg amp mg qr_bgr_open
xtrim vdd 0 ibg t0 t1 t2 t3 t4 t5 vtap qr_trim

* middlebrook double injection: voltage run, then current run
vprobe mg amp dc 0 ac 1
iprobe 0 amp dc 0 ac 0

.control
* operating point held, a dead or half-started core must not pass as a stable one
op
let vt = v(vtap)
let va = v(xdut.a)
let vtop = v(ibg)
let iq = -i(vdd)*1e6
let kv = v(vdd) - v(xdut.k)
echo "vtap_v = $&vt"
echo "node_a_v = $&va"
echo "ibg_top_v = $&vtop"
echo "iq_ua = $&iq"
echo "startup_k_v = $&kv"

save v(amp) v(mg) i(vprobe)
ac dec 40 0.01 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 0.01 1g

* tv = -v(a)/v(b), ti = i(a)/i(b); a is the amplifier side, b the mirror gates
let tv = -ac1.v(amp)/ac1.v(mg)
let ib = -ac2.i(vprobe)
let ti = (1 - ib)/ib
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase_ugf find tph when tdb=0 fall=1
meas ac tlow find tdb at=0.01
meas ac ph180 when tph=-180 fall=1
meas ac gm180 find tdb at=ph180
let pm = 180 + phase_ugf
let gmar = -gm180
let ugfk = ugf/1e3
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugfk"
echo "tdc_db = $&tlow"
echo "gain_margin_db = $&gmar"
.endc
.end
