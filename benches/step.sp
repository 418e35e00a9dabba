jeslar load step 0 to 15 mA and back
.param vdd=1.7 range=0
.include circuits/jeslar_bias.sp
.include circuits/jeslar_rnet.sp
.include circuits/jeslar_amp.sp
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
* 100 ns edges; the buck takes the load before the release
iload vout 0 pwl(0 0 5u 0 5.1u 15m 13u 15m 13.1u 0)

.control
set num_threads=1
* the whole circuit stalls (timestep too small) at some comparator edges
* with the default sparse solver or a step limit above 1 ns
option method=gear reltol=1e-4 klu
save v(vout) i(lout) @iload[current]
tran 1n 17u 0 1n uic
rusage time
meas tran vout_settled find v(vout) at=4.95u
meas tran vout_low min v(vout) from=5u to=9u
meas tran vout_high max v(vout) from=13u to=17u
meas tran il_min min i(lout) from=13u to=17u
let undershoot_mv = 1000*(vout_settled - vout_low)
let overshoot_mv = 1000*(vout_high - vout_settled)
let il_min_ma = 1000*il_min
print undershoot_mv overshoot_mv il_min_ma

* ringing figures come from the post
let vout = v(vout)
let il = i(lout)
let iload = @iload[current]
set wr_singlescale
set wr_vecnames
wrdata step.dat vout il iload
.endc
.end
