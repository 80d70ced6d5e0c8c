.subckt qr_bgr_open VDD VSS EN IBG AMP MG

* enable, every branch off and the start-up quiet with EN low
xeni enb EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xenn enb EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xoffo o1 enb VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xoffm MG EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xoffa AMP EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xoffb bp EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xoffk bc EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xoffs k EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xoffg g2 EN VDD VDD sg13_hv_pmos w=1u l=0.45u

* pnp array, 3 x 3 with the single unit central
xq1 VSS VSS a pnpMPA
xq2 VSS VSS c pnpMPA
xq3 VSS VSS c pnpMPA
xq4 VSS VSS c pnpMPA
xq5 VSS VSS c pnpMPA
xq6 VSS VSS c pnpMPA
xq7 VSS VSS c pnpMPA
xq8 VSS VSS c pnpMPA
xq9 VSS VSS c pnpMPA

* r0, two halves of 17.9 kOhm: 1.5 uA a side at tt, r1/r0 = 8.3 for a flat output
xr0a b c0 VSS rppd w=1u l=33.8u b=1
xr0b c0 c VSS rppd w=1u l=33.8u b=1

* r1, five 59.4 kOhm units a side, amplifier taps at 3/5 of each node
xra1 a a1 VSS rppd w=1u l=56.5u b=3
xra2 a1 ta VSS rppd w=1u l=56.5u b=3
xra3 ta a3 VSS rppd w=1u l=56.5u b=3
xra4 a3 a4 VSS rppd w=1u l=56.5u b=3
xra5 a4 VSS VSS rppd w=1u l=56.5u b=3
xrb1 b b1 VSS rppd w=1u l=56.5u b=3
xrb2 b1 tb VSS rppd w=1u l=56.5u b=3
xrb3 tb b3 VSS rppd w=1u l=56.5u b=3
xrb4 b3 b4 VSS rppd w=1u l=56.5u b=3
xrb5 b4 VSS VSS rppd w=1u l=56.5u b=3

* mirror, 1 uA a 12/6 unit: 4 units into each node, 5 into IBG, long for matching
xma xa MG VDD VDD sg13_hv_pmos w=48u l=6u ng=4
xmb xb MG VDD VDD sg13_hv_pmos w=48u l=6u ng=4
xmo xo MG VDD VDD sg13_hv_pmos w=60u l=6u ng=5
* cascodes hold every mirror drain at the same voltage, so a supply step moves all
* legs alike and the loop takes it out
xka a bc xa VDD sg13_hv_pmos w=32u l=1u ng=4
xkb b bc xb VDD sg13_hv_pmos w=32u l=1u ng=4
xko IBG bc xo VDD sg13_hv_pmos w=40u l=1u ng=5

* amplifier, first stage: the b tap on the output side makes the path through r0
* and the eight pnps the negative one
xmt tail MG VDD VDD sg13_hv_pmos w=12u l=6u         ; 1 uA tail, one mirror unit: below the second stage's
*                                                     current at every corner, for slew
xpa nd ta tail VDD sg13_hv_pmos w=48u l=5u ng=4     ; 240 um2 for offset, weak inversion for noise
xpb o1 tb tail VDD sg13_hv_pmos w=48u l=5u ng=4
xca nd vcn na VSS sg13_hv_nmos w=8u l=2u            ; cascoded load for gain at 105 C
xcb o1 vcn nb VSS sg13_hv_nmos w=8u l=2u
xna na nd VSS VSS sg13_hv_nmos w=16u l=20u ng=2
xnb nb nd VSS VSS sg13_hv_nmos w=16u l=20u ng=2

* cascode bias of the load and of the mirror, copies of the core current
xlc vcn MG VDD VDD sg13_hv_pmos w=3u l=6u
xvc vcn vcn VSS VSS sg13_hv_nmos w=1u l=20u
xnk bc vcn VSS VSS sg13_hv_nmos w=1u l=20u
xpk bc bc VDD VDD sg13_hv_pmos w=1.6u l=20u         ; 0.15 V over the mirror at every corner
xrbc bc sbp VSS rhigh w=0.5u l=200u b=5             ; keeps the cascodes open before the core runs

* second stage, output referred to VDD through its load
xn2 AMP o1 VSS VSS sg13_hv_nmos w=16u l=5u
xp2 AMP bp VDD VDD sg13_hv_pmos w=18u l=5u          ; 3.5 uA at tt, 2.0 uA at ss_cold: it must outrun the
*                                                     tail, or the miller cap drags AMP down in an overshoot
* holds o1 near its working level so the miller cap does not kick MG on large swings
xclo VDD vcn o1 VSS sg13_hv_nmos w=1u l=2u

* second stage load bias from a resistor: a bias taken from the first stage or the
* mirror feeds the loop signal around the miller cap and leaves a slow settling tail
xpc bp bp VDD VDD sg13_hv_pmos w=2.5u l=5u
xrbp bp sbp VSS rhigh w=0.5u l=92u b=5
xsw sbp EN VSS VSS sg13_hv_nmos w=2u l=1u

* estimated wire loads of the amplifier output, the mirror gates and the pnp array
xwamp AMP VSS cparasitic c=10f
xwmg MG VSS cparasitic c=10f
xwa a VSS cparasitic c=20f
xwb b VSS cparasitic c=20f

* compensation, 6.5 pF with 78 kOhm: the zero sits below the crossover's second pole at
* AMP and MG, 5.4 pF with 52 kOhm left 40 deg at ss_cold and ff_cold
xcc cm o1 cap_cmim w=66u l=66u
xrz AMP cm VSS rppd w=1u l=75u b=3

* start-up: a replica junction at about 0.1 uA against node A. While A is low the
* comparator pulls k down, which injects up to 0.2 uA into A and kicks the tail;
* once A nears its level k returns to VDD and both switches are off
xwk gst bp VDD VDD sg13_hv_pmos w=0.5u l=6u
xmd gst gst r VSS sg13_hv_nmos w=4u l=1u
xqr VSS VSS r pnpMPA
xmc k gst a VSS sg13_hv_nmos w=1u l=8u              ; 1/32 of the replica: its leak into A once released,
*                                                     under a nanoampere, follows the supply through bp
xref k bp VDD VDD sg13_hv_pmos w=0.5u l=100u        ; comparator reference, below a nanoampere
xli ki bp VDD VDD sg13_hv_pmos w=1u l=5u            ; injection limit
xsi a k ki VDD sg13_hv_pmos w=1u l=1u
xst tail k VDD VDD sg13_hv_pmos w=4u l=2u

* low-supply injection: k cannot fall below node A, so at -40 C and 1.5 V xsi stays
* under its threshold and the legs' mismatch can hold both pnps nearly off. g2 swings
* to VSS and steers a quarter mirror unit into A until k is released
xkn g k VSS VSS sg13_hv_nmos w=0.5u l=10u           ; weak, so k must rise near its released level
xgp g bp VDD VDD sg13_hv_pmos w=0.5u l=20u
xgn g2 g VSS VSS sg13_hv_nmos w=1u l=1u
xgq g2 bp VDD VDD sg13_hv_pmos w=0.5u l=20u
xmi ki2 MG VDD VDD sg13_hv_pmos w=3u l=6u           ; 6 % of the a leg, well above the legs' mismatch
xsj a g2 ki2 VDD sg13_hv_pmos w=2u l=1u

.ends
