.subckt qr_ls_h VDD DVDD VSS IN OUT

* input complement, on DVDD
* the wide pmos keeps the fall fast at ss_cold, where 1.08 V leaves it little overdrive
xip inb IN DVDD DVDD sg13_hv_pmos w=2u l=0.45u
xin inb IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* latch, OUT follows b
* sized at ss_cold with DVDD at 1.08 V, where the nmos has about 0.35 V of overdrive and the
* pmos 0.9 V. the pull-downs carry 18 times the pmos's W/L and still flip at a DVDD of 0.8 V.
xna a IN VSS VSS sg13_hv_nmos w=2u l=0.45u
xnb b inb VSS VSS sg13_hv_nmos w=2u l=0.45u
xpa a b VDD VDD sg13_hv_pmos w=0.5u l=2u
xpb b a VDD VDD sg13_hv_pmos w=0.5u l=2u
xwa a VSS cparasitic c=2f
xwb b VSS cparasitic c=2f

* DVDD absent
* noff rises only while VDD exceeds DVDD by two pmos thresholds (the diode and the gated device).
* a single gated pmos leaks about 0.3 uA through xdn at 1.08 V under 1.9 V (ff_hot), and the stack
* shares those 0.82 V between two devices, each well below threshold, for about 1 nA.
xdd x x VDD VDD sg13_hv_pmos w=0.5u l=2u
xdg noff DVDD x VDD sg13_hv_pmos w=0.5u l=2u
xdn noff DVDD VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* rest high, a pulled low while DVDD is absent
* 9 times the latch pmos's W/L, with a diode drop less gate drive
xrest a noff VSS VSS sg13_hv_nmos w=1u l=0.45u

* output buffer
xb1p c b VDD VDD sg13_hv_pmos w=1u l=0.45u
xb1n c b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xb2p OUT c VDD VDD sg13_hv_pmos w=2u l=0.45u
xb2n OUT c VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
