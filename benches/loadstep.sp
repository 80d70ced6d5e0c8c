quietrail loadstep: 0.3 to 3 mA in 1 us
.include cells/qr_ldo.spice

vdd vdd 0 {vdd}
vref vr 0 1.0
rsrc vr vref 10k
ren vdd en 1k
xdut vdd 0 vref en out qr_ldo

* sink that cannot pull below ground, 1 V on iset is 1 A
vload iset 0 pwl(0 0.3m 20u 0.3m 21u 3m 60u 3m 61u 0.3m)
bload out 0 i=v(iset)*tanh(v(out)/0.1)
cl out 0 100p

* reference filter charged, output in regulation
.nodeset v(xdut.xopen.reff)=1.0 v(out)=1.2

.control
* a failed op falls back to a transient long enough to charge the reference filter
optran 1 1 1 1u 2m 0

save v(out) v(xdut.xopen.xcore.tail) v(xdut.xopen.xcore.rs)
tran 10n 100u
* the curve for doc/plots.py, in this run's folder
wrdata loadstep.dat v(out)
meas tran vlight avg v(out) from=15u to=20u
meas tran vdip min v(out) from=20u to=60u
meas tran vpeak max v(out) from=60u to=100u
meas tran vheavy avg v(out) from=55u to=60u
meas tran tail_end find v(xdut.xopen.xcore.tail) at=100u
meas tran vrs_end find v(xdut.xopen.xcore.rs) at=100u
let under = (vlight - vdip)*1000
let over = (vpeak - vheavy)*1000
let vrsmv = vrs_end*1000
echo "undershoot_mv = $&under"
echo "overshoot_mv = $&over"
echo "tail_v = $&tail_end"
echo "vrs_mv = $&vrsmv"
.endc
.end
