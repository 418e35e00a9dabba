.subckt jeslar_amp VIN GND INP INN IB VOUT SENSE XD XG ND NG NB VT RD
* bias lines
* 10 uA unit at 0.5 uA/um and l = 2 um, gm/id near 17 /V
xbp IB IB VIN VIN sg13_hv_pmos w=10u l=2u ng=2
xbp1 NB IB VIN VIN sg13_hv_pmos w=10u l=2u ng=2
xbn NB NB GND GND sg13_hv_nmos w=9u l=2u ng=2

* stage 1
* input offset sigma near 0.7 mV, most of it from the mirror, whose nmos
* threshold mismatch is the kit's largest and reaches the input at gm3/gm1
* pair at 10 uA each, gm/id near 12 /V, 160 um2 a side
xtail tail IB VIN VIN sg13_hv_pmos w=20u l=2u ng=4
xm1 v1 INP tail tail sg13_hv_pmos w=80u l=2u ng=8
xm2 d2 INN tail tail sg13_hv_pmos w=80u l=2u ng=8
* mirror at the bias unit's w/l, so stage 2 balances at the same vgs; 288 um2
* a side, gm/id near 8 /V
xm3 d2 d2 GND GND sg13_hv_nmos w=36u l=8u ng=4
xm4 v1 d2 GND GND sg13_hv_nmos w=36u l=8u ng=4

* stage 2
* three bias units, 30 uA; long l keeps vdsat near 0.1 V for the low v2
* at slow_cold
xm6 v2 v1 GND GND sg13_hv_nmos w=27u l=2u ng=6
xm7 v2 IB VIN VIN sg13_hv_pmos w=30u l=2u ng=6
* miller cc of 3.6 pF (cmim 49 um square) against the pair's gm, for an outer
* crossover near 2 MHz; about 5 kohm zero resistor
xcc v2 cz cap_cmim w=49e-6 l=49e-6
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
xtbp VT IB VIN VIN sg13_hv_pmos w=5u l=2u ng=1
xtbn VT VT GND GND sg13_hv_nmos w=1u l=2u ng=1
xmt XD VT st GND sg13_hv_nmos w=40u l=0.45u ng=4
xmts st NB GND GND sg13_hv_nmos w=90u l=2u ng=20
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
xmr RD XG VIN VIN sg13_hv_pmos w=60u l=0.45u ng=3
* cascode holds rd near vout; mcd at 5 uA sets its gate
xmc SENSE cg RD VIN sg13_hv_pmos w=60u l=0.45u ng=6
xmcd cg cg VOUT VIN sg13_hv_pmos w=3u l=0.45u ng=1
xmcs cg NB GND GND sg13_hv_nmos w=4.5u l=2u ng=1
* idle subtraction, mp idle over 20
xmsub RD NB GND GND sg13_hv_nmos w=4.5u l=2u ng=1

* sink path
* mpe takes twice the sense current against 1.1 times the x sink, so only
* the excess of the sense current reaches mn
xmpe e1 mu VIN VIN sg13_hv_pmos w=20u l=0.45u ng=4
xmes e1 NB GND GND sg13_hv_nmos w=99u l=2u ng=22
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

* stage 2 wind-up clamp
* a fifth of the sense current against 1.2 uA, so once ms falls under 6 uA,
* under the 10 uA that 15 mA of steady load leaves it at slow_cold, thirty
* times the shortfall pulls v2 down against stage 2's 30 uA load
xkc kz md GND GND sg13_hv_nmos w=1u l=0.5u ng=1
xkr kz IB VIN VIN sg13_hv_pmos w=1.2u l=2u ng=1
xkd kz kz GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xkv v2 kz GND GND sg13_hv_nmos w=30u l=0.45u ng=3

* deficit path
* when a dip cuts the sense current under 20 uA, five times the shortfall
* pulls x down; at rest the sense current keeps z low and the path off
* at 15 mA and slow_cold the sense current sits near 10 to 13 uA, so this path is
* inside the x loop there; a gain of 20 left that loop 10 degrees
xmdc z md GND GND sg13_hv_nmos w=5u l=0.5u ng=2
xzr z IB VIN VIN sg13_hv_pmos w=20u l=2u ng=4
xmzd z z GND GND sg13_hv_nmos w=2u l=0.45u ng=1
xmzx XD z GND GND sg13_hv_nmos w=10u l=0.45u ng=1
.ends
