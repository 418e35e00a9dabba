* jeslar gate driver, zero-current detector and power stage
.param vdd=1.7
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/jeslar_bias.sp
.include circuits/jeslar_cmp_out.sp
.include circuits/jeslar_driver.sp
.include circuits/jeslar_zcd.sp
.include circuits/jeslar_power.sp

* supplies
vsupply supply 0 {vdd}
rsupply supply vin 0.2
vpsupply psupply 0 {vdd}
rpsupply psupply pvin_bond 0.2

* pad and bond wire on pvin, pgnd and lx
* each pad reaches the substrate through 10 ohm, which also damps the bond
* wire resonance near 5 GHz that otherwise stalls the timestep
lpvin pvin_bond pvin_wire 1n
rpvin pvin_wire pvin 0.1
cpvin pvin pvin_sub 1p
rpvin_sub pvin_sub 0 10
lpgnd 0 pgnd_wire 1n
rpgnd pgnd_wire pgnd 0.1
cpgnd pgnd pgnd_sub 1p
rpgnd_sub pgnd_sub 0 10
clx lx lx_sub 1p
rlx_sub lx_sub 0 10
rlx lx lx_wire 0.1
llx lx_wire lx_pin 1n

* bias, spare outputs on their own diodes
xbias vin 0 iamp icmp idrv izcd jeslar_bias
xdamp iamp iamp vin vin sg13_hv_pmos w=10u l=2u ng=2
xdcmp icmp icmp vin vin sg13_hv_pmos w=10u l=2u ng=2

* comparator output stage, driven through the 30 kohm loads of the core
* inp steps 0.2 V either side of inn with 5 ns edges
* on at 0, off at 0.2 us, on at 0.6 us with mn conducting, off at 1.1 us
* until the zero-current trip, then a 0.3 us pulse from idle
.param high={vdd-0.25} low={vdd-0.65}
vinp inp_source 0 pwl(0 {high} 0.2u {high} 0.205u {low} 0.6u {low} 0.605u {high}
+ 1.1u {high} 1.105u {low} 3.2u {low} 3.205u {high} 3.5u {high} 3.505u {low})
rinp inp_source inp 30k
vinn inn_source 0 {vdd-0.45}
rinn inn_source inn 30k
xcmpout vin 0 inp inn idrv cmp jeslar_cmp_out
ccmp cmp 0 20f

* device under test, supply currents probed
vprobe_driver vin vin_driver 0
vprobe_zcd vin vin_zcd 0
xdriver vin_driver 0 cmp zc gp gn gd jeslar_driver
xzcd vin_zcd 0 pgnd lx gn izcd zc jeslar_zcd
xpower pvin pgnd gp gn gd lx vout jeslar_power

* inductor and an output held at 1.1 v
* vstart sets about 10 ma in the inductor at the operating point and then
* steps to zero, so the run starts near the end of an on time
cboard lx_pin 0 2p
linductor lx_pin l1 130u
rinductor l1 l2 13.6
vstart l2 l3 pwl(0 0.41 2n 0)
xcout1 l3 0 cap_cmim w=129u l=129u
xcout2 l3 0 cap_cmim w=129u l=129u
xcout3 l3 0 cap_cmim w=129u l=129u
xcout4 l3 0 cap_cmim w=129u l=129u
rout l3 vout 1
vout vout 0 1.1

* latch and gate nodes start where the first on time has them, since the
* operating point otherwise fails in some mismatch samples
.nodeset v(cmp)={vdd} v(gp)=0 v(gn)=0 v(gd)={vdd}
.nodeset v(xdriver.q)=0 v(xdriver.qb)={vdd} v(zc)=0

.option method=gear reltol=1e-4
.save v(cmp) v(gp) v(gn) v(gd) v(zc) v(lx) v(pvin) v(pgnd) v(vin) i(linductor)
+ i(vprobe_driver) i(vprobe_zcd)
.tran 0.1n 3.9u 0 2n

.control
set num_threads=1
run
rusage time
let half = v(vin)[0]/2
let phalf = v(pvin)[0]/2

* edge times, -1 until found
let cmp_fall1 = -1
let gp_rise1 = -1
let gn_rise1 = -1
let lx_fall1 = -1
let cmp_rise1 = -1
let gn_fall1 = -1
let gp_fall1 = -1
let lx_rise1 = -1
let cmp_fall2 = -1
let gp_rise2 = -1
let gn_rise2 = -1
let zc_rise1 = -1
let gn_fall2 = -1
let cmp_rise2 = -1
let cmp_fall3 = -1
let gp_rise3 = -1
let gn_rise3 = -1
let zc_rise2 = -1
let gn_fall3 = -1
let gd_fall1 = -1
let gp_fall2 = -1
let gd_rise1 = -1
let gd_fall2 = -1

* mp off and mn on at 10 ma
meas tran cmp_fall1 when v(cmp)=$&half fall=1
meas tran gp_rise1 when v(gp)=$&half rise=1
meas tran gn_rise1 when v(gn)=$&half rise=1
meas tran lx_fall1 when v(lx)=$&phalf fall=1

* mn off and mp on at 7 ma
meas tran cmp_rise1 when v(cmp)=$&half rise=1
meas tran gn_fall1 when v(gn)=$&half fall=1
meas tran gp_fall1 when v(gp)=$&half fall=1
meas tran lx_rise1 when v(lx)=$&phalf rise=1

