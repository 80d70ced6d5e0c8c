quietrail dc: output at 3 mA, over line and load
.include cells/qr_ldo.spice

vdd vdd 0 {vdd}
vref vr 0 1.0
rsrc vr vref 10k
ren vdd en 1k
xdut vdd 0 vref en out qr_ldo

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
let vout = v(out)
let tail = v(xdut.xopen.xcore.tail)
let vrs = v(xdut.xopen.xcore.rs)*1000
echo "vout_v = $&vout"
echo "tail_v = $&tail"
echo "vrs_mv = $&vrs"

* line 1.7 to 1.9 V against load 50 uA to 3 mA, one operating point each
* extremes kept in control variables, because every op opens a new plot
set outmin = 10
set outmax = -10
foreach supply 1.7 1.75 1.8 1.85 1.9
  alter vdd dc = $supply
  foreach load 50u 345u 640u 935u 1.23m 1.525m 1.82m 2.115m 2.41m 2.705m 3m
    alter vload dc = $load
    op
    let point = v(out)
    if point < $outmin
      set outmin = $&point
    end
    if point > $outmax
      set outmax = $&point
    end
  end
end
echo "vout_min_v = $outmin"
echo "vout_max_v = $outmax"
.endc
.end
