jeslar quiescent current after a release from 15 mA
.param vdd=1.7 range=0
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

* supplies rise in 1 us; the run starts from zero without an operating
* point, which a switching circuit does not have
vsupply vs 0 pwl(0 0 1u {vdd})
vpsupply psupply 0 pwl(0 0 1u {vdd})
rpsupply psupply pvs 0.2
* the buck runs at 15 mA, then the load is released and the buck must
* stop switching
iload vout 0 pwl(0 0 4u 0 4.1u 15m 10u 15m 10.1u 0)

.control
set num_threads=1
* the whole circuit stalls (timestep too small) at some comparator edges
* with the default sparse solver or a step limit above 1 ns
option method=gear reltol=1e-4 klu
save v(vout) v(lx) i(lout) i(vsupply) i(vpsupply)
tran 1n 19u 0 1n uic
rusage time
let iin = -i(vsupply) - i(vpsupply)
meas tran iq_mean avg iin from=16u to=19u
let iq_ua = 1e6*iq_mean
meas tran il_min min i(lout) from=10u to=19u
let il_min_ma = 1000*il_min
* an idle buck leaves no inductor current once it has emptied
let il_abs = abs(i(lout))
meas tran il_late max il_abs from=16u to=19u
let il_late_ua = 1e6*il_late
print iq_ua il_min_ma il_late_ua
.endc
.end
