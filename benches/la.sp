quietrail la: OUTLA at 6 mA beside OUT at 3 mA on the VREF pin
.include cells/qr_ldo.spice
.include cells/qr_ldo_la.spice

* supply pin of the receiver, through its rail
vdd vpin 0 {vdd} ac 1
rpin vpin vdd 0.5
cpin vdd 0 1n
vref vr 0 1.0 ac 1
rsrc vr vref 10k

* the two channels of qr_rx, as in the dc bench
ren vdd en 1k
xtia vdd 0 vref en out qr_ldo
xla vdd 0 vref en outla qr_ldo_la
xwref vref 0 cparasitic c=45f

* sinks that cannot pull below ground, 1 V on iset is 1 A
vload iset 0 3m
bload out 0 i=v(iset)*tanh(v(out)/0.1)
cl out 0 100p
vloadla isetla 0 6m
bloadla outla 0 i=v(isetla)*tanh(v(outla)/0.1)
cla outla 0 200p

* junction temperature in kelvin, for v(rs) per kelvin
bkelvin kelvin 0 v=temper+273.15

* reference filters charged, outputs in regulation
.nodeset v(xtia.xopen.reff)=1.0 v(out)=1.2 v(xla.xopen.reff)=1.0 v(outla)=1.2

.control
* a failed op falls back to a transient long enough to charge the reference filter
optran 1 1 1 1u 2m 0

* operating point held, so a dead bias cannot pass as a quiet output
op
let voutla = v(outla)
let vout = v(out)
let tail = v(xla.xopen.xcore.tail)
let vrs = v(xla.xopen.xcore.rs)*1000
let vrsk = v(xla.xopen.xcore.rs)/v(kelvin)*1e6
echo "vout_la_v = $&voutla"
echo "vout_v = $&vout"
echo "tail_v = $&tail"
echo "vrs_mv = $&vrs"
echo "vrs_uv_k = $&vrsk"

* supply rejection of OUTLA, the supply alone driven
alter vref acmag=0
ac dec 20 10 100meg
let rej = -db(v(outla))
meas ac rejdc find rej at=10
meas ac rej100k find rej at=100k
meas ac rejmin min rej
echo "la_dc_db = $&rejdc"
echo "la_f100k_db = $&rej100k"
echo "la_worst_db = $&rejmin"

* output noise of OUTLA, 10 kHz to 10 MHz
noise v(outla) vref dec 50 10k 10meg
setplot noise2
let vn = onoise_total*1e6
echo "vn_la_uvrms = $&vn"
.endc
.end
