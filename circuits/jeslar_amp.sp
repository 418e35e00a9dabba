.subckt jeslar_amp VIN GND INP INN IB REF VOUT SENSE XD XG ND NG AD AG BD BG
* bias lines
* 10 uA unit at 0.5 uA/um and l = 2 um, gm/id near 17 /V
xbp IB IB VIN VIN sg13_hv_pmos w=10u l=2u ng=2
xbp1 nb IB VIN VIN sg13_hv_pmos w=10u l=2u ng=2
xbn nb nb GND GND sg13_hv_nmos w=9u l=2u ng=2

* stage 1
* pair at 10 uA each, 0.5 uA/um, gm/id near 19 /V; 40 um2 a side for a
* sigma near 1 mV
xtail tail IB VIN VIN sg13_hv_pmos w=20u l=2u ng=4
xm1 v1 INP tail tail sg13_hv_pmos w=20u l=2u ng=2
xm2 d2 INN tail tail sg13_hv_pmos w=20u l=2u ng=2
* mirror at the bias unit density, so stage 2 balances at the same vgs
xm3 d2 d2 GND GND sg13_hv_nmos w=9u l=2u ng=2
xm4 v1 d2 GND GND sg13_hv_nmos w=9u l=2u ng=2

* stage 2
* three bias units, 30 uA; long l keeps vdsat near 0.1 V for the low v2
* at slow_cold
xm6 v2 v1 GND GND sg13_hv_nmos w=27u l=2u ng=6
xm7 v2 IB VIN VIN sg13_hv_pmos w=30u l=2u ng=6
* miller cc of 2 pF (cmim 36.5 um square) with about 5 kohm zero resistor
xcc v2 cz cap_cmim w=36.5e-6 l=36.5e-6
xrz cz v1 GND rppd w=1e-6 l=19.2e-6 b=0
cw2 v2 GND 20f

* output stage sense
* ms at 50 uA idle, 0.6 uA/um in weak inversion, gm/id near 20 /V, and
* 175 uA at 2.2 uA/um when mn sinks 14.5 mA; its well on vout keeps vsg
* free of body effect
xms md v2 VOUT VOUT sg13_hv_pmos w=80u l=0.45u ng=8
xmd md md GND GND sg13_hv_nmos w=5u l=0.5u ng=2
xmu mu md GND GND sg13_hv_nmos w=5u l=0.5u ng=2
xmpd mu mu VIN VIN sg13_hv_pmos w=10u l=0.45u ng=2
* twice the sense current drives x up
xmpx XD mu VIN VIN sg13_hv_pmos w=20u l=0.45u ng=4
* x sink through the common-gate transient path: mt passes a steady
* 100 uA from x into its source sink, and a fast dip of vout pulls st down
* through ct, so mt draws the extra current ct*dvout/dt out of x
xtbp vt IB VIN VIN sg13_hv_pmos w=5u l=2u ng=1
xtbn vt vt GND GND sg13_hv_nmos w=1u l=2u ng=1
xmt XD vt st GND sg13_hv_nmos w=40u l=0.45u ng=4
xmts st nb GND GND sg13_hv_nmos w=90u l=2u ng=20
* 10 pF, above the 1/gm of mt (400 ohm) up to about 40 MHz
xct VOUT st cap_cmim w=81.6e-6 l=81.6e-6
* mpf loads x with gm of mp over 60, so the x loop keeps its crossover as
* the load grows; mr2, a copy of mpf, returns mpf's current to a sink
* whose gate is filtered at 1.6 MHz, so only the conductance stays at x;
* a slower filter let mpf hold x up for 0.5 us after a step at slow_cold
* the sink is 10 % wider than its diode, because mr2's lower vsd left x
* unable to fall to 0.25 V at 15 mA and slow_cold
xmpf XD XD VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2
xmr2 dn2 XG VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2
xdn2 dn2 dn2 GND GND sg13_hv_nmos w=13.3u l=1u ng=2
xrf dn2 dnf GND rppd w=1e-6 l=384e-6 b=0
xcf dnf GND cap_cmim w=25.8e-6 l=25.8e-6
xsk XD dnf GND GND sg13_hv_nmos w=14.7u l=1u ng=2
* x damping: 4 kohm into 5 pF; mdamp bypasses part of the 4 kohm as x
* falls with load; at 40 um it put the whole 5 pF on x and cost the
* x loop about 12 degrees at 15 mA and fast_hot
xrd XD xr GND rppd w=1e-6 l=15.4e-6 b=0
xcd xr VIN cap_cmim w=57.7e-6 l=57.7e-6
xmdamp XD VIN xr GND sg13_hv_nmos w=10u l=0.45u ng=1
cwx XD GND 30f

* pass device and replica
* 60 fingers of 20 um; 15 mA at 1.35 V vsg and slow_cold needs about 1 mm
xmp VOUT XG VIN VIN sg13_hv_pmos w=1200u l=0.45u ng=60
* replica at 1:20, same finger
xmr rd XG VIN VIN sg13_hv_pmos w=60u l=0.45u ng=3
* cascode holds rd near vout; mcd at 5 uA sets its gate
xmc SENSE cg rd VIN sg13_hv_pmos w=60u l=0.45u ng=6
xmcd cg cg VOUT VIN sg13_hv_pmos w=3u l=0.45u ng=1
xmcs cg nb GND GND sg13_hv_nmos w=4.5u l=2u ng=1
* idle subtraction, mp idle over 20
xmsub rd nb GND GND sg13_hv_nmos w=4.5u l=2u ng=1

