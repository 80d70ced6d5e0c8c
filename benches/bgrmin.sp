quietrail bgrmin: qr_ref alone on a 1 ms supply ramp to 1.9 V, code 32, VTAP selected
.include cells/qr_ref.spice

vdd vdd 0 pwl(0 0 1m 1.9)
vref vr 0 pwl(0 0 1m 1.0)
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
xfilter refin reff 0 qr_rcf

.control
save v(vdd) v(xref.vtap) v(xref.xbgr.xopen.a) v(xref.xbgr.xopen.k)
* trapezoidal steps of at most 0.1 us: with longer steps a few samples stop on
* 'timestep too small' near 0.7 V, where the start-up lifts node a, and near 0.9 to
* 1.0 V, where the supply-limited core and the buffer jump; the ramp has no edge to ring on
option reltol=1e-4 method=trap
tran 0.1u 1m 0 0.1u

* a run cut short by the solver must fail, so the figure needs the whole ramp
let steps = length(time)
let tend = time[steps - 1]
if tend < 0.999m
  echo "error: the ramp stopped at $&tend s"
  quit 1
end

let vtap = v(xref.vtap)
meas tran vtap18 find vtap when v(vdd)=1.8

* lowest supply from which VTAP stays in its 1 % band to the end of the ramp
let band = 0.01*vtap18
let lastout = 0
let point = 0
while point < steps
  if abs(vtap[point] - vtap18) > band
    let lastout = point
  end
  let point = point + 1
end
let first = lastout + 1
if first > steps - 1
  let first = steps - 1
end
let vmin = v(vdd)[first]
echo "vtap18_v = $&vtap18"
echo "vmin_v = $&vmin"

* start-up state at the minimum supply, for the reader
meas tran vtap15 find vtap when v(vdd)=1.5
meas tran a15 find v(xref.xbgr.xopen.a) when v(vdd)=1.5
meas tran k15 find v(xref.xbgr.xopen.k) when v(vdd)=1.5
echo "vtap15_v = $&vtap15"
echo "node_a15_v = $&a15"
echo "startup_k15_v = $&k15"
.endc
.end
