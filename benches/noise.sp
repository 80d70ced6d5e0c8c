quietrail noise: output noise at 3 mA, 10 kHz to 10 MHz
.include cells/qr_ldo.spice

vdd vdd 0 {vdd}
vref vr 0 1.0 ac 1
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

noise v(out) vref dec 50 10k 10meg
setplot noise2
let vn = onoise_total*1e6
echo "vn_uvrms = $&vn"
* the spectrum for doc/plots.py, in this run's folder
wrdata noise.dat noise1.onoise_spectrum

noise v(out) vref lin 1 100k 100k
setplot noise3
let vd = onoise_spectrum*1e9
echo "vn100k_nv = $&vd"
.endc
.end
