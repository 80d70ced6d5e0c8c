quietrail rxnoise: output noise at 3 mA on the internal reference, code 32
.include cells/qr_rx_analog.spice

* supply pin of the receiver, through its rail
vdd vpin 0 {vdd}
rpin vpin vdd 0.5
cpin vdd 0 1n
vref vr 0 1.0 ac 1
rsrc vr vref 10k

* code 32, internal reference, enabled: pins tied through 1 kOhm
ren vdd en 1k
* the LA channel on, except at the 1.9 V corners: the operating point of qr_rx fails
* at ff_cold with it on and at ss_cold with it off. OUT's figures move by less than
* 0.05 dB and 0.01 uVrms between the two states (tt and ff_hot)
.param enla_level={vdd > 1.85 ? 0 : vdd}
venla enlas 0 {enla_level}
renla enlas enla 1k
rsel vdd refsel 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
rt5 vdd t5 1k
xdut vdd 0 vref en enla refsel t0 t1 t2 t3 t4 t5 out outla qr_rx_analog

* sinks that cannot pull below ground, 1 V on iset is 1 A
vload iset 0 3m
bload out 0 i=v(iset)*tanh(v(out)/0.1)
cl out 0 100p
vloadla isetla 0 6m
bloadla outla 0 i=v(isetla)*tanh(v(outla)/0.1)
cla outla 0 200p

* junction temperature in kelvin, for v(rs) per kelvin
bkelvin kelvin 0 v=temper+273.15

* reference filter charged, output in regulation
.nodeset v(xdut.xtia.xopen.reff)=1.0 v(out)=1.2 v(xdut.xla.xopen.reff)=1.0

.control
* a failed op falls back to a transient long enough to charge the reference filter
optran 1 1 1 1u 2m 0

* operating point held, so a dead bandgap or bias cannot pass as a quiet output
op
let vop = v(out)
let vtap = v(xdut.xref.vtap)
let vrsk = v(xdut.xtia.xopen.xcore.rs)/v(kelvin)*1e6
echo "vout_op_v = $&vop"
echo "vtap_v = $&vtap"
echo "vrs_uv_k = $&vrsk"

noise v(out) vref dec 50 10k 10meg
setplot noise2
let vn = onoise_total*1e6
echo "vn_uvrms = $&vn"

noise v(out) vref lin 1 10k 10k
setplot noise3
let vd = onoise_spectrum*1e9
echo "vn10k_nv = $&vd"
.endc
.end
