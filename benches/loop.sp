jeslar linear loop stability
.param vdd=1.7 iload=0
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

* break points: outer loop at the amplifier input, x, the mn gate and the
* gates of the auxiliary source (ag) and sink (bg)
vbo inn vfb dc 0 ac 0
ibo 0 vfb dc 0 ac 0
vbx xg xd dc 0 ac 0
ibx 0 xd dc 0 ac 0
vbn ng nd dc 0 ac 0
ibn 0 nd dc 0 ac 0
vba ag ad dc 0 ac 0
iba 0 ad dc 0 ac 0
vbb bg bd dc 0 ac 0
ibb 0 bd dc 0 ac 0
xamp vin 0 vrefa inn iamp vout sense xd xg nd ng nb vt rd jeslar_amp
xboost vin 0 iamp nb vt refw vout rd ad ag bd bg jeslar_boost

* the window detector's reference, shifted by the enhancement readings so
* that vout sits at the edge of the window
vwin refw vref dc 0

* holds for the enhancement readings: each auxiliary gate goes through 1 GH
* (open above 1 Hz) and a switch resistor, open (1e15 ohm) except while its
* own path is read, to the gate voltage at which a bench copy of the
* auxiliary device, its drain servoed to vout, carries iaux; the copies run
* from a copy of vin, so they load neither vin nor vout. The servo's gain is
* 10 about 0.8 V, so a copy's drain sits within about 30 mV of vout; with a
* gain of 100 about 0 V the operating point at slow_hot and 1 mA sinking
* did not converge
.param iaux=1m
.csparam iaux={iaux}
.csparam iload={iload}
evinr vinr 0 vin 0 1
lha ad ha 1e9
rha ha hb 1e15
eha hb 0 ga 0 1
xra ra ga vinr vinr sg13_hv_pmos w=800u l=0.45u ng=40
ira ra 0 {iaux}
era ga ga0 ra vout 10
vga0 ga0 0 0.8
lhb bd hc 1e9
rhb hc hd 1e15
ehb hd 0 gb 0 1
xrb rb gb 0 0 sg13_hv_nmos w=400u l=0.45u ng=20
irb vinr rb {iaux}
erb gb gb0 rb vout 10
vgb0 gb0 0 0.8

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
* the load that the auxiliary device takes over while its path is read, so
* that the pass device, mn and the x loop stay where the load iload puts them
iep vout 0 dc 0

* node sets at each load's own solution, written by tools/loop_nodesets.py;
* with them and the shunt below the operating point converges directly
.include benches/loop_nodesets.sp

.control
set num_threads=1
option method=gear reltol=1e-4
* 1e12 ohm from every node to ground, 2 pA at most against the 0.25 uA
* standing current of the mn mirror: without it Newton did not converge
* from the exact solution at 15 mA and slow_cold, where mn's gate hangs on
* that current alone, and the transient fallback left it unsettled
option rshunt=1e12

op
* every node voltage at the operating point, for tools/loop_nodesets.py
print all > op_nodes.txt
let vout_dc = v(vout)
echo "vout_op_v = $&vout_dc"
let ad_op_v = v(ad)
let bd_op_v = v(bd)
let bias_op_ua = 1e6*@n.xbias.xmn1.nsg13_hv_nmos[ids]
let mp_op_ma = 1e3*@n.xamp.xmp.nsg13_hv_pmos[ids]
let ms_op_ua = 1e6*@n.xamp.xms.nsg13_hv_pmos[ids]
let mn_op_ma = 1e3*@n.xamp.xmn.nsg13_hv_nmos[ids]
let ma_op_ma = 1e3*@n.xboost.xma.nsg13_hv_pmos[ids]
let mb_op_ma = 1e3*@n.xboost.xmb.nsg13_hv_nmos[ids]
print ad_op_v bd_op_v bias_op_ua mp_op_ma ms_op_ua mn_op_ma ma_op_ma mb_op_ma
save v(vfb) v(inn) v(xd) v(xg) v(nd) v(ng) i(vbo) i(vbx) i(vbn) v(ad) v(ag) v(bd) v(bg) i(vba) i(vbb) v(vout)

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

* transient-enhancement path, read at the loads of its row (zero and
* sourcing) with its detector held in conduction (review item T2), as in a
* load step that the pass device has not yet followed: for the source side
* the load grows by iaux, and for the sink side the load is iload while the
* pass device still sources iaux more, as after a release; the detector's
* reference is moved by the window, so that vout sits at the edge where the
* path turns on, and the auxiliary gate is held at dc, through its 1 GH hold,
* where the auxiliary device carries iaux. The other loops stay closed.
* The class-AB drive on ad has no window: its held level follows vout at
* dc, so it is read at its rest current, where its gain is lowest.
if iload ge 0
* source side: vout a window under the reference
alter vwin dc = 0.025
alter iep dc = $&iaux
alter rha = 100
op
let ep_source_ma = 1e3*@n.xboost.xma.nsg13_hv_pmos[ids]
let ep_source_ag_v = v(ag)
let ep_source_vout_v = v(vout)
let ep_source_mp_ma = 1e3*@n.xamp.xmp.nsg13_hv_pmos[ids]
print ep_source_ma ep_source_ag_v ep_source_vout_v ep_source_mp_ma
alter vba acmag = 1
ac dec 40 1k 1g
let tv = -v(ad)/v(ag)
set tvplot = $curplot
alter vba acmag = 0
alter iba acmag = 1
ac dec 40 1k 1g
alter iba acmag = 0
let iside = -i(vba)
let ti = (1 - iside)/iside
let tv = {$tvplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let ep_source_db = db(t)
let ep_source_ph = 180/pi*cph(t)
set source_plot = $curplot
alter rha = 1e15

* sink side: vout a window over the reference
alter vwin dc = -0.025
alter iep dc = 0
alter rhb = 100
op
let ep_sink_ma = 1e3*@n.xboost.xmb.nsg13_hv_nmos[ids]
let ep_sink_bg_v = v(bg)
let ep_sink_vout_v = v(vout)
let ep_sink_mn_ma = 1e3*@n.xamp.xmn.nsg13_hv_nmos[ids]
print ep_sink_ma ep_sink_bg_v ep_sink_vout_v ep_sink_mn_ma
alter vbb acmag = 1
ac dec 40 1k 1g
let tv = -v(bd)/v(bg)
set tvplot = $curplot
alter vbb acmag = 0
alter ibb acmag = 1
ac dec 40 1k 1g
alter ibb acmag = 0
let iside = -i(vbb)
let ti = (1 - iside)/iside
let tv = {$tvplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let ep_sink_db = db(t)
let ep_sink_ph = 180/pi*cph(t)
end

rusage time
let outer_db = ac2.outer_db
let outer_ph = ac2.outer_ph
let x_db = ac4.x_db
let x_ph = ac4.x_ph
let mn_db = ac6.mn_db
let mn_ph = ac6.mn_ph
set wr_singlescale
set wr_vecnames
if iload ge 0
  let ep_source_db = {$source_plot}.ep_source_db
  let ep_source_ph = {$source_plot}.ep_source_ph
  wrdata loop.dat outer_db outer_ph x_db x_ph mn_db mn_ph ep_source_db ep_source_ph ep_sink_db ep_sink_ph
else
  wrdata loop.dat outer_db outer_ph x_db x_ph mn_db mn_ph
end
.endc
.end