* sink path
* mpe takes twice the sense current against 1.1 times the x sink, so only
* the excess of the sense current reaches mn
xmpe e1 mu VIN VIN sg13_hv_pmos w=20u l=0.45u ng=4
xmes e1 nb GND GND sg13_hv_nmos w=99u l=2u ng=22
* wide, so e1 stays under vin - vdsat of mpe at 240 uA
xmcg ND GND e1 VIN sg13_hv_pmos w=60u l=0.45u ng=6
* standing 0.25 uA into the mn mirror, a fortieth of the unit; its length
* centres mn's 20 to 50 uA between slow_cold and fast_hot
xmst ND IB VIN VIN sg13_hv_pmos w=0.5u l=5.8u ng=1
xmde ND ND GND GND sg13_hv_nmos w=12u l=0.45u ng=1
* gate damping of the sink loop, 2 kohm into 10 pF
xrnd ND ndr GND rppd w=1e-6 l=7.7e-6 b=0
xcnd ndr GND cap_cmim w=81.6e-6 l=81.6e-6
* mn at 120 times mde, about 27 uA standing at tt; 14.5 mA takes 120 uA
* in mde
xmn VOUT NG GND GND sg13_hv_nmos w=1440u l=0.45u ng=120

* deficit path
* when a dip cuts the sense current under 20 uA, five times the shortfall
* pulls x down; at rest the sense current keeps z low and the path off
* at 15 mA and slow_cold the sense current sits near 10 to 13 uA, so this path is
* inside the x loop there; a gain of 20 left that loop 10 degrees
xmdc z md GND GND sg13_hv_nmos w=5u l=0.5u ng=2
xzr z IB VIN VIN sg13_hv_pmos w=20u l=2u ng=4
xmzd z z GND GND sg13_hv_nmos w=2u l=0.45u ng=1
xmzx XD z GND GND sg13_hv_nmos w=10u l=0.45u ng=1

* transient enhancement
* window detector, vout against ref, 20 uA a side at gm/id near 14 /V;
* 40 um2 a side, for an offset sigma estimated near 1 mV against the window
xwt wt nb GND GND sg13_hv_nmos w=36u l=2u ng=8
xw1 w1 VOUT wt GND sg13_hv_nmos w=40u l=1u ng=4
xw2 w2 REF wt GND sg13_hv_nmos w=40u l=1u ng=4
xp1 w1 w1 VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2
xp2 w2 w2 VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2
xc2 n2 w2 VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2
xn2 n2 n2 GND GND sg13_hv_nmos w=10u l=0.45u ng=1

* source side: 2 i1 up against i2 down, so the drive pulls ad down only
* once vout sits a window below ref, nVt ln 2, estimated at 25 mV at tt
* and 18 mV at slow_cold
xpa AD w1 VIN VIN sg13_hv_pmos w=40u l=0.45u ng=4
xna AD n2 GND GND sg13_hv_nmos w=10u l=0.45u ng=1
* clamp holds ad where the auxiliary source idles, 29 uA at tt and 6 to
* 70 uA over the corners on the output bench; its wells are
* tied to their sources, because the stack must fit under 1.6 V at slow_cold
xqi qi nb GND GND sg13_hv_nmos w=2.25u l=2u ng=1
xq1 q1 q1 VIN VIN sg13_hv_pmos w=100u l=0.45u ng=5
xq2 qi qi q1 q1 sg13_hv_pmos w=2u l=0.45u ng=1
xcl GND qi AD AD sg13_hv_pmos w=16u l=0.45u ng=2
* slope path: a fall of vout pulls its charge out of ad through a
* common-gate device, so the gate moves by about 20/4 of the step at once
xsa AD vt sa GND sg13_hv_nmos w=20u l=0.45u ng=2
xsas sa nb GND GND sg13_hv_nmos w=4.5u l=2u ng=1
xcsa VOUT sa cap_cmim w=115.5e-6 l=115.5e-6
* returns the common-gate device's 5 uA to ad, so the clamp's balance and
* the auxiliary source's idle do not follow the bias current
xsap AD IB VIN VIN sg13_hv_pmos w=5u l=2u ng=1
* fast slope path: a second common-gate device at 80 uA, whose input pole
* on 2 pF sits near 100 MHz, so the auxiliary gate follows about half of a
* vout change up to the path's own crossover and the path's loop gets the
* zero that its integrating gate lacks; without it that loop kept 11 to 22
* degrees at zero load, with it 45 to 59 (loop bench, review item T2)
xsb AD vt sb GND sg13_hv_nmos w=30u l=0.45u ng=3
* eight bias units, 5 % wider, since sb sits lower than the bias diode; at
* 72 um the net current into ad left the auxiliary source 3.6 uA at slow_cold
xsbs sb nb GND GND sg13_hv_nmos w=76u l=2u ng=16
xcsb VOUT sb cap_cmim w=36.5e-6 l=36.5e-6
* returns the 80 uA to ad
xsbp AD IB VIN VIN sg13_hv_pmos w=80u l=2u ng=16
* auxiliary source and its 1:20 replica; 800 um, two thirds of mp, for
* most of a 15 mA step; the replica joins mr's drain under the cascode
xma VOUT AG VIN VIN sg13_hv_pmos w=800u l=0.45u ng=40
xmar rd AG VIN VIN sg13_hv_pmos w=40u l=0.45u ng=2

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
