jeslar linear loop stability
.param vdd=1.7 iload=0
.include circuits/jeslar_bias.sp
.include circuits/jeslar_rnet.sp
.include circuits/jeslar_amp.sp
.include circuits/jeslar_power.sp

* supplies and reference
vsupply vs 0 {vdd}
rsupply vs vin 0.2
vref vref0 0 1.1
rref vref0 vref 50

xbias vin 0 iamp icmp idrv izcd jeslar_bias
xnet vref vout sense vrefa vrefc vfb 0 jeslar_rnet

* break points: outer loop at the amplifier input, x and the mn gate
vbo inn vfb dc 0 ac 0
ibo 0 vfb dc 0 ac 0
vbx xg xd dc 0 ac 0
ibx 0 xd dc 0 ac 0
vbn ng nd dc 0 ac 0
ibn 0 nd dc 0 ac 0
xamp vin 0 vrefa inn iamp vref vout sense xd xg nd ng ad ad bd bd jeslar_amp

* idle power stage and the inductor path
* damper gate low, as while the zero-current latch holds both switches off
xpower vin 0 vin 0 0 lx vout jeslar_power
lout lx lr 130u
rout lr vout 13.6
xcout vout 0 cap_cmim w=258e-6 l=258e-6

* other bias outputs loaded as their blocks load them
xpc icmp icmp vin vin sg13_hv_pmos w=10u l=2u ng=2
xpd idrv idrv vin vin sg13_hv_pmos w=10u l=2u ng=2
xpz izcd izcd vin vin sg13_hv_pmos w=10u l=2u ng=2

* positive iload is drawn from vout, negative is pushed into it
iload vout 0 {iload}

* node sets near the solution at each load; the operating point converges
* directly at zero load, and still falls back at some loads and corners
.param sourcing={max(iload,0)} sinking={max(-iload,0)}
.nodeset v(vout)=1.10
.nodeset v(xd)={0.89+2.25*(vdd-1.6)-40*sourcing} v(xg)={0.89+2.25*(vdd-1.6)-40*sourcing}
.nodeset v(nd)={0.63-1.26*(vdd-1.6)+20*sinking} v(ng)={0.63-1.26*(vdd-1.6)+20*sinking}
.nodeset v(xamp.v2)={0.29+0.95*(vdd-1.6)+4*sourcing-8*sinking}
.nodeset v(xamp.cz)={0.86-0.47*(vdd-1.6)}
.nodeset v(ad)={0.94+2.29*(vdd-1.6)} v(xamp.q1)={0.94+2.29*(vdd-1.6)}
.nodeset v(xamp.qi)={0.10+3.09*(vdd-1.6)} v(bd)={0.63-0.97*(vdd-1.6)}
.nodeset v(xamp.q3)={0.65-1.10*(vdd-1.6)} v(xamp.q4)={1.51-1.96*(vdd-1.6)}
.nodeset v(xamp.w1)={0.76+1.88*(vdd-1.6)} v(xamp.w2)={0.76+1.88*(vdd-1.6)}
.nodeset v(xamp.n2)={0.80-0.75*(vdd-1.6)} v(xamp.sa)={0.26+0.99*(vdd-1.6)}
.nodeset v(xamp.xr)={0.89+2.25*(vdd-1.6)}
.nodeset v(iamp)={0.55+1.26*(vdd-1.6)} v(izcd)={0.55+1.26*(vdd-1.6)}
.nodeset v(icmp)={0.54+1.24*(vdd-1.6)} v(idrv)={0.54+1.24*(vdd-1.6)}
.nodeset v(xbias.ng)={0.86-0.47*(vdd-1.6)} v(xbias.pg)={0.54+1.28*(vdd-1.6)}
.nodeset v(xbias.rs)={0.08+0.20*(vdd-1.6)} v(xbias.st)=0.01

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vfb) v(inn) v(xd) v(xg) v(nd) v(ng) i(vbo) i(vbx) i(vbn) v(vout) v(ad) v(bd) @n.xbias.xmn1.nsg13_hv_nmos[ids] @n.xamp.xmp.nsg13_hv_pmos[ids] @n.xamp.xms.nsg13_hv_pmos[ids] @n.xamp.xmn.nsg13_hv_nmos[ids] @n.xamp.xma.nsg13_hv_pmos[ids] @n.xamp.xmb.nsg13_hv_nmos[ids]

op
let vout_dc = v(vout)
echo "vout_op_v = $&vout_dc"
let ad_op_v = v(ad)
let bd_op_v = v(bd)
let bias_op_ua = 1e6*@n.xbias.xmn1.nsg13_hv_nmos[ids]
let mp_op_ma = 1e3*@n.xamp.xmp.nsg13_hv_pmos[ids]
let ms_op_ua = 1e6*@n.xamp.xms.nsg13_hv_pmos[ids]
let mn_op_ma = 1e3*@n.xamp.xmn.nsg13_hv_nmos[ids]
let ma_op_ma = 1e3*@n.xamp.xma.nsg13_hv_pmos[ids]
let mb_op_ma = 1e3*@n.xamp.xmb.nsg13_hv_nmos[ids]
print ad_op_v bd_op_v bias_op_ua mp_op_ma ms_op_ua mn_op_ma ma_op_ma mb_op_ma

* each point: voltage injection, then current injection, combined by the
* general feedback theorem into the return ratio t

* outer loop
alter vbo acmag = 1
ac dec 40 1k 1g
let tv = -v(vfb)/v(inn)
alter vbo acmag = 0
alter ibo acmag = 1
ac dec 40 1k 1g
alter ibo acmag = 0
let iside = -i(vbo)
let ti = (1 - iside)/iside
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let outer_db = db(t)
let outer_ph = 180/pi*cph(t)

* x loop
alter vbx acmag = 1
ac dec 40 1k 1g
let tv = -v(xd)/v(xg)
alter vbx acmag = 0
alter ibx acmag = 1
ac dec 40 1k 1g
alter ibx acmag = 0
let iside = -i(vbx)
let ti = (1 - iside)/iside
let tv = ac3.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let x_db = db(t)
let x_ph = 180/pi*cph(t)

* mn loop
alter vbn acmag = 1
ac dec 40 1k 1g
let tv = -v(nd)/v(ng)
alter vbn acmag = 0
alter ibn acmag = 1
ac dec 40 1k 1g
alter ibn acmag = 0
let iside = -i(vbn)
let ti = (1 - iside)/iside
let tv = ac5.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let mn_db = db(t)
let mn_ph = 180/pi*cph(t)
rusage time
let outer_db = ac2.outer_db
let outer_ph = ac2.outer_ph
let x_db = ac4.x_db
let x_ph = ac4.x_ph
set wr_singlescale
set wr_vecnames
wrdata loop.dat outer_db outer_ph x_db x_ph mn_db mn_ph
.endc
.end
