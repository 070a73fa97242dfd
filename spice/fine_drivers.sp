* ============================================================================
* fine_drivers.sp  -  make-before-break fine code drivers
* ============================================================================

* ----------------------------------------------------------------------------
* Held driver
* ----------------------------------------------------------------------------
* A closing switch needs 20 to 40 ps to discharge its plate, while an opening
* switch drops its capacitor as soon as its gate falls below about 0.25 V. The
* falling edge therefore crosses mid-rail with the rising edges of the other
* bits and is then held near 0.3 V, where the switch still conducts, until a
* delayed copy of the input releases it. Rising edges are not held.
.subckt fine_held vdd vss x y np=24 nf=96 nk=40 nl=8 ld=300n nd2=2

* closing edge
Nup    y   x   vdd vdd pmos_lvt nfin={np}  l=20n

* opening edge to the held level
* The diode stops the fast pull-down near the switch threshold, and the
* nmos keeper, at 0.4 of the diode's fins, sets the level a little above it.
* Both are nmos, so the level follows the switch over the corners (0.33, 0.31
* and 0.35 V at tt, ss_hot and ff_cold) where a pmos keeper did not.
Ndio   y   y   m   vss nmos_lvt nfin={nf}  l=20n
Nfoot  m   x   vss vss nmos_lvt nfin={nf}  l=20n
Nkeep  y   xdb vdd vss nmos_lvt nfin={nk}  l=20n

* release after the hold
* The stack turns off at once on a closing edge, so it never fights Nup.
Nlate1 y   x   n   vss nmos_lvt nfin={nl}  l=20n
Nlate2 n   xd  vss vss nmos_lvt nfin={nl}  l=20n

* hold timer
* The long first stage sets the hold (about 45 ps after mid-rail at tt for
* ld = 300n) and slows with the corner about as the switches do (1.3 times
* at ss_hot, 0.8 times at ff_cold).
Nd1p   xb  x   vdd vdd pmos_lvt nfin=1     l={ld}
Nd1n   xb  x   vss vss nmos_lvt nfin=1     l={ld}
Nd2p   xd  xb  vdd vdd pmos_lvt nfin={nd2} l=20n
Nd2n   xd  xb  vss vss nmos_lvt nfin={nd2} l=20n
Nd3p   xdb xd  vdd vdd pmos_lvt nfin={nd2} l=20n
Nd3n   xdb xd  vss vss nmos_lvt nfin={nd2} l=20n

* Stack node bleeds
* Without them the operating point of the dco deck at ff_cold failed at
* some timer lengths. Each leaks under 0.1 uA.
rm m vss 10meg
rn n vss 10meg

* Wire loads
cwm   m   vss 'wire_cap'
cwn   n   vss 'wire_cap'
cwxb  xb  vss 'wire_cap'
cwxd  xd  vss 'wire_cap'
cwxdb xdb vss 'wire_cap'
.ends fine_held

* ----------------------------------------------------------------------------
* Fine code drivers
* ----------------------------------------------------------------------------
.subckt fine_drivers vdd vss fine9_n fine8_n fine7_n fine6_n fine5_n fine4_n
+ fine3_n fine2_n fine1_n fine0_n fine9 fine8 fine7 fine6 fine5 fine4 fine3
+ fine2 fine1 fine0

* Held drivers
* Sizes scale with the switch fins of the bit. The hold of each bit was set
* by the carries that it opens: fine9 at 512 to 511, fine8 at 511 to 512 and
* 256 to 255, fine7 to fine4 at 511 to 512 and 255 to 256.
xdrv9 vdd vss fine9_n fine9 fine_held np=24 nf=96 nk=40 nl=8 ld=285n nd2=2
xdrv8 vdd vss fine8_n fine8 fine_held np=12 nf=48 nk=20 nl=4 ld=370n nd2=1
xdrv7 vdd vss fine7_n fine7 fine_held np=6  nf=24 nk=10 nl=2 ld=375n nd2=1
xdrv6 vdd vss fine6_n fine6 fine_held np=3  nf=12 nk=5  nl=1 ld=375n nd2=1
xdrv5 vdd vss fine5_n fine5 fine_held np=2  nf=8  nk=3  nl=1 ld=375n nd2=1
xdrv4 vdd vss fine4_n fine4 fine_held np=1  nf=5  nk=2  nl=1 ld=375n nd2=1

* Kit drivers
* The four lowest bits carry 15 of the 511 units that leave at 511 to 512,
* too few to need a hold. fine0 keeps the driver that the dither cell's
* driver copies.
xdrv3 vss vdd fine3_n fine3 INVxp33_ASAP7_75t_L
xdrv2 vss vdd fine2_n fine2 INVxp33_ASAP7_75t_L
xdrv1 vss vdd fine1_n fine1 INVxp33_ASAP7_75t_L
xdrv0 vss vdd fine0_n fine0 INVxp33_ASAP7_75t_L

* Balance loads
* The four lightest bits would switch about 3 ps early with their own
* gates alone, so each also drives one kit inverter input.
xpad3 vss vdd fine3 pad3 INVxp33_ASAP7_75t_L
xpad2 vss vdd fine2 pad2 INVxp67_ASAP7_75t_L
xpad1 vss vdd fine1 pad1 INVxp67_ASAP7_75t_L
xpad0 vss vdd fine0 pad0 INVxp67_ASAP7_75t_L

* Wire loads
cw9 fine9 vss 'wire_cap'
cw8 fine8 vss 'wire_cap'
cw7 fine7 vss 'wire_cap'
cw6 fine6 vss 'wire_cap'
cw5 fine5 vss 'wire_cap'
cw4 fine4 vss 'wire_cap'
cw3 fine3 vss 'wire_cap'
cw2 fine2 vss 'wire_cap'
cw1 fine1 vss 'wire_cap'
cw0 fine0 vss 'wire_cap'
cwp3 pad3 vss 'wire_cap'
cwp2 pad2 vss 'wire_cap'
cwp1 pad1 vss 'wire_cap'
cwp0 pad0 vss 'wire_cap'

.ends fine_drivers
