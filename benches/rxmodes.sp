quietrail rxmodes: EN and ENLA changes, the supply current in each mode
.include cells/qr_rx_analog.spice

* supply pin of the receiver, through its rail
vdd vpin 0 {vdd}
rpin vpin vdd 0.5
cpin vdd 0 1n
vref vr 0 1.0
rsrc vr vref 10k

* TIA only, then LA on at 30 us and off at 130 us, everything off at 250 us
ven ens 0 pwl(0 {vdd} 250u {vdd} 250.01u 0)
ren ens en 1k
venla enlas 0 pwl(0 0 30u 0 30.01u {vdd} 130u {vdd} 130.01u 0)
renla enlas enla 1k

* internal reference at code 32
rsel vdd refsel 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
rt5 vdd t5 1k
xdut vdd 0 vref en enla refsel t0 t1 t2 t3 t4 t5 out outla qr_rx_analog

* no load but the receiver's decoupling
cl out 0 100p
cla outla 0 200p

* reference filters charged, outputs in regulation
.nodeset v(xdut.xtia.xopen.reff)=1.0 v(out)=1.2 v(xdut.xla.xopen.reff)=1.0 v(outla)=0

.control
* a failed op falls back to a transient long enough to charge the reference filters
optran 1 1 1 1u 2m 0

save v(out) v(outla) i(vdd)
tran 0.2u 400u
* the curves for doc/plots.py, in this run's folder
wrdata rxmodes.dat v(out) v(outla)

* current in each mode, from the settled end of each
meas tran idd_tia avg i(vdd) from=20u to=30u
meas tran idd_both avg i(vdd) from=120u to=130u
meas tran idd_off avg i(vdd) from=380u to=400u
let itia = -idd_tia*1e6
let iboth = -idd_both*1e6
let ioff = -idd_off*1e6

* LA wake: the last point outside its band, counted from ENLA rising
let la = v(outla)
let lastout = 30u
let point = 0
while point < length(la)
  if time[point] > 30u
    if time[point] < 130u
      if abs(la[point] - 1.2) > 0.024
        let lastout = time[point]
      end
    end
  end
  let point = point + 1
end
let wake = (lastout - 30u)*1e6
meas tran peakla max v(outla) from=30u to=130u

* OUT while the LA channel wakes and sleeps
meas tran vout_rest avg v(out) from=20u to=30u
meas tran vout_low min v(out) from=30u to=250u
meas tran vout_high max v(out) from=30u to=250u
let below = vout_rest - vout_low
let above = vout_high - vout_rest
let outdev = (below + above + abs(below - above))/2*1000

* LA discharge below 50 mV, counted from ENLA falling
meas tran lalow when v(outla)=0.05 fall=1 from=130u
let discharge = (lalow - 130u)*1e6

* everything off
meas tran vout_off max v(out) from=300u to=400u
meas tran voutla_off max v(outla) from=300u to=400u

echo "idd_tia_ua = $&itia"
echo "idd_both_ua = $&iboth"
echo "idd_off_ua = $&ioff"
echo "wake_la_us = $&wake"
echo "peak_la_v = $&peakla"
echo "out_deviation_mv = $&outdev"
echo "discharge_la_us = $&discharge"
echo "vout_off_v = $&vout_off"
echo "vout_la_off_v = $&voutla_off"
.endc
.end
