.subckt jeslar_boost VIN GND IB NB VT REF VOUT RD AD AG BD BG
* window detector, vout against ref, 20 uA a side at gm/id near 14 /V;
* 40 um2 a side, for an offset sigma estimated near 1 mV against the window
xwt wt NB GND GND sg13_hv_nmos w=36u l=2u ng=8
xw1 w1 VOUT wt GND sg13_hv_nmos w=40u l=1u ng=4
xw2 w2 REF wt GND sg13_hv_nmos w=40u l=1u ng=4
xp1 w1 w1 VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2
xp2 w2 w2 VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2
xc2 n2 w2 VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2
xn2 n2 n2 GND GND sg13_hv_nmos w=10u l=0.45u ng=1

* source side: i1 feeds the clamp's 20 uA, which fall away as vout dips
* under ref
xpa AD w1 VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2
* clamp holds ad where the auxiliary source idles, 22 uA at tt and 5 to
* 45 uA over the corners on the output bench; its wells are
* tied to their sources, because the stack must fit under 1.6 V at slow_cold
xqi qi NB GND GND sg13_hv_nmos w=2.25u l=2u ng=1
xq1 q1 q1 VIN VIN sg13_hv_pmos w=100u l=0.45u ng=5
xq2 qi qi q1 q1 sg13_hv_pmos w=2u l=0.45u ng=1
xcl GND qi AD AD sg13_hv_pmos w=16u l=0.45u ng=2
* slope path: a fall of vout pulls its charge out of ad through a
* common-gate device, so the gate moves by about 20/4 of the step at once
xsa AD VT sa GND sg13_hv_nmos w=20u l=0.45u ng=2
xsas sa NB GND GND sg13_hv_nmos w=4.5u l=2u ng=1
xcsa VOUT sa cap_cmim w=75e-6 l=75e-6
* returns the common-gate device's 5 uA to ad, so the clamp's balance and
* the auxiliary source's idle do not follow the bias current
xsap AD IB VIN VIN sg13_hv_pmos w=5u l=2u ng=1
* fast slope path: a second common-gate device at 80 uA, whose input pole
* on 2 pF sits near 100 MHz, so the auxiliary gate follows about half of a
* vout change up to the path's own crossover and the path's loop gets the
* zero that its integrating gate lacks: this proportional term keeps that
* loop at 46 degrees or more with the class-ab drive below, where the
* integrating gate alone keeps 11 to 22 (loop bench, review items T2, W2)
xsb AD VT sb GND sg13_hv_nmos w=30u l=0.45u ng=3
* sixteen bias units, 5 % wider, since sb sits lower than the bias diode,
* so the net current into ad keeps the auxiliary source above 5 uA at
* slow_cold
xsbs sb NB GND GND sg13_hv_nmos w=76u l=2u ng=16
xcsb VOUT sb cap_cmim w=32.7e-6 l=32.7e-6
* returns the 80 uA to ad
xsbp AD IB VIN VIN sg13_hv_pmos w=80u l=2u ng=16

* source drive, class ab on the whole dip
* xdv's gate follows vout through 5 pF and is held at its 1 us level
* (200 kohm to its 3 uA diode), so its current grows e-fold for each n vt
* of dip below that level; xdo mirrors it five times onto ad. 24/1 um at
* 3 uA keeps xdv and its diode in weak inversion, where the gain per volt
* of dip is highest; five times, 15 uA of rest on ad, is the most that
* leaves the path's own loop 45 degrees at zero load and slow_cold (46.1;
* six gave 41.5), since the drive adds an integrator to that loop
xdb dg NB GND GND sg13_hv_nmos w=2.7u l=2u ng=1
xdg dg dg VIN VIN sg13_hv_pmos w=24u l=1u ng=2
xrdv dg dh GND rppd w=1e-6 l=770e-6 b=0
xcdv VOUT dh cap_cmim w=57.7e-6 l=57.7e-6
xdv dd dh VIN VIN sg13_hv_pmos w=24u l=1u ng=2
xdd dd dd GND GND sg13_hv_nmos w=2u l=1u ng=1
xdo AD dd GND GND sg13_hv_nmos w=10u l=1u ng=5
* returns xdo's 15 uA at rest; l = 1 um in xdd and xdo keeps xdo's rest
* current within a few uA of this return at fast_hot, so the auxiliary
* source idles where its clamp sets it
xdu AD IB VIN VIN sg13_hv_pmos w=15u l=2u ng=3
* auxiliary source and its 1:20 replica; 800 um, two thirds of mp, for
* most of a 15 mA step; the replica joins mr's drain under the cascode
xma VOUT AG VIN VIN sg13_hv_pmos w=800u l=0.45u ng=40
xmar RD AG VIN VIN sg13_hv_pmos w=40u l=0.45u ng=2

