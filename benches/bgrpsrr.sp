quietrail bgrpsrr: supply rejection of VTAP, qr_ref alone, code 32
.include cells/qr_ref.spice

vdd vdd 0 {vdd} ac 1
vref vr 0 1.0
rsrc vr vref 10k

* enabled, VTAP selected, code 32: pins tied through 1 kOhm, the high ones to the supply;
* EN through a 0 V source so that the run can switch the reference off at the end
ven ens vdd 0
ren ens en 1k
rsel vdd refsel 1k
rt5 vdd t5 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
xref vdd 0 vref en refsel t0 t1 t2 t3 t4 t5 refin qr_ref
xfilter refin reff 0 qr_rcf

.control
* operating point held, a dead or half-started bandgap must not pass as a quiet one
op
let vt = v(xref.vtap)
let va = v(xref.xbgr.xopen.a)
let vtop = v(xref.ibg)
let iq = -i(vdd)*1e6
let off = -v(vdd)
set offv = "$&off"
echo "vtap_v = $&vt"
echo "node_a_v = $&va"
echo "ibg_top_v = $&vtop"
echo "iq_ua = $&iq"

ac dec 20 1 10meg
let rej = -db(v(xref.vtap))
let rejin = -db(v(refin))
meas ac rejdc find rej at=10
meas ac rej1k find rej at=1k
meas ac rejmin min rej
meas ac rejin10 find rejin at=10
meas ac rejin100k find rejin at=100k
echo "dc_db = $&rejdc"
echo "f1k_db = $&rej1k"
echo "worst_db = $&rejmin"
echo "refin_dc_db = $&rejin10"
echo "refin_f100k_db = $&rejin100k"

* line: VTAP over the supply range
dc vdd 1.7 1.9 0.01
meas dc vtap_lo min v(xref.vtap)
meas dc vtap_hi max v(xref.vtap)
let shift = (vtap_hi - vtap_lo)*1000
echo "shift_mv = $&shift"

* off: EN pulled low, every branch must stop
alter ven $offv
op
let ioff = -i(vdd)*1e6
echo "ioff_ua = $&ioff"
.endc
.end
