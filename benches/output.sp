jeslar output stage on load steps, linear regulator alone
.param vdd=1.7
.include circuits/jeslar_bias.sp
.include circuits/jeslar_rnet.sp
.include circuits/jeslar_amp.sp
.include circuits/jeslar_boost.sp
.include circuits/jeslar_power.sp

* supplies and reference
vsupply vs 0 {vdd}
rsupply vs vin 0.2
vref vref0 0 1.1
rref vref0 vref 50

xbias vin 0 iamp icmp idrv izcd jeslar_bias
xnet vref vout sense vrefa vrefc vfb 0 jeslar_rnet
* each block draws its supply through its own meter
vamp vin vina 0
vboost vin vinb 0
xamp vina 0 vrefa vfb iamp vout sense x x nd nd nb vt rd jeslar_amp
xboost vinb 0 iamp nb vt vref vout rd ad ad bd bd jeslar_boost
* the output stage's current is the load's plus the capacitor's
xcap vcap 0 cap_cmim w=258.2e-6 l=258.2e-6
vcap vout vcap 0

* idle power stage and the inductor path
* damper gate low, as while the zero-current latch holds both switches off
xpower vin 0 vin 0 0 lx vout jeslar_power
lout lx lr 130u
rout lr vout 13.6

* other bias outputs loaded as their blocks load them
xpc icmp icmp vin vin sg13_hv_pmos w=10u l=2u ng=2
xpd idrv idrv vin vin sg13_hv_pmos w=10u l=2u ng=2
xpz izcd izcd vin vin sg13_hv_pmos w=10u l=2u ng=2

* 0 to 15 mA and back in 100 ns, then the hand-over of a release: the
* linear current goes from 2 mA sourcing to 13 mA sinking in 100 ns and
* returns to zero as the inductor would empty
iload vout 0 pwl(0 0 1u 0 1.1u 15m 3u 15m 3.1u 0 4.5u 0 5u 2m 5.1u 2m
+ 5.2u -13m 6.7u 0 7.5u 0)

* node sets near the zero-load solution, so the operating point converges
* without the transient fallback
.nodeset v(vout)=1.10 v(x)={0.89+2.25*(vdd-1.6)} v(nd)={0.63-1.26*(vdd-1.6)}
.nodeset v(xamp.v2)={0.29+0.95*(vdd-1.6)} v(xamp.cz)={0.86-0.47*(vdd-1.6)}
.nodeset v(xamp.xr)={0.89+2.25*(vdd-1.6)}
.nodeset v(ad)={0.94+2.29*(vdd-1.6)} v(xboost.q1)={0.94+2.29*(vdd-1.6)}
.nodeset v(xboost.qi)={0.10+3.09*(vdd-1.6)} v(bd)={0.63-0.97*(vdd-1.6)}
.nodeset v(xboost.q3)={0.65-1.10*(vdd-1.6)} v(xboost.q4)={1.51-1.96*(vdd-1.6)}
.nodeset v(xboost.w1)={0.76+1.88*(vdd-1.6)} v(xboost.w2)={0.76+1.88*(vdd-1.6)}
.nodeset v(xboost.n2)={0.80-0.75*(vdd-1.6)} v(xboost.sa)={0.26+0.99*(vdd-1.6)}
.nodeset v(iamp)={0.55+1.26*(vdd-1.6)} v(izcd)={0.55+1.26*(vdd-1.6)}
.nodeset v(icmp)={0.54+1.24*(vdd-1.6)} v(idrv)={0.54+1.24*(vdd-1.6)}
.nodeset v(xbias.ng)={0.86-0.47*(vdd-1.6)} v(xbias.pg)={0.54+1.28*(vdd-1.6)}
.nodeset v(xbias.rs)={0.08+0.20*(vdd-1.6)} v(xbias.st)=0.01

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(x) v(nd) v(ad) v(bd) v(xamp.v2) i(vcap) i(vamp) i(vboost) @iload[current]
+ @n.xboost.xma.nsg13_hv_pmos[ids] @n.xboost.xmb.nsg13_hv_nmos[ids] v(xboost.fg)
+ @n.xboost.xdo.nsg13_hv_nmos[ids] @n.xboost.xdna.nsg13_hv_nmos[ids] @n.xamp.xmt.nsg13_hv_nmos[ids]
+ @n.xboost.xpc.nsg13_hv_pmos[ids] @n.xamp.xmcg.nsg13_hv_pmos[ids]
tran 0.5n 7.5u 0 1n
rusage time
meas tran v_rest find v(vout) at=0.95u
meas tran v_low min v(vout) from=1u to=3u
meas tran v_high max v(vout) from=3u to=4.5u
meas tran v_handover max v(vout) from=5.1u to=7.5u
let undershoot_mv = 1000*(v_rest - v_low)
let overshoot_mv = 1000*(v_high - v_rest)
let handover_mv = 1000*(v_handover - v_rest)
* idle of the auxiliary devices, which sets how fast they start
meas tran source_idle find @n.xboost.xma.nsg13_hv_pmos[ids] at=0.95u
meas tran sink_idle find @n.xboost.xmb.nsg13_hv_nmos[ids] at=0.95u
let aux_source_idle_ua = 1e6*source_idle
let aux_sink_idle_ua = 1e6*sink_idle
meas tran amp_supply avg i(vamp) from=0.85u to=0.95u
meas tran boost_supply avg i(vboost) from=0.85u to=0.95u
let amp_idle_ua = 1e6*amp_supply
let boost_idle_ua = 1e6*boost_supply
print undershoot_mv overshoot_mv handover_mv aux_source_idle_ua aux_sink_idle_ua amp_idle_ua boost_idle_ua
set wr_singlescale
set wr_vecnames
* answer time, K and the gates' figures come from the post; each drive is
* the current that turns its gate's device on: xdo out of ad, xdna out of
* fg, mt out of x, xpc into bd and mcg into nd
let iload = @iload[current]
let istage = @iload[current] + i(vcap)
let drive_ad = @n.xboost.xdo.nsg13_hv_nmos[ids]
let drive_fg = @n.xboost.xdna.nsg13_hv_nmos[ids]
let drive_x = @n.xamp.xmt.nsg13_hv_nmos[ids]
let drive_bd = @n.xboost.xpc.nsg13_hv_pmos[ids]
let drive_nd = @n.xamp.xmcg.nsg13_hv_pmos[ids]
let ad = v(ad)
let bd = v(bd)
let x = v(x)
let nd = v(nd)
let fg = v(xboost.fg)
wrdata output.dat v(vout) iload istage ad bd x nd fg v(xamp.v2) drive_ad drive_fg drive_x drive_bd drive_nd
.endc
.end
