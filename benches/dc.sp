quietrail dc: both channels over line and load on the VREF pin
.include cells/qr_ldo.spice
.include cells/qr_ldo_la.spice

* supply pin of the receiver, through its rail
vdd vpin 0 {vdd}
rpin vpin vdd 0.5
cpin vdd 0 1n
vref vr 0 1.0
rsrc vr vref 10k

* the two channels of qr_rx on one die, both filters on the VREF pin; qr_ref is left
* out because with REFSEL low its selector only passes the pin, and with it the
* operating point fails at ss_hot
ren vdd en 1k
xtia vdd 0 vref en out qr_ldo
xla vdd 0 vref en outla qr_ldo_la
xwref vref 0 cparasitic c=45f

* sinks that cannot pull below ground, 1 V on iset is 1 A; OUTLA draws
* 50 uA to 6 mA as OUT draws 50 uA to 3 mA
vload iset 0 3m
bisetla isetla 0 v=2*v(iset) - 50u
bload out 0 i=v(iset)*tanh(v(out)/0.1)
cl out 0 100p
bloadla outla 0 i=v(isetla)*tanh(v(outla)/0.1)
cla outla 0 200p

* reference filters charged, outputs in regulation, supply-good holds released
.nodeset v(xtia.xopen.reff)=1.0 v(out)=1.2 v(xla.xopen.reff)=1.0 v(outla)=1.2
+ v(xtia.xopen.hold)=0 v(xla.xopen.hold)=0

.control
* a failed op falls back to a transient long enough to charge the reference filter
optran 1 1 1 1u 2m 0

op
let vout = v(out)
let voutla = v(outla)
let tail = v(xtia.xopen.xcore.tail)
let vrs = v(xtia.xopen.xcore.rs)*1000
echo "vout_v = $&vout"
echo "vout_la_v = $&voutla"
echo "tail_v = $&tail"
echo "vrs_mv = $&vrs"

* line 1.7 to 1.9 V against load, one operating point each, because the first
* point of a .dc sweep ignores .nodeset. Both outputs are monotonic in supply and
* load, so the ends and the middle suffice: at the cold corners every point needs
* gmin stepping. Extremes kept in control variables, because every op opens a new plot
set outmin = 10
set outmax = -10
set lamin = 10
set lamax = -10
foreach supply 1.7 1.8 1.9
  alter vdd dc = $supply
  foreach load 50u 1.525m 3m
    alter vload dc = $load
    op
    let point = v(out)
    let pointla = v(outla)
    if point < $outmin
      set outmin = $&point
    end
    if point > $outmax
      set outmax = $&point
    end
    if pointla < $lamin
      set lamin = $&pointla
    end
    if pointla > $lamax
      set lamax = $&pointla
    end
  end
end
echo "vout_min_v = $outmin"
echo "vout_max_v = $outmax"
echo "vout_la_min_v = $lamin"
echo "vout_la_max_v = $lamax"
.endc
.end
