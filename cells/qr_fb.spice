.subckt qr_fb OUT FB VSS

* six equal units, one above FB and five below
xr1 OUT FB VSS rppd w=2u l=10.5u      ; 1.39 kOhm a unit, 144 uA at 1.2 V
xr2 FB n1 VSS rppd w=2u l=10.5u
xr3 n1 n2 VSS rppd w=2u l=10.5u
xr4 n2 n3 VSS rppd w=2u l=10.5u
xr5 n3 n4 VSS rppd w=2u l=10.5u
xr6 n4 VSS VSS rppd w=2u l=10.5u

.ends
