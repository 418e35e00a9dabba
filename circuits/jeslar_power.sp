.subckt jeslar_power PVIN PGND GP GN GD LX VOUT
* 10 um fingers on both switches
* mp at 8.65 kohm um (vsg = 1.7 v) gives 3.6 ohm, sized for conduction loss
* at 13 mA and 70 % duty, with 5.7 pC of gate charge
xmp LX GP PVIN PVIN sg13_hv_pmos w=2400u l=0.4u ng=240
* mn at 2.56 kohm um (vgs = 1.7 v) gives 3.2 ohm, with 1.9 pC of gate charge
* it conducts only in the off time, and its drop is what the zero-current
* detector reads
xmn LX GN PGND PGND sg13_hv_nmos w=800u l=0.45u ng=80

* lx damper, on while the zero-current latch holds both switches off
* about 3.5 kohm in all, half the 7.4 kohm of the lx ring (130 uH, 2.4 pF)
* the pmos sits on the vout side, so its vsg stays at vout; an nmos with its
* gate at vin would stay off with lx near 1.1 V at slow_cold
* 80 um for 0.6 kohm and 145 uA of saturation current at slow_cold
xmd VOUT GD dm PVIN sg13_hv_pmos w=80u l=0.4u ng=8
* 3.0 kohm of rppd takes the lx swing
xrd dm LX PGND rppd w=1e-6 l=11.5e-6 b=0

* wire loads
clx LX PGND 200f
.ends
