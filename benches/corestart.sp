quietrail corestart: the core alone from a 10 us supply ramp

vdd vdd 0 pwl(0 0 10u {vdd})
vref refs 0 pwl(0 0 10u 1.0)
rref refs ref 10k
vfb fbs 0 pwl(0 0 10u 1.0)
rfb fbs fb 1.16k
ren vdd en 1k
xcore vdd 0 en ref fb gate qr_core

* pass device of qr_pass, drain held at the output
xpass out gate vdd vdd sg13_hv_pmos w=2000u l=0.45u ng=100
vout out 0 pwl(0 0 10u 1.2)

.control
save v(xcore.rs) v(xcore.tail) v(gate)
tran 0.1u 200u 0 1u uic
meas tran vrs_end find v(xcore.rs) at=200u
meas tran tail_end find v(xcore.tail) at=200u
meas tran gate_end find v(gate) at=200u
let vrs_90 = 0.9*vrs_end
meas tran bias_start when v(xcore.rs)=vrs_90 rise=1
let tstart = bias_start*1e6
let vrsmv = vrs_end*1000
echo "bias_start_us = $&tstart"
echo "vrs_mv = $&vrsmv"
echo "tail_v = $&tail_end"
echo "gate_v = $&gate_end"
.endc
.end
