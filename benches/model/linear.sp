jeslar linear regulator at a steady linear current: sense, output admittance and noise
* a block bench of the behavioural model (model/bench.py); the buck is idle
* and the load is the linear current alone
.param vdd=1.7 iload=2m
* full=0 stops after the operating point (the mismatch samples need no more)
.param full=1
.csparam full={full}
.csparam iload={iload}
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
* the top level's wire loads on sense and vout
csense sense 0 50f
cwout vout 0 200f

* idle power stage, damper on, as while the zero-current latch holds both
* switches off; the inductor path back onto vout
xpower vin 0 vin 0 0 lx vout jeslar_power
lout lx lr 130u
rout lr vout 13.6

* other bias outputs loaded as their blocks load them
xpc icmp icmp vin vin sg13_hv_pmos w=10u l=2u ng=2
xpd idrv idrv vin vin sg13_hv_pmos w=10u l=2u ng=2
xpz izcd izcd vin vin sg13_hv_pmos w=10u l=2u ng=2

* the linear current, and a 1 A ac test current out of vout for Z(jw)
iload vout 0 dc {iload} ac 0
itest vout 0 dc 0 ac 1

* the ac and noise runs find their own operating point at iload, not the
* sweep's, so the node sets follow iload
.include benches/linear_nodesets.sp

.control
set num_threads=1
* the default sparse solver, since KLU breaks .noise; rshunt lets gmin
* stepping reach the operating point at milliamperes of load
option method=gear reltol=1e-4 rshunt=1e12
* the operating point at the load, reached by a dc sweep from zero load,
* where the node sets hold, each step starting from the one before; a
* mismatch sample's operating point at 2 mA fails to converge on its own
* the currents of the pass device, its replica, the auxiliary source and
* its replica, the subtraction, the cascode into r_m, and the two sinks
save v(vout) v(sense) v(vrefc)
+ @n.xamp.xmp.nsg13_hv_pmos[ids] @n.xamp.xmr.nsg13_hv_pmos[ids]
+ @n.xboost.xma.nsg13_hv_pmos[ids] @n.xboost.xmar.nsg13_hv_pmos[ids]
+ @n.xamp.xmsub.nsg13_hv_nmos[ids] @n.xamp.xmc.nsg13_hv_pmos[ids]
+ @n.xamp.xmn.nsg13_hv_nmos[ids] @n.xboost.xmb.nsg13_hv_nmos[ids]
let step = iload/8
dc iload 0 $&iload $&step
let last = length(v(vout)) - 1
if last < 8
  echo "error: the load sweep stopped short of its end"
  quit 1
end
let i_mp = @n.xamp.xmp.nsg13_hv_pmos[ids][$&last]
let i_mr = @n.xamp.xmr.nsg13_hv_pmos[ids][$&last]
let i_ma = @n.xboost.xma.nsg13_hv_pmos[ids][$&last]
let i_mar = @n.xboost.xmar.nsg13_hv_pmos[ids][$&last]
let i_sub = @n.xamp.xmsub.nsg13_hv_nmos[ids][$&last]
let i_sense = @n.xamp.xmc.nsg13_hv_pmos[ids][$&last]
let i_mn = @n.xamp.xmn.nsg13_hv_nmos[ids][$&last]
let i_mb = @n.xboost.xmb.nsg13_hv_nmos[ids][$&last]
let v_out = v(vout)[$&last]
let v_sense = v(sense)[$&last]
let v_refc = v(vrefc)[$&last]
print i_mp i_mr i_ma i_mar i_sub i_sense i_mn i_mb v_out v_sense v_refc > linear_op.txt
if full > 0
* the ac and noise runs save every vector again
delete all
ac dec 20 10k 1g
let zr = -real(v(vout))
let zi = -imag(v(vout))
set wr_singlescale
set wr_vecnames
wrdata linear_ac.dat zr zi
* output noise at vout, from every device's own noise; an ac magnitude on
* the reference makes it the run's input source, which .noise needs
alter @vref[acmag] = 1
noise v(vout) vref dec 20 10 100meg
setplot noise1
wrdata linear_noise.dat onoise_spectrum
end
rusage time
.endc
.end
