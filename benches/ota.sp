quietrail ota: first stage polarity, GATE against FB with REF at 1.0 V

vdd vdd 0 {vdd}
vref refs 0 1.0
rref refs ref 10k
vfb fbs 0 1.0
rfb fbs fb 1.1k
ren vdd en 1k
xcore vdd 0 en ref fb gate qr_core
xpass vdd gate out qr_pass
vout out 0 1.2

.control
op
let tail = v(xcore.tail)
let vrs = v(xcore.rs)*1000
echo "tail_v = $&tail"
echo "vrs_mv = $&vrs"

dc vfb 0.95 1.05 0.001
meas dc gate_low find v(gate) at=0.96
meas dc gate_high find v(gate) at=1.04
let rise = gate_high - gate_low
echo "gate_rise_v = $&rise"
.endc
.end
