.subckt jeslar VIN PVIN GND PGND VREF RANGE LX VOUT
xbias VIN GND iamp icmp idrv izcd jeslar_bias
xnet VREF VOUT sense vrefa vrefc vfb GND jeslar_rnet

* linear regulator; its loop-break ports are closed here
xamp VIN GND vrefa vfb iamp VOUT sense x x nd nd nb vt rd jeslar_amp
xboost VIN GND iamp nb vt VREF VOUT rd ad ad bd bd jeslar_boost

* hysteretic comparator on the replica current
xcore VIN GND sense vrefc RANGE icmp outp outn jeslar_cmp_core
xcout VIN GND outp outn idrv cmp jeslar_cmp_out

* buck switch and its control
xdriver VIN GND cmp zc gp gn gd jeslar_driver
xzcd VIN GND PGND LX gn izcd zc jeslar_zcd
xpower PVIN PGND gp gn gd LX VOUT jeslar_power

* 100 pF of cmim at 1.5 fF/um2
xcap VOUT GND cap_cmim w=258.2e-6 l=258.2e-6

* wire loads
cw_sense sense GND 50f
cw_cmp cmp GND 20f
cw_vout VOUT GND 200f
.ends
