quietrail psrr: supply rejection at 3 mA
.include cells/qr_ldo.spice

vdd vdd 0 {vdd} ac 1
vref vr 0 1.0
rsrc vr vref 10k
xdut vdd 0 vref out qr_ldo

* sink that cannot pull below ground, 1 V on iset is 1 A
vload iset 0 3m
bload out 0 i=v(iset)*tanh(v(out)/0.1)
cl out 0 100p

* reference filter charged, output in regulation
.nodeset v(xdut.xopen.reff)=1.0 v(out)=1.2

.control
* a failed op falls back to a transient long enough to charge the reference filter
optran 1 1 1 1u 2m 0

op
let tail = v(xdut.xopen.xcore.xota.tail)
let vrs = v(xdut.xopen.xcore.xbias.rs)*1000
echo "tail_v = $&tail"
echo "vrs_mv = $&vrs"

ac dec 20 10 100meg
let rej = -db(v(out))
meas ac rejdc find rej at=10
meas ac rej100k find rej at=100k
meas ac rejmin min rej
echo "dc_db = $&rejdc"
echo "f100k_db = $&rej100k"
echo "worst_db = $&rejmin"
.endc
.end
