quietrail psrr: supply rejection at 3 mA
.include cells/qr_ldo.spice

vdd vdd 0 {vdd} ac 1
vref vr 0 1.0
rsrc vr vref 10k
ren vdd en 1k
xdut vdd 0 vref en out qr_ldo

* sink that cannot pull below ground, 1 V on iset is 1 A
vload iset 0 3m
bload out 0 i=v(iset)*tanh(v(out)/0.1)
cl out 0 100p

* junction temperature in kelvin, for v(rs) per kelvin
bkelvin kelvin 0 v=temper+273.15

* reference filter charged, output in regulation
.nodeset v(xdut.xopen.reff)=1.0 v(out)=1.2

.control
* a failed op falls back to a transient long enough to charge the reference filter
optran 1 1 1 1u 2m 0

* operating point held, so a dead bias cannot pass as a quiet output
op
let vop = v(out)
let tail = v(xdut.xopen.xcore.tail)
let vrs = v(xdut.xopen.xcore.rs)*1000
let vrsk = v(xdut.xopen.xcore.rs)/v(kelvin)*1e6
echo "vout_op_v = $&vop"
echo "tail_v = $&tail"
echo "vrs_mv = $&vrs"
echo "vrs_uv_k = $&vrsk"

ac dec 20 10 100meg
let rej = -db(v(out))
* the curve for doc/plots.py, in this run's folder
wrdata psrr.dat rej
meas ac rejdc find rej at=10
meas ac rej100k find rej at=100k
meas ac rejmin min rej
echo "dc_db = $&rejdc"
echo "f100k_db = $&rej100k"
echo "worst_db = $&rejmin"

* frequency of the worst rejection, above the crossover
let lowest = real(rej[0])
let worst = real(frequency[0])
let point = 1
while point < length(rej)
  if real(rej[point]) < lowest
    let lowest = real(rej[point])
    let worst = real(frequency[point])
  end
  let point = point + 1
end
let worstmhz = worst/1e6
echo "worst_mhz = $&worstmhz"
.endc
.end
