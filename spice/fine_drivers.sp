* ============================================================================
* fine_drivers.sp  -  fine code drivers sized to their switch loads
* ============================================================================

.subckt fine_drivers vdd vss fine9_n fine8_n fine7_n fine6_n fine5_n fine4_n
+ fine3_n fine2_n fine1_n fine0_n fine9 fine8 fine7 fine6 fine5 fine4 fine3
+ fine2 fine1 fine0

* Drivers
* Each inverter carries about the same load per fin of drive (the bit's
* switch gates in all three stages), so every bit lands at the same time
* and the carries do not pass through a wrong code.
xdrv9 vss vdd fine9_n fine9 INVx8_ASAP7_75t_L
xdrv8 vss vdd fine8_n fine8 INVx4_ASAP7_75t_L
xdrv7 vss vdd fine7_n fine7 INVx2_ASAP7_75t_L
xdrv6 vss vdd fine6_n fine6 INVx1_ASAP7_75t_L
xdrv5 vss vdd fine5_n fine5 INVxp67_ASAP7_75t_L
xdrv4 vss vdd fine4_n fine4 INVxp33_ASAP7_75t_L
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
