quietrail dc: both outputs over line and load, VREF pin selected
.include cells/qr_rx.spice

* grid point k: supply 1.7 + 0.05 floor(k/11) V, load step k mod 11 of ten
* (OUT 50 uA to 3 mA, OUTLA 50 uA to 6 mA); the corner's supply at full load first
.param first={floor((vdd - 1.7)/0.05 + 0.5)*11 + 10}
vgrid grid 0 {first}
bvdd vpin 0 v=1.7 + 0.05*floor((v(grid) + 0.5)/11)
bstep step 0 v=v(grid) - 11*floor((v(grid) + 0.5)/11)
biset iset 0 v=50u + 295u*v(step)
bisetla isetla 0 v=50u + 595u*v(step)

* supply pin of the receiver, through its rail
rpin vpin vdd 0.5
cpin vdd 0 1n
vref vr 0 1.0
rsrc vr vref 10k

* both channels on the VREF pin, code 32
ren vdd en 1k
renla vdd enla 1k
rsel refsel 0 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
rt5 vdd t5 1k
xdut vdd 0 vref en enla refsel t0 t1 t2 t3 t4 t5 out outla qr_rx

* sinks that cannot pull below ground, 1 V on iset is 1 A
bload out 0 i=v(iset)*tanh(v(out)/0.1)
cl out 0 100p
bloadla outla 0 i=v(isetla)*tanh(v(outla)/0.1)
cla outla 0 200p

* reference filters charged, outputs in regulation
.nodeset v(xdut.xtia.xopen.reff)=1.0 v(out)=1.2 v(xdut.xla.xopen.reff)=1.0 v(outla)=1.2

.control
* a failed op falls back to a transient long enough to charge the reference filter
optran 1 1 1 1u 2m 0

op
let vout = v(out)
let voutla = v(outla)
let tail = v(xdut.xtia.xopen.xcore.tail)
let vrs = v(xdut.xtia.xopen.xcore.rs)*1000
echo "vout_v = $&vout"
echo "vout_la_v = $&voutla"
echo "tail_v = $&tail"
echo "vrs_mv = $&vrs"

* one sweep of the grid, each point starting from the last: a separate operating
* point of the bandgap would need gmin stepping every time
dc vgrid 0 54 1
let outmin = vecmin(v(out))
let outmax = vecmax(v(out))
let lamin = vecmin(v(outla))
let lamax = vecmax(v(outla))
echo "vout_min_v = $&outmin"
echo "vout_max_v = $&outmax"
echo "vout_la_min_v = $&lamin"
echo "vout_la_max_v = $&lamax"
.endc
.end