* long off time down to the zero-current trip
meas tran cmp_fall2 when v(cmp)=$&half fall=2
meas tran gp_rise2 when v(gp)=$&half rise=2
meas tran gn_rise2 when v(gn)=$&half rise=2
meas tran zc_rise1 when v(zc)=$&half rise=1
meas tran gn_fall2 when v(gn)=$&half fall=2

* short pulse from idle, so the detector trips soon after its bias starts
meas tran cmp_rise2 when v(cmp)=$&half rise=2
meas tran cmp_fall3 when v(cmp)=$&half fall=3
meas tran gp_rise3 when v(gp)=$&half rise=3
meas tran gn_rise3 when v(gn)=$&half rise=3
meas tran zc_rise2 when v(zc)=$&half rise=2
meas tran gn_fall3 when v(gn)=$&half fall=3

* damper on after each trip, off ahead of mp from idle
meas tran gd_fall1 when v(gd)=$&half fall=1
meas tran gp_fall2 when v(gp)=$&half fall=2
meas tran gd_rise1 when v(gd)=$&half rise=1
meas tran gd_fall2 when v(gd)=$&half fall=2

let missing = 0
foreach edge cmp_fall1 gp_rise1 gn_rise1 lx_fall1 cmp_rise1 gn_fall1 gp_fall1 lx_rise1 cmp_fall2 gp_rise2 gn_rise2 zc_rise1 gn_fall2 cmp_rise2 cmp_fall3 gp_rise3 gn_rise3 zc_rise2 gn_fall3 gd_fall1 gp_fall2 gd_rise1 gd_fall2
  if $edge < 0
    echo "error: edge $edge not found"
    let missing = 1
  end
end
if missing > 0
  quit 1
end

* a trip before its own off time, or a gate edge out of turn, is a failure
let order = 1
if gn_fall1 < cmp_rise1
  let order = 0
end
if zc_rise1 < cmp_fall2
  let order = 0
end
if gn_fall2 < zc_rise1
  let order = 0
end
if zc_rise2 < cmp_fall3
  let order = 0
end
if gn_fall3 < zc_rise2
  let order = 0
end
if gd_fall1 < zc_rise1 or gd_rise1 < cmp_rise2 or gd_fall2 < zc_rise2
  let order = 0
end
if order < 1
  echo "error: edges out of order"
  quit 1
end

* non-overlap and delays
let dead_time_off_ns = 1e9*(gn_rise1 - gp_rise1)
let dead_off2 = 1e9*(gn_rise2 - gp_rise2)
let dead_off3 = 1e9*(gn_rise3 - gp_rise3)
if dead_off2 < dead_time_off_ns
  let dead_time_off_ns = dead_off2
end
if dead_off3 < dead_time_off_ns
  let dead_time_off_ns = dead_off3
end
let dead_time_on_ns = 1e9*(gp_fall1 - gn_fall1)
let dead_time_ns = dead_time_on_ns
if dead_time_off_ns < dead_time_ns
  let dead_time_ns = dead_time_off_ns
end
let delay_on_ns = 1e9*(lx_rise1 - cmp_rise1)
let delay_off_ns = 1e9*(lx_fall1 - cmp_fall1)

* on resistance of each switch, at the die side of the pads
meas tran ip find i(linductor) at=1u
meas tran vp find v(pvin) at=1u
meas tran vxp find v(lx) at=1u
meas tran in find i(linductor) at=0.5u
meas tran vn find v(pgnd) at=0.5u
meas tran vxn find v(lx) at=0.5u
let ron_p_ohm = (vp - vxp)/ip
let ron_n_ohm = (vn - vxn)/in

* inductor current as mn opens, positive toward vout
meas tran ilong find i(linductor) at=gn_fall2
meas tran ishort find i(linductor) at=gn_fall3
let zcd_trip_long_ma = 1e3*ilong
let zcd_trip_short_ma = 1e3*ishort
let zcd_trip_ma = zcd_trip_long_ma
if zcd_trip_short_ma < zcd_trip_ma
  let zcd_trip_ma = zcd_trip_short_ma
end

* damper against the switches, all gates judged at half swing
let damper_on = v(gd) lt half
let overlap = damper_on and (v(gp) lt half or v(gn) gt half)
meas tran overlap_time integ overlap from=0 to=3.9u
meas tran damper_time integ damper_on from=0 to=3.9u
let damper_overlap_ns = 1e9*overlap_time
let damper_on_ns = 1e9*damper_time
let damper_lead_ns = 1e9*(gp_fall2 - gd_rise1)
let damper_lag_ns = 1e9*(gd_fall1 - gn_fall2)
let lag2 = 1e9*(gd_fall2 - gn_fall3)
if lag2 < damper_lag_ns
  let damper_lag_ns = lag2
end

* supply current while idle, from 200 ns after the trip, once the damped
* lx has settled, to the next cmp edge
let idle_start = gn_fall2 + 200n
if idle_start > cmp_rise2
  echo "error: no idle window"
  quit 1
end
meas tran idriver avg i(vprobe_driver) from=$&idle_start to=$&cmp_rise2
meas tran izcd avg i(vprobe_zcd) from=$&idle_start to=$&cmp_rise2
let idle_driver_ua = 1e6*idriver
let idle_zcd_ua = 1e6*izcd

print dead_time_ns dead_time_on_ns dead_time_off_ns delay_on_ns delay_off_ns
print ron_p_ohm ron_n_ohm zcd_trip_ma zcd_trip_long_ma zcd_trip_short_ma
print idle_driver_ua idle_zcd_ua
print damper_overlap_ns damper_on_ns damper_lead_ns damper_lag_ns
.endc
.end