* fast source
* trigger bias of its own: on vt the gate sagged by 30 mV within 30 ns of
* an edge, because the amplifier's common-gate sources follow vout down
xfb fb IB VIN VIN sg13_hv_pmos w=2.5u l=2u ng=1
xfbd fb fb GND GND sg13_hv_nmos w=1u l=2u ng=1
xcfb fb GND cap_cmim w=25.8e-6 l=25.8e-6
* level detector: 10 pF holds fa at vout's filtered level, so the 2 to 3 uA
* common-gate device grows about e-fold per 30 mV of dip at slow_cold
xfa ta fb fa GND sg13_hv_nmos w=20u l=0.45u ng=2
xfas fa NB GND GND sg13_hv_nmos w=2.8u l=2u ng=1
xcfa VOUT fa cap_cmim w=81.6e-6 l=81.6e-6
* ta load: twice the detector's idle, 50 kohm to the diode; the surplus
* sets ta about 0.1 V above tr, the window of the trigger
xtr tr tr VIN VIN sg13_hv_pmos w=4u l=0.45u ng=1
xtrs tr NB GND GND sg13_hv_nmos w=4.5u l=2u ng=1
xtl ta tr VIN VIN sg13_hv_pmos w=8u l=0.45u ng=1
xrt ta tr GND rppd w=1e-6 l=192e-6 b=0
* class-ab drive: 2.5 uA sink holds ua low at rest, then 4 x ua into fg
xua ua ta VIN VIN sg13_hv_pmos w=16u l=0.45u ng=1
xuas ua NB GND GND sg13_hv_nmos w=2.25u l=2u ng=1
xuad ua ua GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xdna fg ua GND GND sg13_hv_nmos w=4u l=0.45u ng=1
* fast source mirrors the fg diode at 25, so it turns off with its drive
* and does not hold vout up after the edge, as a current-source pull-up on
* fg would, ringing the output
xfgd fg fg VIN VIN sg13_hv_pmos w=6.4u l=0.45u ng=1
* 160 um: 2 mA with fg at 0.3 V, 4 mA at 0 V, slow_cold
xmf VOUT fg VIN VIN sg13_hv_pmos w=160u l=0.45u ng=8
xmfr RD fg VIN VIN sg13_hv_pmos w=8u l=0.45u ng=1

* sink side: i1 up against 2 i2 down
xpc BD w1 VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2
xnc BD n2 GND GND sg13_hv_nmos w=20u l=0.45u ng=2
* clamp holds bd where the auxiliary sink idles, 23 uA at tt and 5 to
* 40 uA over the corners on the output bench
xqj q4 IB VIN VIN sg13_hv_pmos w=2.5u l=2u ng=1
xq4 q4 q4 q3 GND sg13_hv_nmos w=2u l=0.45u ng=1
xq3 q3 q3 GND GND sg13_hv_nmos w=50u l=0.45u ng=5
xcn VIN q4 BD GND sg13_hv_nmos w=16u l=0.45u ng=2
* auxiliary sink, sized for the 13 mA hand-over after a release
xmb VOUT BG GND GND sg13_hv_nmos w=400u l=0.45u ng=20
* 0.25 pF from vout onto the sink's gate gives the sink side's loop its
* proportional term: 56 to 59 degrees at zero load against 21 to 27 without
* it (loop bench); 0.5 pF gave 100 degrees but 4 mV more release overshoot
* at slow_cold (step bench)
xcpb VOUT BD cap_cmim w=12.9e-6 l=12.9e-6
.ends
