quietrail pgood: supply-good trip points and current of qr_pgood
.include cells/qr_pgood.spice

vsup vdd 0 {vdd}
* EN follows the supply, gain 0 for the off state
een ven 0 vdd 0 1
ren ven en 1k
* the channel's reference, already present
vref vr 0 1.0
rsrc vr ref 10k
xdut vdd 0 en ref hold qr_pgood

.control
op
let iq = -i(vsup)*1e6
echo "iq_ua = $&iq"

* off: EN low, supply at the corner
alter een gain=0
op
let ioff = -i(vsup)*1e9
let holdoff = v(hold)/v(vdd)
echo "ioff_na = $&ioff"
echo "hold_off_ratio = $&holdoff"
alter een gain=1

* each point starts from the last, so the two sweeps show both trips
dc vsup 1.0 1.9 0.002
let level = v(hold)/v(vdd)
meas dc rise_v when level=0.5 fall=1
set rise = $&rise_v
dc vsup 1.9 1.0 -0.002
let level = v(hold)/v(vdd)
meas dc fall_v when level=0.5 rise=1
let hysteresis = ($rise - fall_v)*1000
echo "rise_v = $rise"
echo "fall_v = $&fall_v"
echo "hysteresis_mv = $&hysteresis"

.endc
.end
