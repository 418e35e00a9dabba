jeslar i_gamma from the comparator trips on a slow load triangle
.param vdd=1.7 range=0
.include circuits/jeslar_bias.sp
.include circuits/jeslar_rnet.sp
.include circuits/jeslar_amp.sp
.include circuits/jeslar_boost.sp
.include circuits/jeslar_cmp_core.sp
.include circuits/jeslar_cmp_out.sp

vsupply vs 0 {vdd}
rsupply vs vin 0.2
vref vref0 0 1.1
rref vref0 vref 50
vrange range0 0 {range*vdd}
rrange range0 range 1k

* the linear regulator and the comparator, with no buck
xbias vin 0 iamp icmp idrv izcd jeslar_bias
xnet vref vout sense vrefa vrefc vfb 0 jeslar_rnet
xamp vin 0 vrefa vfb iamp vout sense x x nd nd nb vt rd jeslar_amp
xboost vin 0 iamp nb vt vref vout rd ad ad bd bd jeslar_boost
xcore vin 0 sense vrefc range icmp outp outn jeslar_cmp_core
xcout vin 0 outp outn idrv cmp jeslar_cmp_out
xcap vout 0 cap_cmim w=258.2e-6 l=258.2e-6
* the driver's first gates and the zcd bias diode
ccmp cmp 0 30f
xpz izcd izcd vin vin sg13_hv_pmos w=10u l=2u ng=2

* 0 to 6 mA and back, 1.2 mA/us
vload vout vl 0
iload vl 0 pwl(0 0 2u 0 7u 6m 12u 0)

* node sets that run with vdd from the slow_cold solution at 1.6 V to the
* fast_hot one at 1.8 V, from which the operating point converges directly
* at every corner and mismatch sample; without them ngspice falls back to a
* transient operating point. The amplifier's miller and x damping capacitor
* nodes need their own. The comparator starts low, as at zero load
.nodeset v(vout)=1.10 v(sense)=0 v(cmp)=0
.nodeset v(x)={0.89+2.25*(vdd-1.6)} v(nd)={0.63-1.26*(vdd-1.6)}
.nodeset v(xamp.v2)={0.29+0.95*(vdd-1.6)} v(xamp.cz)={0.86-0.47*(vdd-1.6)}
.nodeset v(xamp.xr)={0.89+2.25*(vdd-1.6)}
.nodeset v(ad)={0.94+2.29*(vdd-1.6)} v(xboost.q1)={0.94+2.29*(vdd-1.6)}
.nodeset v(xboost.qi)={0.10+3.09*(vdd-1.6)} v(bd)={0.63-0.97*(vdd-1.6)}
.nodeset v(xboost.q3)={0.65-1.10*(vdd-1.6)} v(xboost.q4)={1.51-1.96*(vdd-1.6)}
.nodeset v(xboost.w1)={0.76+1.88*(vdd-1.6)} v(xboost.w2)={0.76+1.88*(vdd-1.6)}
.nodeset v(xboost.n2)={0.80-0.75*(vdd-1.6)} v(xboost.sa)={0.26+0.99*(vdd-1.6)}
.nodeset v(iamp)={0.55+1.26*(vdd-1.6)} v(izcd)={0.55+1.26*(vdd-1.6)}
.nodeset v(icmp)={0.54+1.24*(vdd-1.6)} v(idrv)=0.09
.nodeset v(xbias.ng)={0.86-0.47*(vdd-1.6)} v(xbias.pg)={0.54+1.28*(vdd-1.6)}
.nodeset v(xbias.rs)={0.08+0.20*(vdd-1.6)} v(xbias.st)=0.01
.nodeset v(outp)={0.89-0.68*(vdd-1.6)} v(outn)={1.58+0.67*(vdd-1.6)}
.nodeset v(xcore.latch)={0.65+0.40*(vdd-1.6)} v(xcore.tail)={1.03-0.51*(vdd-1.6)}
.nodeset v(xcore.fold1)={0.42+0.71*(vdd-1.6)} v(xcore.fold2)={0.23+0.66*(vdd-1.6)}
.nodeset v(xcore.nbias)={0.86-0.46*(vdd-1.6)} v(xcore.vcas)={1.24+0.55*(vdd-1.6)}
.nodeset v(xcore.inject)={vdd} v(xcout.drive)={vdd}
.nodeset v(xcout.gain)={0.09+0.07*(vdd-1.6)} v(xcout.mirror)={0.66+1.73*(vdd-1.6)}

.control
set num_threads=1
* a step limit above 1 ns or the default sparse solver can stall at a
* comparator edge (timestep too small)
option method=gear reltol=1e-4 klu
save v(cmp) v(vs) i(vload) @n.xamp.xmn.nsg13_hv_nmos[ids]
tran 1n 13u 0 1n
rusage time
meas tran mn_ids find @n.xamp.xmn.nsg13_hv_nmos[ids] at=1.9u
let mn_standing_ua = 1e6*mn_ids
print mn_standing_ua
let iload = i(vload)
let cmp = v(cmp)
let vin = v(vs)
set wr_singlescale
set wr_vecnames
wrdata igamma.dat iload cmp vin
.endc
.end
