quietrail bgrstart: qr_ref from a 10 us supply ramp, code 32, VTAP selected
.include cells/qr_ref.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vref vr 0 pwl(0 0 10u 1.0)
rsrc vr vref 10k

* enabled, VTAP selected, code 32: pins tied through 1 kOhm, the high ones to the supply
ren vdd en 1k
rsel vdd refsel 1k
rt5 vdd t5 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
xref vdd 0 vref en refsel t0 t1 t2 t3 t4 t5 refin qr_ref

* the channel's reference filter is the real load of REFIN
xfilter refin reff 0 qr_rcf

.control
save v(xref.vtap) v(xref.xbuf.drv) v(refin) v(xref.xbgr.xopen.a) v(xref.ibg) v(xref.xbgr.xopen.k) v(vdd) i(vdd)
* tighter tolerances: at a few hundred mV of supply the pnps stall the default step control
option reltol=1e-4 abstol=1e-13 chgtol=1e-16
tran 0.05u 100u 0 0.2u uic

let vtap = v(xref.vtap)
let vin = v(xref.xbuf.drv)
meas tran vtap_end find vtap at=100u
meas tran buffer_end find vin at=100u
meas tran refin_end find v(refin) at=100u
meas tran va_end find v(xref.xbgr.xopen.a) at=100u
meas tran top_end find v(xref.ibg) at=100u
meas tran k_end find v(xref.xbgr.xopen.k) at=100u
meas tran idd_end avg i(vdd) from=90u to=100u
meas tran vdd_end find v(vdd) at=100u

* settling: the last point outside 1 % of the final value, from the start of the ramp
let band = 0.01*vtap_end
let lastout = 0
let point = 0
while point < length(vtap)
  if abs(vtap[point] - vtap_end) > band
    let lastout = time[point]
  end
  let point = point + 1
end
let bandin = 0.01*buffer_end
let lastin = 0
let point = 0
while point < length(vin)
  if abs(vin[point] - buffer_end) > bandin
    let lastin = time[point]
  end
  let point = point + 1
end

let start = lastout*1e6
let startin = lastin*1e6
let iq = -idd_end*1e6
let kv = vdd_end - k_end
echo "start_us = $&start"
echo "vtap_v = $&vtap_end"
echo "buffer_start_us = $&startin"
echo "refin_v = $&refin_end"
echo "node_a_v = $&va_end"
echo "ibg_top_v = $&top_end"
echo "iq_ua = $&iq"
echo "startup_k_v = $&kv"
.endc
.end
