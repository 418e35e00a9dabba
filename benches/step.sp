jeslar load step 0 to 15 mA and back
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
* 100 ns edges; the buck takes the load before the release. The step
* comes 10 us after the supplies: at slow_cold a step at 5 us, 0.9 us after
* the buck's last start-up pulse, dipped 29 mV deeper than one at 10 us
iload vout 0 pwl(0 0 10u 0 10.1u 15m 18u 15m 18.1u 0)

.control
set num_threads=1
* the whole circuit stalls (timestep too small) at some comparator edges
* with the default sparse solver or a step limit above 1 ns
option method=gear reltol=1e-4 klu
save v(vout) i(lout) @iload[current] v(xdut.xamp.v2)
tran 1n 23u 0 1n uic
rusage time
meas tran il_min min i(lout) from=18u to=22u
let il_min_ma = 1000*il_min
print il_min_ma

* undershoot, overshoot and ringing come from the post, each over the
* response to both edges, and so does stage 2's wind-up from v2
let vout = v(vout)
let il = i(lout)
let iload = @iload[current]
let v2 = v(xdut.xamp.v2)
set wr_singlescale
set wr_vecnames
wrdata step.dat vout il iload v2
.endc
.end
