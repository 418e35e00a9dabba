.subckt jeslar_driver VIN GND CMP ZC GP GN GD
* gate sense
* each sense inverter is skewed so that it flips only once its switch is off,
* and its weak, long device sets the dead time (about 3.3 ns at tt)
* strong nmos pulls sense_n low as soon as gn rises
xsn1 sense_n GN GND GND sg13_hv_nmos w=4u l=0.45u ng=1
* weak pull-up, sets the delay from gn falling to mp turning on
xsn2 sense_n GN VIN VIN sg13_hv_pmos w=0.5u l=0.7u ng=1
* strong pmos pulls sense_p high as soon as gp falls
xsp1 sense_p GP VIN VIN sg13_hv_pmos w=8u l=0.4u ng=1
* weak pull-down, sets the delay from gp rising to mn turning on
xsp2 sense_p GP GND GND sg13_hv_nmos w=0.5u l=1.9u ng=1

* zero-current latch
* q = nor(cmp, qb), so a high cmp holds the latch reset
* minimum logic, 2:1 pmos for the stacks
xl1 q CMP GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xl2 q qb GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xl3 l1 CMP VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xl4 q qb l1 VIN sg13_hv_pmos w=2u l=0.4u ng=1
* qb = not(zc and gn or q), so it sets only while mn is on
* minimum logic, 2:1 pmos for the stacks
xl5 qb ZC l2 GND sg13_hv_nmos w=1u l=0.45u ng=1
xl6 l2 GN GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xl7 qb q GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xl8 l3 ZC VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xl9 l3 GN VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xl10 qb q l3 VIN sg13_hv_pmos w=2u l=0.4u ng=1

* high side, drive_p = nand(cmp, sense_n)
* 4 um inputs keep the cmp load near 15 fF
xpa1 drive_p CMP VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
xpa2 drive_p sense_n VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
xpa3 drive_p sense_n pa GND sg13_hv_nmos w=4u l=0.45u ng=1
xpa4 pa CMP GND GND sg13_hv_nmos w=4u l=0.45u ng=1

* high side buffer, taper about 5
xpb1 gp1 drive_p VIN VIN sg13_hv_pmos w=20u l=0.4u ng=2
xpb2 gp1 drive_p GND GND sg13_hv_nmos w=8u l=0.45u ng=1
* 5.7 pC into mp in about 1.5 ns at each edge
xpc1 GP gp1 VIN VIN sg13_hv_pmos w=100u l=0.4u ng=10
xpc2 GP gp1 GND GND sg13_hv_nmos w=40u l=0.45u ng=4

* low side, drive_n = nor(cmp, q, sense_p)
* sense_p switches last, so it sits next to the output
* 6 um pmos for the stack of three, 1 um nmos
xna1 drive_n CMP GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xna2 drive_n q GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xna3 drive_n sense_p GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xna4 na1 CMP VIN VIN sg13_hv_pmos w=6u l=0.4u ng=1
xna5 na2 q na1 VIN sg13_hv_pmos w=6u l=0.4u ng=1
xna6 drive_n sense_p na2 VIN sg13_hv_pmos w=6u l=0.4u ng=1

* low side buffer, taper about 6
xnb1 gn1 drive_n VIN VIN sg13_hv_pmos w=8u l=0.4u ng=1
xnb2 gn1 drive_n GND GND sg13_hv_nmos w=3u l=0.45u ng=1
* 1.9 pC into mn in about 1 ns at each edge
xnc1 GN gn1 VIN VIN sg13_hv_pmos w=50u l=0.4u ng=5
xnc2 GN gn1 GND GND sg13_hv_nmos w=20u l=0.45u ng=2

* lx damper gate, gd = nand(drive_p, q, sense_n)
* gd falls once the latch has set and mn's gate is down. drive_p falls one
* gate after cmp, so gd rises while mp's buffers are still switching
* 8 um pmos on drive_p for the turn-off edge into the damper's 80 um gate
xda1 GD drive_p VIN VIN sg13_hv_pmos w=8u l=0.4u ng=1
* drive_p carries the timed edge, so the q and sense_n devices are minimum
* size, which keeps the latch and the dead-time node light
xda2 GD q VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
xda3 GD sense_n VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
* turn-on is not timed, minimum stack
xda4 GD drive_p da1 GND sg13_hv_nmos w=1u l=0.45u ng=1
xda5 da1 q da2 GND sg13_hv_nmos w=1u l=0.45u ng=1
xda6 da2 sense_n GND GND sg13_hv_nmos w=1u l=0.45u ng=1

* wire loads
cgd GD GND 20f
cgp GP GND 100f
cgn GN GND 60f
cgp1 gp1 GND 15f
cgn1 gn1 GND 15f
cdrivep drive_p GND 5f
cdriven drive_n GND 5f
csensen sense_n GND 5f
csensep sense_p GND 5f
cq q GND 3f
cqb qb GND 3f
.ends
