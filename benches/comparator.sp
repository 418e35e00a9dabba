jeslar comparator trips, offset, hysteresis and delays
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/jeslar_bias.sp
.include circuits/jeslar_rnet.sp
.include circuits/jeslar_cmp_core.sp
.include circuits/jeslar_cmp_out.sp

.param vdd=1.7
.param range=0
* r_m of the resistor network, to turn the wanted sense voltage into a current
.param rm=993.6

* supplies and references
vsupply supply GND {vdd}
rsupply supply vin 1
vcmp vin vin_cmp 0
vref ref_source GND 1.1
rref ref_source vref 50
vout vout GND 1.1
vrange range_source GND {range*vdd}
rrange range_source range 1k

* bias, its unused outputs on pmos diodes
xbias vin GND iamp icmp idrv izcd jeslar_bias
xloada iamp iamp vin vin sg13_hv_pmos w=20u l=4u ng=4
xloadz izcd izcd vin vin sg13_hv_pmos w=20u l=4u ng=4

xrnet vref vout sense vrefa vrefc vfb GND jeslar_rnet

* sense current into r_m
* a 0.05 mV/ns triangle up to 0.25 V and back ends at 10.4 us, then ramps cross
* each trip at the operating slopes, 0.5 mV/ns up (the inductor's 10 mA/us
* while mp is off, times r_m/20) and 0.15 mV/ns down (its 3 mA/us while mp is
* on); the model's bench sets slope_up and slope_down for its corner
.param slope_up=0.5e6 slope_down=0.15e6
.param t_up_end={10.7u+0.16/slope_up}
.param t_down_start={t_up_end+0.38u}
.param t_down_end={t_down_start+0.13/slope_down}
isense GND sense pwl(0 0 0.2u 0 5.2u {0.25/rm} 10.2u 0 10.4u 0
+ 10.5u {0.05/rm} 10.7u {0.05/rm} {t_up_end} {0.21/rm} {t_up_end+0.08u} {0.21/rm}
+ {t_up_end+0.18u} {0.13/rm} {t_down_start} {0.13/rm} {t_down_end} 0 {t_down_end+0.1333u} 0)
.csparam t_end={t_down_end+0.1333u}
.csparam t_down_from={t_up_end+0.03u}

xcore vin_cmp GND sense vrefc range icmp outp outn jeslar_cmp_core
* wire from the core's outputs to the second pair
cwoutp outp GND 30f
cwoutn outn GND 30f
xout vin_cmp GND outp outn idrv cmp jeslar_cmp_out
* first gates of the driver
cload cmp GND 30f

* the sense input starts under vrefc, so the latch starts with outn high; these
* guesses let the operating point converge without gmin or source stepping
.nodeset v(outn)={vdd-0.05} v(outp)=0.85 v(cmp)=0
.nodeset v(xcore.fold1)=0.45 v(xcore.fold2)=0.26 v(xcore.tail)=1.0 v(xcore.latch)=0.7
.nodeset v(xcore.nbias)=0.84 v(xcore.vcas)={vdd-0.39} v(xcore.inject)={vdd}
.nodeset v(xbias.ng)=0.83 v(xbias.pg)={vdd-1.04} v(xbias.st)=0 v(xbias.rs)=0.09
.nodeset v(iamp)={vdd-1.04} v(icmp)={vdd-1.04} v(izcd)={vdd-1.04} v(idrv)=0.09
.nodeset v(xout.gain)=0.1 v(xout.drive)={vdd} v(xout.mirror)={vdd-0.9}

.option method=gear reltol=1e-4
.save v(sense) v(vrefc) v(cmp) v(vin) i(vcmp)
.control
set num_threads=1
option numdgt=12
tran 0.5n $&t_end 0 2n
rusage time

let inp = v(sense)
let inn = v(vrefc)
let cmp = v(cmp)
let vin = v(vin)
let diff = inp - inn
set wr_singlescale
set wr_vecnames
wrdata comparator.dat inp inn cmp vin

* a failed meas keeps the value it had, so each starts from a negative time
let level = mean(vin) / 2
let split = 10.4u
let missing = -1
let t_trip_up = missing
let t_trip_down = missing
let t_in_up = missing
let t_out_up = missing
let t_in_down = missing
let t_out_down = missing
let icc = missing

* trips from the triangle
meas tran t_trip_up when cmp=$&level rise=1 from=0.2u to=$&split
meas tran t_trip_down when cmp=$&level fall=1 from=0.2u to=$&split
if t_trip_up < 0 | t_trip_down < 0
  echo "error: the triangle reached no trip"
  quit 1
end
let trip_up = diff[0]
let trip_down = diff[0]
meas tran trip_up find diff at=$&t_trip_up
meas tran trip_down find diff at=$&t_trip_down

* delays from the ramps
meas tran t_in_up when diff=$&trip_up rise=1 from=$&split
meas tran t_out_up when cmp=$&level rise=1 from=$&split
meas tran t_in_down when diff=$&trip_down fall=1 from=$&t_down_from
meas tran t_out_down when cmp=$&level fall=1 from=$&t_down_from
if t_in_up < 0 | t_out_up < 0 | t_in_down < 0 | t_out_down < 0
  echo "error: a ramp edge or its output edge is missing"
  quit 1
end
if t_out_up < t_in_up | t_out_down < t_in_down
  echo "error: the output moved before the ramp reached the trip"
  quit 1
end

* supply current of the comparator with the output low
meas tran icc avg i(vcmp) from=10.25u to=$&split
if icc <= 0
  echo "error: no supply current measured"
  quit 1
end

let trip_up_mv = 1e3 * trip_up
let trip_down_mv = 1e3 * trip_down
let offset_mv = 1e3 * (trip_up + trip_down) / 2
let hysteresis_mv = 1e3 * (trip_up - trip_down) / 2
let delay_rise_ns = 1e9 * (t_out_up - t_in_up)
let delay_fall_ns = 1e9 * (t_out_down - t_in_down)
let icc_ua = 1e6 * icc
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "icc_ua = $&icc_ua"
.endc
.end
