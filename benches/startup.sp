jeslar start-up on an input ramp
.param vdd=1.7 range=0 ramp_us=2
.include circuits/jeslar_bias.sp
.include circuits/jeslar_rnet.sp
.include circuits/jeslar_amp.sp
.include circuits/jeslar_boost.sp
.include circuits/jeslar_cmp_core.sp
.include circuits/jeslar_cmp_out.sp
.include circuits/jeslar_driver.sp
.include circuits/jeslar_zcd.sp
.include circuits/jeslar_power.sp
.include circuits/jeslar.sp
.include benches/board.sp

* both supplies ramp from zero into a resistive 15 mA load
vsupply vs 0 pwl(0 0 {ramp_us*1u} {vdd})
vpsupply psupply 0 pwl(0 0 {ramp_us*1u} {vdd})
rpsupply psupply pvs 0.2
rload vout 0 73.3
.csparam ramp_us={ramp_us}

.control
set num_threads=1
* the whole circuit stalls (timestep too small) at some comparator edges
* with the default sparse solver or a step limit above 1 ns
option method=gear reltol=1e-4 klu
save v(vs) v(vout) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
let tstop = (ramp_us + 15)*1e-6
tran 1n $&tstop 0 1n uic
rusage time
let ibias = @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
let n = length(time) - 1
let ibias_final = ibias[n]
meas tran t_cross when v(vs)=1.5 rise=1
* last time outside the band, from the time axis where each condition holds
let bias_out = abs(ibias - ibias_final) gt 0.05*abs(ibias_final)
let vout_out = abs(v(vout) - 1.1) gt 0.033
let bias_settle_us = 1e6*vecmax(bias_out*(time - t_cross))
let vout_settle_us = 1e6*vecmax(vout_out*(time - t_cross))
let bias_final_ua = 1e6*ibias_final
print bias_settle_us vout_settle_us bias_final_ua
.endc
.end
