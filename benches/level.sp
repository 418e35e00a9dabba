jeslar regulated level at zero load
* the linear regulator with its idle power stage; the blocks come in the top
* level's order, so that a mismatch seed draws for them what it draws in the
* whole circuit
.param vdd=1.7 iload=0
.include circuits/jeslar_bias.sp
.include circuits/jeslar_rnet.sp
.include circuits/jeslar_amp.sp
.include circuits/jeslar_boost.sp
.include circuits/jeslar_power.sp

* supplies and reference
vsupply vs 0 {vdd}
rsupply vs vin 0.2
vref vref0 0 dc 1.1
rref vref0 vref 50

xbias vin 0 iamp icmp idrv izcd jeslar_bias
xnet vref vout sense vrefa vrefc vfb 0 jeslar_rnet
xamp vin 0 vrefa vfb iamp vout sense x x nd nd nb vt rd jeslar_amp
xboost vin 0 iamp nb vt vref vout rd ad ad bd bd jeslar_boost
xcap vout 0 cap_cmim w=258.2e-6 l=258.2e-6
csense sense 0 50f
cwout vout 0 200f

* idle power stage, damper on, and the inductor path back onto vout
xpower vin 0 vin 0 0 lx vout jeslar_power
lout lx lr 130u
rout lr vout 13.6

* other bias outputs loaded as their blocks load them
xpc icmp icmp vin vin sg13_hv_pmos w=10u l=2u ng=2
xpd idrv idrv vin vin sg13_hv_pmos w=10u l=2u ng=2
xpz izcd izcd vin vin sg13_hv_pmos w=10u l=2u ng=2

iload vout 0 {iload}

.include benches/linear_nodesets.sp

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
op
let vout_level_v = v(vout)
let vrefa_v = v(vrefa)
let offset_v = v(vfb) - v(vrefa)
print vout_level_v vrefa_v offset_v
rusage time
.endc
.end
